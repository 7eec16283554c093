# Lyncet

Lyncet is a dual-path charge-pump ring PLL on SKY130 that clocks one tile of a many-core accelerator. It
multiplies a 25 MHz reference by a ratio from 16 to 32 and gives 400 to 800 MHz in 25 MHz steps, so the
power manager can move a tile's clock for voltage and frequency scaling. Its feedback divider counts 4N + K by
switching between the four quadrature phases of two divide-by-2 stages, with a retimed 4:1 multiplexer, so the
ratio can change on any output cycle without a glitch (N. Krishnapura and P. R. Kinget, "A 5.3-GHz
Programmable Divider for HiPerLAN in 0.25-um CMOS", Sections II and III).

```
 REF ─► pfd (refbuf, fbbuf) ─UP/DN─┬─► pump_p (PCODE) ─► VP ──┬─ Rp to VMID, Cp    fast input
                 ▲                 └─► pump_i (ICODE) ─► VI ──┴─ Ci                slow input
                 │                                           ▼
                 FB ◄─ divn (÷N, K steps) ◄─ divider_front (÷2, ÷2 quadrature, retimer, 4:1 mux)
                                                   ▲
                                   ring (BAND) ─► clkbuf ─┴─ DIVCK        clkbuf ─► CLKOUT (200 fF root)
 bias ─► IRING, IPU, IIU, VMID
 lyncet_ctrl (SystemVerilog, clocked by REF) ─► EN PFDEN RSTB FDN KUP KDN HOLD PCODE ICODE BAND DIVN DIVK
```

The controller lyncet_ctrl calibrates a band and both pump codes for every ratio at start-up, by counting FB
against the reference, and walks the loop one ratio at a time on each request.

## Results

Corners: tt (27 C, 1.80 V), ss_hot (125 C, 1.71 V, passives high), ff_cold (-40 C, 1.89 V, passives low).
Figures marked (S) are from ngspice on the schematics (xschem netlists with junction areas and estimated wire
loads) with the divider front end as drawn: every bench that holds the front end simulates its capacitance-only
extraction. signoff's own table calls those rows "met on the schematic", because the other blocks of the same
runs are schematics. Figures marked (X) are from the extracted front end alone, and figures marked (M) are
from the phase-domain model, fitted to that corner's block runs. Jitter is an estimate from simulated
sensitivities and device noise.

Every figure comes from the clean-clone CI run of 24 Dec on commit f5e0701 (`signoff run` of
`signoff/lyncet.toml` and `signoff/divider_front.toml`). Every lock figure comes from the whole transistor loop,
run at every corner from a 1 ns phase step until the step has settled.

| Row | Limit | tt | ss_hot | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|
| lock_typical, loop locks at 800 MHz (S) | 1 | 1 (settles in 0.36 us) | | | lock | met |
| lock_phase_steps, 775 MHz, three phase steps a cycle (S) | 1 | 1 (0.32 us, -23.8 ps, agreement 6.5 %, 0 count errors) | | | lock, ratio 31 | met |
| lock_corners (S) | 1 | 1 (0.36 us) | 1 (0.48 us) | 1 (0.36 us) | lock | met |
| static_phase_error (S) | ±100 ps | -16.5 ps | +5.9 ps | -31.9 ps | lock | met |
| model_agreement (S against M) | ≤ 20 % | 6.0 % | 4.3 % | 6.6 % | lock | met |
| free_running_offset, FB before the detector starts (S, own row) | ±0.2 % | +0.014 % | -0.093 % | -0.009 % | lock | met |
| lock_count, ring count errors in every cycle (S, own row) | 0 | 0 | 0 | 0 | lock | met |
| power, analog blocks, 200 fF root (S) | ≤ 28 mW | 5.01 mW | 4.73 mW | 5.98 mW | lock | met |
| range_low, lowest band at VI 0.45 V (S) | ≤ 400 MHz | 260.2 MHz | 213.6 MHz | 327.4 MHz | ring | met |
| range_low_floor, band 15 at VI 0.45 V (S, own row) | ≤ 400 MHz | | | 327.4 MHz | ring_floor | met |
| range_high, highest band at VI 1.25 V (S) | ≥ 800 MHz | 1066.8 MHz | 904.8 MHz | 1257.6 MHz | ring | met |
| band_overlap (S) | ≥ 5 % | 28.4 % | 22.5 % | 33.7 % | ring | met |
| ring_lock_top, band 0 at VI 1.2 V (S, own row) | ≥ 880 MHz | | 886.5 MHz | | ring | met |
| ring_open_bit_drift, band bit 3 opened mid-run (S, own row) | ≤ 0.1 % | 0.0012 % | 0.0040 % | 0.0001 % | ring | met |
| divider_corners, miscounts at 800 MHz, ratio changed every cycle (S) | 0 | 0 | 0 | 0 | divider | met |
| divider_window_corners, least retimer margin (S) | ≥ 100 ps | 406.2 ps | 538.3 ps | 313.0 ps | divider | met |
| divider_mismatch and divider_window_mismatch, 8 samples (S) | 0, ≥ 100 ps | | 0, 534.1 ps | | divider | met |
| divider_overspeed, 1 GHz (S) | 0 | | 0 | | divider | met |
| divider_startup, cycles to a right count (S) | ≤ 2 | 1 | 1 | 1 | divider_startup | met |
| fractional_spur, largest over K = 1, 2, 3 (S, own row) | ≤ -35 dBc | -65.6 dBc | -53.6 dBc | -51.1 dBc | divider | met |
| fractional_spur_mismatch, 8 samples a corner (S, own row) | ≤ -35 dBc | -68.0 to -53.8 dBc | -70.7 to -45.2 dBc | -64.9 to -51.8 dBc | divider | met |
| front_window, front end alone at 1 GHz (X) | ≥ 100 ps | 403.9 ps | 537.3 ps | 312.7 ps | front | met |
| front_clear_slack, front end alone at 1 GHz (X, own row) | ≥ 100 ps | 402.2 ps | 209.7 ps | 528.7 ps | front | met |
| front_quadrature, quadrature spacing error at 1 GHz (X, own row) | ≤ 10 ps | 2.2 ps | 2.2 ps | 0.9 ps | front | met |
| divider_front.area_um2 (X) | recorded | 1758.3 um2 | | | lvs | recorded |
| reference_spur, ratio 32's codes (S) | ≤ -35 dBc | -60.9 dBc | -57.5 dBc | -50.7 dBc | pump | met |
| reference_spur_mismatch, 8 samples (S, own row) | ≤ -35 dBc | -65.7 to -39.76 dBc | | | pump | met |
| static_phase_error_mismatch, detector and pumps, 8 samples (S) | ±100 ps | -40.1 to +1.4 ps | | | pump | met |
| static_phase_error_hot_low and reference_spur_hot_low, ff with 125 C, 1.71 V, PCODE 5, ICODE 3 (S, own rows) | ±100 ps, ≤ -35 dBc | | | -25.3 ps, -52.94 dBc | pump | met |
| static_phase_error_cold and reference_spur_cold, ss with -40 C, PCODE 8, ICODE 13 (S, own rows) | ±100 ps, ≤ -35 dBc | | +23.5 ps, -44.25 dBc | | pump | met |
| pump_code_step, least rise from one code to the next, both pumps (S, own row) | ≥ 2 % | 6.33 % | 6.17 % | 6.35 % | pump_codes | met |
| pump_code_step_hot_low, ff with 125 C, 1.71 V (S, own row) | ≥ 2 % | | | 5.60 % | pump_codes | met |
| pump_i_preset, VI from its level 20 ns after HOLD (S, own row) | ±10 mV | +0.4 mV | +5.1 mV | +0.0 mV | pump_i | met |
| pump_i_forced_match, KDN against KUP (S, own row) | ±5 % | +1.9 % | +1.8 % | +2.3 % | pump_i | met |
| pump_i_pulse_match, down against up charge per pulse (S, own row) | ±5 % | -15.1 % | -9.0 % | -22.2 % | pump_i | open |
| pump_i_leakage_hot_low, onto Ci at ff, 125 C, 1.71 V, ICODE 3 (S, own row) | ±10 nA | | | +1.42 nA | pump_i | met |
| pump_i_read_margin, each flag's trip with FLAGM high inside its trip with FLAGM low, the lesser (S, own row) | ≥ 50 mV | 57.2 mV | 54.3 mV | 60.1 mV | pump_i_flags | met |
| pump_i_read_margin_hot_high and _hot_low, ff with 125 C at 1.89 V and at 1.71 V (S, own rows) | ≥ 50 mV | | | 59.8 mV, 54.3 mV | pump_i_flags | met |
| bandwidth, every ratio (M) | 1.5 to 2.5 MHz | 1.84 to 1.99 MHz | 1.84 to 1.98 MHz | 1.85 to 1.99 MHz | loop | met |
| phase_margin, every ratio (M) | ≥ 55 deg | 60.5 deg | 58.8 deg | 60.9 deg | loop | met |
| phase_margin_trim_corners (M, own row) | ≥ 55 deg | 57.4 deg | 55.7 deg | 57.9 deg | loop | met |
| phase_margin_least, block runs and calibration alone (M, own row) | ≥ 55 deg | | 58.8 deg | | loop_margin | met |
| lock_point_vi, every ratio (M) | 0.5 to 1.2 V | 0.84 to 0.98 V | 0.78 to 1.08 V | 0.82 to 0.98 V | loop | met |
| vi_flag_margin, lock points to VILO and VIHI (M, own row) | ≥ 50 mV | 270.7 mV | 102.8 mV | 335.7 mV | loop | met |
| window_flag_margin, calibration counting windows to VILO and VIHI (M, own row) | ≥ 50 mV | 230.4 mV | 79.0 mV | 272.8 mV | loop | met |
| relock, every one-ratio step (M) | ≤ 2 us | 1.48 us | 1.52 us | 1.52 us | loop | met |
| relock_trim_corners (M, own row) | ≤ 2 us | 1.84 us | 1.92 us | 1.92 us | loop | met |
| step_peak, highest output frequency in any one-ratio step (M, own row) | ≤ 1000 MHz | 894.6 MHz | 873.7 MHz | 920.5 MHz | loop | met |
| step_excess, a step's peak over its higher frequency (M, own stretch row) | ≤ 5 % | 16.3 % | 14.2 % | 23.0 % | loop | missed, gates nothing |
| calibration_valid, ratios marked invalid (M, own row) | 0 | 0 | 0 | 0 | loop | met |
| calibration_valid_hot_high, ratios marked invalid at ff, 125 C, 1.89 V (M, own row) | 0 | | | 0 | loop_margin | met |
| calibration_valid_cold_low, ratios marked invalid at ss, -40 C, 1.71 V (M, own row) | 0 | | 0 | | loop_margin | met |
| kick_reach and kick_reach_cold, band 0 after the upward kick search's last trial, ss_hot and ss with -40 C (S, own rows) | ≥ 800 MHz | | 853.5 MHz, 848.6 MHz | | kick_reach | met |
| jitter, 10 kHz to 12.5 MHz at 800 MHz (M, estimate) | ≤ 15 ps | 11.5 ps | 10.6 ps | 11.0 ps | loop | met |
| relock_stretch, jitter_stretch (M) | ≤ 1 us, ≤ 10 ps | 1.48 us, 11.5 ps | 1.52 us, 10.6 ps | 1.52 us, 11.0 ps | loop | missed, gate nothing |
| logic_bench, failed checks (M around Icarus) | 0 | 8, listed misses of five cases | | | logic | open |
| logic_reset, unknown outputs after reset | 0 | 0 | | | logic | met |
| logic_setup_slack, slow and fast cell corners, 5 % derate (routed) | ≥ 0 ns | 3.36 ns | | | flow | met |
| logic_hold_slack, slow and fast cell corners, 5 % derate (routed) | ≥ 0 ns | 0.155 ns | | | flow | met |
| logic_route_violations, after detailed routing | 0 | 0 | | | flow | met |
| logic_power, routed, fast cell corner (stretch, no limit) | printed | 2.28 mW | | | flow | printed |
| ip_power_mw, analog blocks and logic (goal) | ≤ 28 mW | 7.29 mW | | | lock, flow | met |

The two open rows are on `signoff/pending` with their reasons: pump_i's down pulses still carry 9 to 22 % less
charge than its up pulses (five recorded attempts), and the logic bench's eight listed misses. Four are in the
case c6_invalid_path, whose stand-in ring the flag reads refuse at ratio 17 as well as 18 and whose ratio 19
needs more than ICODE 15. One is in t4_drawn_steps, which runs pump_p with the 3 to 11 % steps drawn before its
unit-leg repair, so ICODE lands 1.1 to 1.7 codes under its ideal at six ratios and PCODE 1.05 codes over at a
seventh. One is in ff_cold, where ratio
18's ICODE (0) lies 1.05 codes under its ideal, and two in the ss_hot leakage cases with 67 nA, where ratio 27's
ICODE lies 1.46 codes over its ideal (+67 nA) and ratio 24's 1.38 under (-67 nA), each from the count's
quantisation and VI's drift within a window part. Calibration counts both gains at the lock point: PCODE from three windows started from the preset with the same KICK, and ICODE
against the squared gain that the chosen PCODE gives. The model presets VI to pump_i's own level at each
corner (0.859, 0.823 and 0.885 V), measured by the pump deck, and the upward kick search reaches 23 half
cycles, so ratio 32 calibrates at ss, -40 C, 1.71 V (the own rows kick_reach and kick_reach_cold, and the
design note on the kick search's reach). Each ratio's flag reads kick VI to its farthest windows and read
VILO and VIHI with FLAGM high, which moves pump_i's comparators to read taps at least 50 mV inside the flags at
every corner (the own rows pump_i_read_margin), so ratio 16 calibrates at ff, 125 C, 1.89 V
(calibration_valid_hot_high and the design note on the read taps). The band search's neighbour step keeps the
slower of its two bands unless the faster one lies within a fifth of the band step above the target, so no
lock point falls on the flat foot of a band's VI curve under pump_i's preset, and every ratio calibrates at
ss, -40 C, 1.71 V (calibration_valid_cold_low and the design note on the band choice at the ring's foot). The
four crossings of the specification's ranges, run outside CI with `make crossings`, are in the datasheet;
ss_cold was rerun on 22af8d5, and the other three were last run on 5e45983. The crossing rows at ff, 125 C,
1.71 V and at ss, -40 C run at the codes that calibration picked for ratio 32 there on 5e45983.

Every open item is on `signoff/pending` with the reason for each.

### The model against the whole transistor loop

The lock bench runs the whole transistor loop at every corner (and at ratio 31 at tt) from the codes of the
controller's whole calibration on the model, with REF stepped 1 ns ahead of FB. Before the detector starts it
measures FB's free-running period, whose offset from the reference period shows whether the tuning table
describes the loop's own ring; the own row free_running_offset holds it within ±0.2 %. The table is taken
with the loop's wire loads (`spice/ring_wires.spice`), pump_p idle on the bias and the loop's time step, and a
clamp holds every open band plate, so the offset fell from +0.91 % at tt to within ±0.09 % at every corner.
The model runs twice from the circuit's first FB error: from the table's lock point (5.0, 9.2 and 5.4 % of the
step at tt, ss_hot and ff_cold) and from the measured free-running offset (6.0, 4.3 and 8.8 %, the figure of
model_agreement), in the CI run above. The pump bench's static phase error, with the detector driven through
the same REF buffers and FB flip-flop, lies within 10 ps of the lock bench's at every corner (-21.6, +5.8 and
-41.8 ps, against -16.5, +5.9 and -50.0 ps, both in the CI run above).

`make band-step` runs one band-changing ratio step at tt (29 to 30) on the whole transistor loop with the
controller's pins driven through kit buffers. It relocks in 1.00 us against the model's 0.60 us for the same
step, because the kick's charge and VMID's dip after HOLD differ from the model's, and in that run the model
also held VI's preset 9 mV below HOLD's (datasheet, Band-changing step on transistors).

### Divider front end as drawn

`layout/divider_front.tcl` draws the front end in Magic as five rows of hand-placed gates, 32.2 by 54.0 um
(1758.3 um2), with 451 fF of extracted wiring capacitance. DRC in the kit's KLayout deck and in Magic's full
rules, and LVS, are clean. The retimer's window margin of the front end alone at 1 GHz (front bench) is 403.9,
537.3 and 312.7 ps on the extracted layout at tt, ss_hot and ff_cold, and the whole divider's at 800 MHz
(divider bench) is 406.2, 538.3 and 313.0 ps (CI run above).

The four phase paths carry matched wire, and the devices that carry each phase's rising edge to MUXOUT (the
quadrature flip-flops, the phase buffers, the replica delays and the mux gates) are about four times larger
than the first drawing's, so that device mismatch moves the four MUXOUT delays apart by little. With K other
than 0 the pointer visits the phases in turn, and that difference would return as a fractional spur at 6.25 or
12.5 MHz from the carrier. The own rows fractional_spur and fractional_spur_mismatch hold it at -35 dBc: the
worst of the 24 divider samples now reads -45.2 dBc (ss_hot), against -33.0 dBc before the repair, which cost
0.32 mW at tt and 624 um2 (datasheet, Fractional spurs, and the design note on quadrature spacing under
mismatch).

![Divider front end layout](doc/plots/divider_front_layout.png)

### Clean-clone CI

`bash .ci/run` on a clean clone of commit f5e0701 (CI=true, empty HOME, 8 cores, ../shared beside it) took
3579 s (59.7 minutes) on 24 Dec and exited 0: pytest (810 tests) passed, the front end's configuration gave
SIGNOFF PASS with its layout fault caught, and the loop's gave SIGNOFF OPEN with 58 of 60 spec items met, the
two failures (logic_bench and pump_i_pulse_match) on `signoff/pending`, the goal ip_power_mw (7.29 mW) met and
its three faults caught in 182 s. That is within the 60 minutes aimed at, by 0.3 minutes.

signoff starts its runs in the order of the rows, and the lock rows come first, so the four whole transistor
lock runs started within the first minutes of the loop's configuration and ended 39.3 (ss_hot), 41.9 (tt),
43.0 (tt, ratio 31) and 46.1 (ff_cold) minutes after CI began. Each runs the whole loop until the model's
residue of the step is below 5 ps and then eight judged cycles, a count of reference cycles (43 to 47) planned
on the model and bounded by `--most-cycles 56` in the configuration. The fractional spur's mismatch row runs
the divider bench on 8 samples at every corner, 28 divider runs in all, which keep the other cores busy while
the lock runs last. pump_i's four runs and pump_i_flags' five are listed ahead of those samples, so that the
last runs to start are short ones. CPU-minutes by bench in that run, from `make run-cost` (a deck's CPU is
ngspice's own time, which is wall clock and counts as CPU only while the run has a core to itself; see the
design note on the run cost):

| Bench | Runs | CPU min |
|---|---|---|
| lock | 4 | 157.1 |
| divider | 28 | 117.3 |
| pump_i | 4 | 37.8 |
| pump | 13 | 21.6 |
| ring | 3 | 18.4 |
| loop | 3 | 11.8 |
| divider_startup | 3 | 11.1 |
| flow | 1 | 14.9 worker minutes on two threads |
| front | 3 | 11.1 worker minutes |
| loop_margin | 4 | 12.2 |
| kick_reach | 2 | 8.1 |
| logic | 1 | 6.1 |
| pump_codes | 4 | 2.1 |
| fault commands | 2 | 1.5 |
| pump_i_flags | 5 | 1.1 |
| ring_floor | 2 | 0.1 |

The row calibration_valid_cold_low adds one loop_margin run (about 3 CPU minutes). The same commands took 62.9
minutes on commit affb716, where the ring and the divider, which have not changed since, took 19.9 and 125.9
CPU minutes against 18.4 and 117.3 here, and the lock runs ended 41.3 to 49.6 minutes in; 52.4 minutes on
commit ce90db1, 55.7 minutes on commit 5a1a30b, 56.5 minutes on commit
71c6c92, before the kick_reach rows, and 34.9 minutes on commit 33a69e6, before the fractional spur rows (12
divider runs, lock runs ended 25.0 to 32.5 minutes in).

## Quick start

On a fresh machine with the design tools and the SKY130 kit in `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make lock` | installs the Python package, netlists every leaf schematic into `build/xschem/`, and runs the lock bench at `CORNER` (tt by default) and `RATIO` (32 by default): the whole calibration on the model, then the whole transistor loop from a 1 ns phase step until it has settled, against the model (about 25 CPU minutes) |
| `make loop` | the loop bench at `CORNER`: block runs, the controller's calibration on the model, bandwidth, phase margin, VI at lock, relock and the jitter estimate |
| `make test` | what CI runs: the pytest suite, then `signoff run` on every configuration in `signoff/`, then the open items of `signoff/pending` |

Other targets:

| Command | What it does |
|---|---|
| `signoff sim signoff/lyncet.toml loop_margin --corner ss_hot` | the block runs, the calibration and the least phase margin over every ratio, about a minute |
| `signoff sim signoff/lyncet.toml kick_reach --corner ss_hot` | one upward kick trial at the search's limit on transistors from pump_i's HOLD preset, then band 0 counted at DIVCK, at ss_hot and at ss with -40 C (about 4 CPU minutes a run); `--at kick_halves=N` runs another count of half cycles |
| `make ring-tables` | writes the ring tuning tables, the pump currents and pump_i's VI preset of the three corners into `tests/cases/`, for the logic bench |
| `make band-step` | one band-changing ratio step at tt (29 to 30) on the whole transistor loop, with the controller's pins driven through kit buffers, against the model's run of the same step (about 46 CPU minutes) |
| `make model-drift` | calibrates the model at -40 C and runs it at 125 C with the codes held, and the reverse |
| `make plot-noise`, `make plots` | the phase-noise estimate by source, the tuning curves and the lock transient |
| `make benches` | the bias, detector and clock-buffer decks at one corner, set by `CORNER`, `VDD` and `TEMP` |
| `make layout` | draws the divider front end in Magic into `build/layout/` |
| `make plot-layout` | renders the drawn front end into `doc/plots/divider_front_layout.png` |
| `make dvfs` | the DVFS sequence at every corner: lyncet_ctrl in Icarus calibrates the model, walks it from 800 to 400 MHz and back, and refuses 825 MHz (about 3 CPU minutes a corner) |
| `make ratio-cycles` | ten reference cycles of the whole transistor loop at every ratio from 16 to 32 at `CORNER` (or the ratios of `CYCLE_RATIOS`), three runs at a time into `build/ratio_cycles/CORNER`, then a table of count errors, correction sign and verdict per ratio (about an hour at tt) |
| `make crossings` | every block's shortest bench at the four crossings of the specification's ranges (slow and cold, fast and hot at 1.71 V, and the passives against the transistors), two runs at a time into `build/crossings`, then one table of every figure against its limit |
| `make run-cost` | after `make test`, the CPU-minutes of every run and bench of the sign-off runs in `build/signoff/` (ngspice's own times are wall clock, see the design note on the run cost) |
| `make flow` | runs lyncet_ctrl through the stock OpenROAD flow on sky130hd into `build/flow` and prints its slack, routing violations and power (about 10 minutes on two threads) |
| `make behavioural` | an ideal loop for debugging the lock bench only; no figure of the project comes from it |

## Sign-off

The project needs the `signoff` command, which judges the benches against the specification's limits
(`signoff help`). `signoff/lyncet.toml` names the leaf blocks and the benches, and includes
`signoff/lyncet.limits.toml`, an equal copy of the locked limits. `signoff/divider_front.toml` signs off the
drawn front end on its own (DRC, LVS, extraction and the front bench), and includes
`signoff/divider_front.limits.toml`. `make test` runs both configurations at once. The last line of `signoff run` is the verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on `signoff/pending`, the one list of
rows not met and parts not built yet, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: bias, pfd, pump_p, pump_i, ring, clkbuf, divider_front, divn |
| `spice/` | `divider.spice` and `lyncet_pll.spice`, the hand-written levels above the leaves, and `ring_wires.spice`, the ring's wire loads, which the analog top and every ring deck instantiate |
| `benches/` | ngspice decks |
| `layout/` | the Magic script that draws the divider front end |
| `rtl/` | the controller lyncet_ctrl and its generated constants package |
| `lyncet/` | Python: the phase-domain model, block characterisation, the controller's calibration on the model, measurements, the command benches and plots |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tests/` | pytest tests, with `cases/` for inputs written here and `faults/` for the planted test bugs |
| `doc/` | design review, design notes and plots |

## Blocks

| Block | Ports | Function |
|---|---|---|
| bias | VDD VSS EN IRING IPU IIU VMID | beta multiplier with start-up, ring and pump reference currents, VMID = 0.85 V |
| pfd | VDD VSS REF FB EN UP UPB DN DNB | tristate detector with matched REF and FB buffers, 200 to 250 ps reset delay |
| pump_p | VDD VSS UP UPB DN DNB FUP FDN PCODE[3:0] IPU VMID VP | proportional pump with steered sources, geometric 4-bit code from legs of one unit device, Rp and Cp to VMID |
| pump_i | VDD VSS UP UPB DN DNB KUP KDN HOLD FLAGM ICODE[3:0] IIU VMID VI VILO VIHI | integral pump into Ci with steered sources and a replica-bias amplifier, code legs of one unit device, force pins of its own (KUP, KDN), HOLD from a divider of its own with the preset node tied to the follower while HOLD is low, VI range flags at 9/36 and 25/36 of VDD, read taps 1.5 and 1.15 ladder units inside them while FLAGM is high |
| ring | VDD VSS VI VP BAND[3:0] IRING OUTP OUTN | three-stage pseudo-differential ring, 4-bit binary band bank, a clamp on every open band plate |
| clkbuf | VDD VSS OUTP OUTN DIVCK CLKOUT | rail-to-rail restore, divider clock and 200 fF clock root |
| divider_front | VDD VSS RSTB DIVCK SX SY SXB SYB MUXOUT | TSPC ÷2, quadrature ÷2, retimer, 4:1 mux |
| divn | VDD VSS RSTB MUXOUT DIVN[2:0] DIVK[1:0] SX SY SXB SYB FB | ÷N counter with K phase steps, from kit cells |

The ratio is 4N + K with DIVN = N - 1 (N from 4 to 8) and DIVK = K (0 to 3, and 0 when N is 8). The
controller's ports and registers are in the datasheet.
