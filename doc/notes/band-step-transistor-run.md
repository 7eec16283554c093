# Band-changing ratio step on transistors

The band step bench (`python3 -m lyncet.band_step`) runs the whole transistor loop through one ratio step whose band changes, and compares it with the model's run of the same step. The loop is built as the lock bench builds it: lyncet_pll with the extracted divider front end, REF through 100 Ω and two kit buffers, the clock root and the output flags loaded. The bench runs its own block runs, calibrates ratios 16 to 32 on the model as the loop bench does, and takes both ratios' BAND, PCODE, ICODE and KICK from that table. The model's run is the loop bench's step_response run on the same block runs, so its figures equal the loop bench's for that step.

The step is the band-changing step up whose first ratio lies nearest 29 (`--near`). At tt the calibration of commit 5b554e2 puts 29 in band 2 and 30 in band 1, so the bench runs 29 to 30.

## Pins

The controller's pins are driven as lyncet_ctrl drives them. Each one comes from a pulse source through its own sky130_fd_sc_hd__buf_2, and its source edge (200 ps) starts with REF's source edge, so a pin reaches lyncet_pll at about the time REF does. Times are counted from the REF rising edge that starts the step.

| Pin | Before the step | Through the step |
|---|---|---|
| DIVN, DIVK, PCODE, ICODE | first ratio's | second ratio's from 20 ns (falling edge) |
| BAND | first ratio's | second ratio's from 40 ns (next rising edge) |
| HOLD | low | high from 40 ns for a half cycle, only when the band changes |
| KUP or KDN | low | high from 60 ns for KICK half cycles, KUP for a positive KICK, only when the band changes |
| RSTB, EN, PFDEN | high | unchanged |
| FUP, FDN | low (tie cell) | unchanged |

## Running it

You run the bench at tt with `make band-step`, which is not part of CI. It takes about 46 CPU minutes, of which the block runs take about 3. The run folder is `build/band_step/spec/band_step/tt/`.

| File | Contents |
|---|---|
| command.log | the commit of calibrate.py, the code table, the error of every FB edge and the comparison |
| band_step_edges.csv | FB - REF at every FB edge of both runs, with times from the step's REF edge |
| band_step_traces.csv | the ring frequency period by period, and VI, VP and VMID at each ring period |
| band_step_tt.png | both phase trajectories and the ring frequency, captioned with the run and commit |
| step/step.spice, step/step.log | the deck and ngspice's log |

The run starts in lock. VI is set to the first ratio's lock point on the tuning table by an initial condition, and REF starts at FB's next edge once two free-running FB edges have given the divider's phase, as in the lock bench. The step starts at REF edge 4. From REF edge 6 on, ngspice stops 30 ns after every REF edge and measures that edge's error. The run ends once 24 cycles in a row lie within 100 ps, or at the cycle limit (`--most-cycles`, 80 cycles after the step in the configuration). A cycle without an FB edge counts as outside.

The figures are taken as follows:

- Relock is the time from the step's REF edge to the first FB edge after which every error stays within 100 ps of the settled phase, as in loop_bench.relock_time.
- The transistor run's settled phase is the mean of its last 8 errors, which must lie within 50 ps of each other. Otherwise its relock and settled phase are printed as misses.
- The model runs 5 µs after the step and takes its settled phase over the last 0.6 µs, as the loop bench does.
- The highest frequency is the inverse of the shortest single DIVCK period from the step's REF edge on. The model's is its highest instantaneous ring frequency.

## Result at tt

The run was `signoff sim` with the bench added to a scratch configuration, at tt, on a clean checkout of commit 5b554e2 (schematic blocks with the extracted divider front end). Its codes are band 2, PCODE 7, ICODE 6, KICK 2 at ratio 29 and band 1, PCODE 5, ICODE 7, KICK -1 at ratio 30, so the step is one half cycle of KDN after HOLD.

| Figure | Transistors | Model | Difference |
|---|---|---|---|
| Relock (µs) | 1.000 | 0.600 | +0.400 |
| Highest frequency, single ring period (MHz) | 802.7 | 770.4 | +32.3 |
| Settled phase (ps) | -31.9 | +0.3 | -32.2 |

The transistor run simulated 2.36 µs (99,800 time points) in 2,589 s of ngspice analysis, and the whole bench took 46.1 CPU minutes. The ring ran 0.012 % fast at the first ratio before the detector started.

Both runs agree for the first 240 ns after the step. The ring runs fast while HOLD holds VI at the preset, FB arrives 883 ps early (857.7 ps in the model), and the error falls to 319 ps (334.7 ps) five cycles later. The transistor loop then stops gaining. Its error grows back to 396 ps at 440 ns and only falls below 100 ps 1.0 µs after the step, while the model's decays steadily through 100 ps at 0.6 µs. The largest difference of the two trajectories is 271 ps, at 600 ns.

The highest single period, 802.7 MHz, is the ring period in which BAND switches, right after a 706.6 MHz period. The band switch moves one ring edge rather than running the ring fast. From 5 ns after the switch on, the highest period is 771.9 MHz, against the model's 770.4 MHz. Both stay far below the 1 GHz at which the divider is held to count right.

## Why the transistor loop relocks later

Two differences from the model are seen. The kick leaves VI 18.6 mV above the table's lock point (7.5 mV in the model), so the ring runs about 1.1 % fast once VMID has recovered, and VMID's dip hides that for the first few hundred nanoseconds. The loop then walks VI down by 17 mV through the integral path alone, which takes about a microsecond.

The kick lands 11 mV high. VI reaches 0.859 V during the HOLD half cycle, not the model's 0.85 V preset, and is 0.857 V as HOLD falls. The half cycle of KDN at ICODE 7 then moves it by 32.0 mV to 0.8244 V, against the 36.7 mV that the model takes from the mean of pump_i's forced up and down currents (37.8 µA on 20.58 pF). The model's kick ends at 0.813 V, and the table's lock point for 750 MHz in band 1 is 0.806 V.

VMID dips by about 3.5 mV. It falls over the HOLD half cycle and the kick and recovers within about 0.6 µs. The ring senses VP against ground and VP follows VMID, so at 1414 MHz/V that slows the ring by 4.7 MHz at first. The model holds VMID ideal.

Together these explain the ring. The tuning table, read at each instant's VI and at VP against VMID's settled level, gives the measured ring frequency (40 ns means) within 0.8 MHz from 80 ns after the step to the end of the run:

| Time after the step | VI | VMID below its settled level | Measured | Table |
|---|---|---|---|---|
| 100 ns | 0.8237 V | 3.4 mV | 746.6 MHz | 747.0 MHz |
| 200 ns | 0.8217 V | 2.5 mV | 749.5 MHz | 750.2 MHz |
| 400 ns | 0.8173 V | 0.7 mV | 750.1 MHz | 750.8 MHz |
| 1.0 µs | 0.8087 V | 0.0 mV | 749.8 MHz | 750.3 MHz |
| 1.9 µs | 0.8069 V | 0.0 mV | 750.0 MHz | 750.4 MHz |

The table is tests/cases/ring_table_tt.csv of commit 27c0b96, made from the same schematic. Two checks were run by hand on this run's cells, both from the folder /work/runs/bandstep/dev:

- The ring alone, with the bias and the idle pump_p of its table deck, VI at 0.8237 V through 1 kΩ and VP tied to VMID, was switched from band 2 to band 1 through the same kit buffers (bandswitch, 71,643 time points). It ran at 758.25 MHz from 40 ns after the switch to 1.5 µs after it, as the table gives, so the band bank settles at once.
- The whole loop was run again through the step for 0.56 µs with IRING, IPU and IIU saved (bias, 37,036 time points). It repeated the long run's ring frequency and VI to the printed digits, and the three bias lines moved by 20 µV at most, so VMID is the only bias output that the step disturbs.

The dip is far smaller than the step of up to 170 mV that a preset from VMID itself would give, and the relock stays inside the 2 µs row. It still makes the transistor relock 0.4 µs longer than the model's, on the same codes. The model would follow the circuit more closely with its VI preset and forced integral currents taken from pump_i's own bench, and with VMID's response to HOLD.

## Settled phase

The transistor loop settles at -31.9 ps, with about 2 ps of alternation from cycle to cycle, because ratio 30 steps two phases in every output cycle. The model's +0.3 ps holds only pump_i's pulse mismatch over the reset pulse. The lock bench's static phase error at ratio 32 is taken at another ratio and K, so the two figures are not compared here.
