# The ring runs slower in the loop than in its tuning table

The lock bench presets BAND, PCODE, ICODE and VI from the tuning table and the controller's calibration, so the ring should run free at the target frequency before the detector starts. In the whole transistor loop it runs slower. The whole run at tt, ratio 32 (`signoff sim signoff/lyncet.toml lock --corner tt`, 21 Dec, band 1, VI 0.8915 V), measured a free-running FB period of 40.366 ns, so the ring ran 0.914 % slow, about 365 ps of drift a reference cycle. At ratio 31 (band 1, VI 0.8398 V) it ran 0.862 % slow. The integral path must then move VI by the missing frequency while the step settles, and FB stays late for longer than a model that starts at its own lock point predicts.

The main cause is the ring's load. In these runs the table's deck lacked the wire-load estimates that lyncet_pll puts on the ring's outputs and control nets, and 4 fF on each of OUTP and OUTN alone moves the ring by about 0.9 % at tt. The loads now sit in one subcircuit (ring_wires) that the analog top and the ring's decks both instantiate, and the runs above predate that change.

## How the lock bench guards it

The whole run pauses after two FB edges with the detector off, measures the FB period, and prints its offset from the reference period as `free_offset_pct` (positive when FB is slow). The row free_running_offset holds it within ±0.2 % at every corner, because calibration and the model read the table, and a table that does not describe the loop's own ring mis-sets both.

The model is run twice against the circuit, both times from the circuit's first FB error:

| Model start | Figure | tt, ratio 32 | tt, ratio 31 |
|---|---|---|---|
| VI at the table's lock point | agreement_table_start_pct (no row) | 55.2 % | 48.2 % |
| VI where the table's ring runs at the measured free-running frequency | agreement_pct (model_agreement) | 13.0 % | 15.8 % |

The second start gives the model the same phase and frequency step as the circuit, so model_agreement compares the loop's dynamics, and the offset row holds the table's own error. In both tt runs above the circuit still converged faster than the offset-started model (at ratio 32, 445 ps against 551 ps at the fourth cycle after the step), while the open band plates still floated and the ring crept faster during the run.

## With the table of the loop's ring

Once the table was taken with the loop's loads and a clamp held every open band plate, the clean-clone CI run of 7970dc3 gave these figures from the whole transistor runs:

| Figure | tt, 32 | tt, 31 | ss_hot, 32 | ff_cold, 32 |
|---|---|---|---|---|
| free_offset_pct | +0.021 % | +0.054 % | -0.078 % | +0.083 % |
| agreement_pct, model from the measured offset | 5.6 % | 6.2 % | 6.8 % | 8.8 % |
| agreement_table_start_pct, model from the table's lock point | 4.1 % | 4.8 % | 7.9 % | 3.1 % |

With the offsets this small, both model starts agree with the circuit within 9 % of the step.
