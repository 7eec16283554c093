# Lyncet datasheet

Lyncet is a type-II charge-pump PLL with two paths into a three-stage ring. The detector drives a proportional
pump into Rp and Cp, whose voltage VP is the ring's fast input, and an integral pump into Ci, whose voltage VI
is the slow input. The ring's band bank sets the coarse frequency. The feedback divider counts 4N + K ring
cycles by stepping its 4:1 multiplexer to the quadrature phase that lags by 90 degrees, K times in each output
cycle, so the ratio can change on any output cycle. The controller lyncet_ctrl, clocked by the reference,
calibrates a band and two pump codes for every ratio at start-up and walks the loop from one ratio to the next.

Every figure below names the run that made it and says whether it comes from the schematic, the extracted
layout or the model. The divider front end is the one drawn block, and every bench that holds it simulates
its extraction. Jitter and phase noise are estimates from simulated sensitivities and device noise, because
ngspice's devices are silent in a transient.

## Operation

After reset the controller enables the bias, holds the divider in reset for 128 reference cycles and
calibrates every ratio from 16 to 32 with the loop open (about 4.3 ms at tt). The stored codes hold for the supply
at which calibration ran. The controller does not calibrate again, and a move of VDD within 1.71 to 1.89 V
after calibration can take the lock points past the VI flags, so reset the controller after a supply change.
After calibration the controller closes the loop at the lowest valid ratio and walks one ratio at a time to the
ratio you requested, waiting 50 reference cycles at each step. To move a tile, you set `ratio_req` and toggle `req`. A request outside 16 to 32, or one whose path
crosses a ratio that calibration marked invalid, is refused and raises `refused`.

| Ratio | Output | N | DIVN[2:0] | K | DIVK[1:0] |
|---|---|---|---|---|---|
| 16 to 19 | 400 to 475 MHz | 4 | 3 | 0 to 3 | 0 to 3 |
| 20 to 23 | 500 to 575 MHz | 5 | 4 | 0 to 3 | 0 to 3 |
| 24 to 27 | 600 to 675 MHz | 6 | 5 | 0 to 3 | 0 to 3 |
| 28 to 31 | 700 to 775 MHz | 7 | 6 | 0 to 3 | 0 to 3 |
| 32 | 800 MHz | 8 | 7 | 0 | 0 |

Each ratio step changes DIVN, DIVK, PCODE and ICODE on a falling edge of REF, 20 ns away from the detector's
activity, and the divider takes the new ratio at its next terminal count. BAND changes on the following rising
edge. When the band changes, HOLD presets VI for half a cycle and the integral pump then runs for the stored
KICK half cycles, so the ring starts near its new frequency. pump_i's preset divider draws about 5 mA from VDD while HOLD is high, for that half cycle at each band change, and brings VI to within 6 mV of its level in 20 ns from anywhere in 0.5 to 1.2 V (pump_i bench, schematic of 1e5e0fd).

Calibration of one ratio runs these steps, each a count of FB edges against a count of reference cycles:

1. Band search over 128-cycle windows at pump_i's HOLD preset, a 4-step binary search and one more window on
   the neighbouring band. The slower of the two is kept unless the faster one's excess over 128 counts is at
   most a quarter of the slower one's shortfall, so a lock point lies below the preset, where the ring's VI
   curve flattens towards its foot, by no more than a fifth of the band step.
2. KICK: a short search for the half cycles of KUP or KDN, at ICODE 0, that take VI from its preset to the
   lock point. ICODE 0 is used rather than the middle code because its half cycle moves VI about 25 mV
   instead of 45 mV, so the gain windows below sit nearer the lock point. Each trial starts from the preset.
   Upward trials add one half cycle at a time, up to 23, with the band parked at 15 until a cycle after the
   kick has ended. Downward trials gallop through 1, 2, 4 and 8 half cycles and then halve the bracket, up to
   15. A ratio whose 128-cycle count does not cross its target within those limits is marked invalid.
3. Proportional gain at the lock point: three 512-cycle windows (A, B, C), each started from the preset with
   the KICK of step 2, with FDN holding pump_p on at PCODE 0 in B alone. P = A + C - 2B counts twice the
   proportional gain where the loop will run, with VI's leakage drift cancelled, and sets PCODE against 16
   thresholds placed on pump_p's measured code weights.
4. Integral gain at the lock point: three equal 1024-cycle windows (A, B, C), A and C kicked half a nudge
   above the lock point and B half a nudge below it, counted as Q = A + C - 2B. Each window is counted in
   four parts of 256 cycles, and every part starts from the preset with the same kick, so leakage onto Ci
   moves VI by no more than about 30 mV within a part. ICODE is set against the gain that the chosen PCODE
   gives, so PCODE's rounding does not move ωc/ωz: the controller forms G = P·PCODE_WEIGHTS[PCODE] and picks
   the ICODE bin by comparing Q·ICODE_FACTORS[k] with G² >> 18, one bin edge a cycle over a 16-cycle pause
   with VI held at the preset. Both weight tables come from the pump deck's code currents, recorded by `make
   ring-tables`. KICK is then found again at the stored ICODE.
5. Flag reads: three reads of 17 cycles (up to 21 behind a reach of more than 17 half cycles), with the band
   parked at 15, kick VI to the farthest level that the windows reached, the first two at ICODE 0 and the third
   at the stored ICODE, and read VILO and VIHI with FLAGM high. FLAGM moves pump_i's comparators to read taps
   1.5 ladder units of VDD/36 above VILO and 1.15 below VIHI, so a read trips at least 50 mV inside each flag
   at every corner (the own rows pump_i_read_margin). A flag raised at any read marks the ratio invalid, so
   every calibration window stays at least 50 mV inside the flags.

KICK and the integral-gain windows drive pump_i alone, through KUP and KDN; FUP and FDN drive pump_p alone.
Calibration takes 4293.9 us for the 17 ratios of the logic bench's case tt (controller in Icarus around the
model, clean-clone CI run of f5e0701). The model's copy of the algorithm on the tables in tests/cases gives 239
to 275 us a ratio at tt and up to 358 us at ss_hot, where ratio 32's upward kick searches take the most
trials.

Every step moves the ring down, never up, so the divider never runs faster than in band search. A ratio whose
lock point is out of VI's reach, or whose count lies outside the code thresholds, is marked invalid and raises
`cal_fail`.

Lock is declared after four 256-cycle windows whose FB count is within one of the reference count, with VILO
and VIHI low. A window that differs by two or more, or a VI flag held for a whole window, is loss of lock.

### Controller pins

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_ref | in | 1 | 25 MHz reference; the logic runs on its rising edge, codes and kicks change on its falling edge |
| rst_n | in | 1 | asynchronous reset, active low |
| fb | in | 1 | divider output; clocks the 4-bit Gray counter |
| ratio_req | in | 6 | requested ratio, 16 to 32; hold it steady before you toggle req |
| req | in | 1 | a toggle requests ratio_req |
| vilo, vihi | in | 1 each | VI comparator flags, synchronised by two flip-flops |
| read_ratio | in | 6 | address of the code table's read port |
| en | out | 1 | bias enable, high from the first cycle after reset |
| rstb | out | 1 | divider reset, low for the first 128 cycles |
| pfden | out | 1 | detector enable, high once the loop is closed |
| fup | out | 1 | tied low; pump_p's FUP pin is not used yet |
| fdn | out | 1 | forces pump_p down for the proportional-gain window |
| kup, kdn | out | 1 each | force pump_i up or down for KICK, the integral-gain windows and the flag reads |
| hold | out | 1 | preset VI |
| flagm | out | 1 | high through each flag read; moves pump_i's VI comparators to their read taps |
| pcode, icode, band | out | 4 each | pump codes and ring band |
| divn, divk | out | 3, 2 | N - 1 and K |
| cal_done | out | 1 | calibration finished and loop closed |
| cal_fail | out | 1 | a calibrated ratio is invalid |
| locked | out | 1 | lock detector |
| refused | out | 1 | the last request is out of range or its path crosses an invalid ratio |
| ratio | out | 6 | present ratio |
| read_entry | out | 19 | code table entry at read_ratio |

### Code table entry

| Bits | Field | Meaning |
|---|---|---|
| 18 | valid | the ratio calibrated within every code range and VI limit |
| 17:12 | KICK | signed half cycles of integral pump after a band change, -15 to 23 |
| 11:8 | BAND | ring band, 0 fastest |
| 7:4 | PCODE | proportional pump code |
| 3:0 | ICODE | integral pump code |

The parameters CAL_LOW and CAL_HIGH (16 and 32 by default) set which ratios calibration visits. The thresholds
and window lengths are shared with the model's copy of the algorithm through `rtl/lyncet_ctrl_pkg.sv`, which
`python3 -m lyncet.calibrate --package` generates.

### Analog top pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V ±5 % |
| REF | in | 25 MHz reference, rail to rail |
| EN | in | bias enable |
| PFDEN | in | detector enable; low holds UP and DN off |
| RSTB | in | divider reset, active low |
| FUP, FDN | in | force pump_p up or down (the proportional-gain window) |
| KUP, KDN | in | force pump_i up or down (KICK, the integral-gain windows and the flag reads) |
| HOLD | in | presets VI from its own divider inside pump_i |
| FLAGM | in | moves VILO's comparator 1.5 and VIHI's 1.15 ladder units of VDD/36 inside the flags (the flag reads) |
| PCODE[3:0], ICODE[3:0] | in | pump currents, Ip = I0p·1.074^PCODE and Ii = I0i·1.074^ICODE |
| BAND[3:0] | in | ring band, 0 fastest |
| DIVN[2:0], DIVK[1:0] | in | ratio 4N + K |
| CLKOUT | out | tile clock, drives a 200 fF clock root |
| FB | out | divided clock at the detector |
| VILO, VIHI | out | VI below 9/36 or above 25/36 of VDD (0.45 V and 1.25 V at 1.8 V) |

## Performance

The first table lists every row of the specification with its limit, figures, source and status; the tables
after it add the figures behind them. (S) marks the schematic in ngspice and (M) the phase-domain model, fitted
to the same corner's block runs on the schematic.

### Rows of the specification

Every row of the specification, with its limit, its figure at each corner, where the figure comes from and the
bench that makes it. Every figure comes from the clean-clone CI run of 24 Dec on commit f5e0701 (`signoff run`
of `signoff/lyncet.toml` and `signoff/divider_front.toml`). Source: schematic means ngspice on the schematics
with the divider front end's extraction wherever the front end is in the run; extracted means the drawn front
end alone; model means the phase-domain model fitted to that corner's block runs; routed means the stock
OpenROAD flow's routed and extracted controller. The own rows of the project, which add to a row of the
specification, are in the README's table.

| Row | Limit | tt | ss_hot | ff_cold | Source | Bench | Status |
|---|---|---|---|---|---|---|---|
| range_low | ≤ 400 MHz | 260.2 MHz | 213.6 MHz | 327.4 MHz | schematic | ring | met |
| range_high | ≥ 800 MHz | 1066.8 MHz | 904.8 MHz | 1257.6 MHz | schematic | ring | met |
| band_overlap | ≥ 5 % | 28.4 % | 22.5 % | 33.7 % | schematic | ring | met |
| divider_corners | 0 miscounts | 0 | 0 | 0 | schematic | divider | met |
| divider_window_corners | ≥ 100 ps | 406.2 ps | 538.3 ps | 313.0 ps | schematic | divider | met |
| divider_mismatch, 8 samples | 0 miscounts | | 0 | | schematic | divider | met |
| divider_window_mismatch, 8 samples | ≥ 100 ps | | 534.1 ps | | schematic | divider | met |
| divider_overspeed, 1 GHz | 0 miscounts | | 0 | | schematic | divider | met |
| divider_startup | ≤ 2 cycles | 1 | 1 | 1 | schematic | divider_startup | met |
| reference_spur | ≤ -35 dBc | -60.9 dBc | -57.5 dBc | -50.7 dBc | schematic | pump | met |
| static_phase_error_mismatch, 8 samples | ±100 ps | -40.1 to +1.4 ps | | | schematic | pump | met |
| bandwidth, every ratio | 1.5 to 2.5 MHz | 1.84 to 1.99 MHz | 1.84 to 1.98 MHz | 1.85 to 1.99 MHz | model | loop | met |
| phase_margin, every ratio | ≥ 55 deg | 60.5 deg | 58.8 deg | 60.9 deg | model | loop | met |
| relock, every one-ratio step | ≤ 2 us | 1.48 us | 1.52 us | 1.52 us | model | loop | met |
| relock_stretch | ≤ 1 us | 1.48 us | 1.52 us | 1.52 us | model | loop | missed (stretch, gates nothing) |
| lock_point_vi, every ratio | 0.5 to 1.2 V | 0.84 to 0.98 V | 0.78 to 1.08 V | 0.82 to 0.98 V | model | loop | met |
| jitter, 10 kHz to 12.5 MHz (estimate) | ≤ 15 ps | 11.5 ps | 10.6 ps | 11.0 ps | model | loop | met |
| jitter_stretch (estimate) | ≤ 10 ps | 11.5 ps | 10.6 ps | 11.0 ps | model | loop | missed (stretch, gates nothing) |
| lock_typical, 800 MHz | locks | 1 | | | schematic | lock | met |
| lock_phase_steps, 775 MHz | locks | 1 | | | schematic | lock, ratio 31 | met |
| lock_corners | locks | 1 | 1 | 1 | schematic | lock | met |
| model_agreement | ≤ 20 % | 6.0 % | 4.3 % | 6.6 % | schematic against model | lock | met |
| static_phase_error | ±100 ps | -16.5 ps | +5.9 ps | -31.9 ps | schematic | lock | met |
| power, analog blocks | ≤ 28 mW | 5.01 mW | 4.73 mW | 5.98 mW | schematic | lock | met |
| logic_bench | 0 failed checks | 8 | | | model around Icarus | logic | open, listed misses |
| logic_reset | 0 unknown outputs | 0 | | | Icarus | logic | met |
| logic_setup_slack | ≥ 0 ns | 3.36 ns | | | routed, slow and fast cell corners | flow | met |
| logic_hold_slack | ≥ 0 ns | 0.155 ns | | | routed, slow and fast cell corners | flow | met |
| logic_route_violations | 0 | 0 | | | routed | flow | met |
| logic_power | printed | 2.28 mW | | | routed, fast cell corner | flow | printed |
| ip_power_mw (goal) | ≤ 28 mW | 7.29 mW | | | schematic and routed | lock, flow | met |
| front_window, 1 GHz (drawn front end) | ≥ 100 ps | 403.9 ps | 537.3 ps | 312.7 ps | extracted | front | met |
| divider_front DRC, LVS | clean | clean | | | extracted | drc, lvs | met |
| divider_front.area_um2 | recorded | 1758.3 um2 | | | extracted | lvs | recorded |

The logic bench's 8 failed checks are listed misses of five cases (c6_invalid_path, t4_drawn_steps, ff_cold and
the two ss_hot leakage cases with 67 nA, see Limitations), on `signoff/pending`. Of the own rows, pump_i_pulse_match (-15.1, -9.0 and -22.2 % against ±5 %) is the one
that is not met; it is on `signoff/pending` with its recorded attempts.

### Closed loop

The lock bench starts the whole transistor loop from the codes that the controller's whole calibration picks
at that corner (on the model, every ratio from 16 to 32), with VI at the table's lock point and REF stepped
1 ns ahead of FB. The model, run from the same start, says when the step's residue is below 5 ps; lock and the
static phase error are judged on the eight cycles after that, and the run ends there. Every block is on
transistors, with the divider front end extracted from its layout. Before the detector starts, the run
measures FB's free-running period at the preset codes and VI.

From the clean-clone CI run of 24 Dec on commit f5e0701. Every figure comes from the whole transistor run of
that corner, and the agreement from that run against the model.

| Figure | tt, ratio 32 | tt, ratio 31 | ss_hot, ratio 32 | ff_cold, ratio 32 |
|---|---|---|---|---|
| Calibrated codes (model) | band 1, PCODE 7, ICODE 7 | band 1, PCODE 6, ICODE 7 | band 0, PCODE 11, ICODE 12 | band 4, PCODE 7, ICODE 4 |
| Free-running FB offset from 40 ns, + when slow | +0.014 % | +0.037 % | -0.093 % | -0.009 % |
| Locked | 1 | 1 | 1 | 1 |
| Settles to within 100 ps | 0.36 us | 0.32 us | 0.48 us | 0.36 us |
| Static phase error | -16.5 ps | -23.8 ps | +5.9 ps | -31.9 ps |
| Largest difference from the model started at the measured offset, share of the step | 6.0 % | 6.5 % | 4.3 % | 6.6 % |
| Largest difference from the model started at the table's lock point | 5.0 % | 3.8 % | 9.2 % | 7.2 % |
| Ring count errors, every reference cycle | 0 | 0 | 0 | 0 |
| Power of the analog blocks, 200 fF root, judged cycles | 5.01 mW | 4.86 mW | 4.73 mW | 5.98 mW |
| Reference cycles run, CPU of the whole run | 45, 38.6 min | 45, 39.4 min | 47, 36.4 min | 43, 42.6 min |

The codes are those of the calibration that counts both gains at the lock point, from pump_i's measured
preset. Ratio 32 at ff_cold takes band 4 above the preset since the neighbour step weighs the faster band's
excess (band 3 below the preset before, with -50.0 ps in the CI run of affb716). The static phase error at
ff_cold comes mostly from pump_i's up pulses, which carry up to 22 % more charge than its down pulses there
(pump_i_pulse_match); the limit is ±100 ps. The pump bench, which drives the detector through the same REF
buffers and divn's FB flip-flop at its own fixed codes, gives -21.6, +5.8 and -41.8 ps at tt, ss_hot and
ff_cold in the same run.

![Lock transient at tt](plots/lock_transient_tt.png)

The free-running offset was +0.91 % at tt before the tuning table was taken with the loop's loads (see the
design note on the ring's table and the loop's own ring). At ff_cold, ratio 31, which no row judges, the
offset is +0.203 % (`signoff sim signoff/lyncet.toml lock --corner ff_cold`, 22 Dec, same schematics); most of
what remains there is VMID's level at pump_p's code against the table's code 8.

### Ten reference cycles at every ratio (S)

The ratio_cycles bench runs the lock bench's whole transistor loop for ten reference cycles at one ratio. Every
analog block is on transistors, the divider front end is its capacitance-only extraction, and the wire loads
and presets are the lock bench's. BAND, PCODE and ICODE come from the controller's whole calibration on the
model at that corner, and VI starts at the table's lock point. REF is timed 300 ps ahead of FB's next edge, so
FB starts late by a small, known error. Every cycle must count exactly the ratio in ring cycles between
successive FB edges. The correction is judged on the FB period against its free-running value, measured before
the detector starts, so a preset frequency offset cannot decide the sign. Over the first three cycles the FB
period must move by at least 5 % of the starting error a cycle in the direction that removes it. You run it
with `make ratio-cycles` (every ratio at `CORNER`, three runs at a time, then the table of the runs), or for
some ratios with `make ratio-cycles CORNER=ss_hot CYCLE_RATIOS=16,24,32`. No row of sign-off uses it.

Every figure below is from the schematic with the extracted divider front end. It comes from the ten-cycle
runs of 22 Dec on commit b6c7977 with the bench added and the circuits unchanged, before the pump repairs of
1e5e0fd; they have not been run since. The tt runs are from
`make ratio-cycles` and the others from `signoff sim signoff/lyncet.toml ratio_cycles --corner CORNER --at
ratio=16,24,32`. The start error is FB's error at the first REF edge and the end error is the error at the
tenth REF edge after it, both positive when FB is late. The correction is the share of the starting error
that the FB period takes out a cycle over the first three cycles.

| Ratio | Band | PCODE | ICODE | VI | Free-running offset | Count errors | Start error | End error | Correction | Sign | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 9 | 5 | 6 | 0.8140 V | +0.066 % | 0 | 238.2 ps | -2.9 ps | 43.2 % | right | pass |
| 17 | 8 | 5 | 6 | 0.8192 V | +0.064 % | 0 | 229.7 ps | -4.1 ps | 43.9 % | right | pass |
| 18 | 7 | 5 | 6 | 0.7947 V | +0.085 % | 0 | 243.3 ps | +8.9 ps | 44.8 % | right | pass |
| 19 | 7 | 6 | 6 | 0.8814 V | +0.005 % | 0 | 235.5 ps | -21.1 ps | 36.6 % | right | pass |
| 20 | 6 | 5 | 6 | 0.8588 V | +0.008 % | 0 | 238.7 ps | -11.2 ps | 37.6 % | right | pass |
| 21 | 5 | 5 | 6 | 0.8167 V | +0.080 % | 0 | 236.8 ps | +2.1 ps | 44.7 % | right | pass |
| 22 | 5 | 6 | 6 | 0.8916 V | +0.004 % | 0 | 241.7 ps | -13.0 ps | 36.7 % | right | pass |
| 23 | 4 | 6 | 6 | 0.8410 V | +0.026 % | 0 | 234.7 ps | -6.2 ps | 39.7 % | right | pass |
| 24 | 4 | 6 | 6 | 0.9093 V | +0.005 % | 0 | 238.7 ps | -17.3 ps | 36.7 % | right | pass |
| 25 | 3 | 5 | 6 | 0.8273 V | +0.070 % | 0 | 238.7 ps | +3.5 ps | 43.2 % | right | pass |
| 26 | 3 | 6 | 7 | 0.8912 V | +0.025 % | 0 | 237.4 ps | -10.0 ps | 39.4 % | right | pass |
| 27 | 2 | 5 | 7 | 0.8040 V | +0.113 % | 0 | 236.7 ps | +7.0 ps | 46.7 % | right | pass |
| 28 | 2 | 6 | 7 | 0.8645 V | +0.027 % | 0 | 236.4 ps | -9.7 ps | 39.6 % | right | pass |
| 29 | 2 | 6 | 7 | 0.9222 V | +0.016 % | 0 | 230.9 ps | -18.2 ps | 38.1 % | right | pass |
| 30 | 1 | 6 | 7 | 0.8044 V | +0.106 % | 0 | 241.8 ps | +14.8 ps | 46.8 % | right | pass |
| 31 | 1 | 6 | 7 | 0.8599 V | +0.054 % | 0 | 232.9 ps | -11.2 ps | 42.5 % | right | pass |
| 32 | 1 | 7 | 7 | 0.9126 V | +0.021 % | 0 | 237.4 ps | -10.5 ps | 38.6 % | right | pass |

At the extreme corners the bench was run at three ratios.

| Corner | Ratio | Band | PCODE | ICODE | VI | Free-running offset | Count errors | Start error | End error | Correction | Sign | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 16 | 6 | 7 | 12 | 0.9041 V | -0.041 % | 0 | 163.5 ps | -15.8 ps | 29.2 % | right | pass |
| ss_hot | 24 | 1 | 7 | 12 | 0.7883 V | +0.028 % | 0 | 165.8 ps | +19.2 ps | 37.3 % | right | pass |
| ss_hot | 32 | 0 | 9 | 14 | 1.0852 V | -0.078 % | 0 | 163.2 ps | -53.2 ps | 24.4 % | right | pass |
| ff_cold | 16 | 15 | 4 | 1 | 0.8190 V | +0.120 % | 0 | 284.6 ps | -17.7 ps | 49.5 % | right | pass |
| ff_cold | 24 | 7 | 4 | 2 | 0.8298 V | +0.100 % | 0 | 285.5 ps | -24.8 ps | 48.1 % | right | pass |
| ff_cold | 32 | 3 | 4 | 2 | 0.8442 V | +0.083 % | 0 | 286.5 ps | -28.0 ps | 44.6 % | right | pass |

The start error is less than 300 ps because REF's kit buffers take longer than the 250 ps that the deck allows
for them, by 62 ps at tt, 137 ps at ss_hot and 15 ps at ff_cold (first REF edge against the deck's printed
ref_start at ratio 32). At ratios 31 and 32 at tt, and at ratio 32 at ss_hot and ff_cold, the codes, VI and
free-running offset are exactly those of the lock bench's whole transistor runs in the CI run of 7970dc3. Each run simulates about
530 ns in 21,300 to 23,500 time points and 317 to 623 CPU s of ngspice, after about 2 minutes of block runs on
one process. The tt sweep took 62 minutes on a shared host at three runs at a time.

### Loop dynamics after calibration (M)

From the loop bench in the clean-clone CI run of 24 Dec on commit f5e0701. Each ratio from 16 to 32 is
calibrated by the controller's own algorithm on the model, and every one-ratio step up and down is run with
the stored codes, HOLD and the band-change kick on pump_i alone. The trim-corner rows run the same codes with
the pump currents moved to fc ±6 % and ωc/ωz ±15 %.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Unity-gain frequency | 1.84 to 1.99 MHz | 1.84 to 1.98 MHz | 1.85 to 1.99 MHz |
| Least phase margin | 60.5 deg | 58.8 deg | 60.9 deg |
| Least phase margin at the trim corners (phase_margin_trim_corners, at least 55 deg) | 57.4 deg | 55.7 deg | 57.9 deg |
| Longest relock at the trim corners (relock_trim_corners, at most 2 us) | 1.84 us | 1.92 us | 1.92 us |
| VI at lock | 0.84 to 0.98 V | 0.78 to 1.08 V | 0.82 to 0.98 V |
| Least distance from a lock point to VILO or VIHI (vi_flag_margin, at least 50 mV) | 270.7 mV | 102.8 mV | 335.7 mV |
| Least distance from a calibration counting window to VILO or VIHI (window_flag_margin, at least 50 mV) | 230.4 mV | 79.0 mV | 272.8 mV |
| Longest relock to within 100 ps | 1.48 us | 1.52 us | 1.52 us |
| Highest output frequency during a step (step_peak, below 1000 MHz) | 894.6 MHz | 873.7 MHz | 920.5 MHz |
| Largest excess of a step's peak over the higher of its two frequencies (step_excess, 5 % goal) | 16.3 % | 14.2 % | 23.0 % |
| Ratio 32's codes (PCODE, ICODE) | 7, 7 | 11, 12 | 7, 4 |

Before the gains were counted at the lock point (clean-clone CI run of 1c2c974, PCODE counted at the 0.85 V
preset and ICODE against fixed thresholds) the trim-corner margin was 56.5, 55.3 and 57.4 deg. The design notes
on the trim-corner phase margin and on the tuning table's VI bend give the attempts and the model changes.

The short bench loop_margin (block runs and calibration alone) gives the same least margin, 58.8 deg at
ss_hot, in the same CI run; at ff, 125 C, 1.89 V (calibration_valid_hot_high) and at ss, -40 C, 1.71 V
(calibration_valid_cold_low) it calibrates every ratio. The weighted neighbour step puts more lock points above
pump_i's preset: ratio 32 at ff_cold takes band 4 at 0.977 V in place of band 3 at 0.844 V, and the least
trim-corner margin at ss_hot, 55.7 deg, is 0.4 deg below that of the CI run of affb716 (the design note on the
band choice at the ring's foot). The flag reads at pump_i's read taps moved some ratios' codes by one to three ICODE steps,
as a read without its former margin kick leaves the ring at another phase for the next ratio's band search
(the design note on the read taps); ratio 32's codes are unchanged. The highest frequency now comes in steps up inside a band, where no kick runs:
pump_p's UP pulses lift the ring by about 100 MHz while FB catches up (the design note on the kick on pump_i
alone). With KICK on both pumps it was 1051.0, 952.4 and 1012.5 MHz (CI run of 7970dc3).

`make model-drift` calibrates at -40 C and runs at 125 C with the codes held, and the reverse, at tt and
1.8 V. Its last run (21 Dec, on the schematics before the pump repairs) gave VI at lock from 0.73 to 0.94 V,
fc from 1.62 to 2.32 MHz, phase margin of at least 59.4 deg and relock within 1.68 us in both directions.

### DVFS sequence (M)

The dvfs bench runs the controller itself, lyncet_ctrl in Icarus, closed around the phase-domain model through
the logic bench's harness, half a reference cycle at a time. The model is fitted to the corner's own block runs
on the schematics. The controller calibrates every ratio from 16 to 32, closes the loop at ratio 16 and is asked
for ratio 32. Once it declares lock at 800 MHz, the sequence runs as a power manager would drive it: a request
for 400 MHz (ratio 16), a wait for `locked`, a request for 800 MHz, a wait for `locked`, and then a request for
825 MHz (ratio 33). The controller walks one ratio a step, every 50 reference cycles, with the stored codes, and
drives HOLD and KICK on every band change. A step's relock is the time from its first REF edge until FB stays
within 100 ps of its settled phase, measured as the loop bench measures it, by running a copy of the model on
from the end of the step's own 2 us with the step's locked codes. Run it with `make dvfs`, which writes
`dvfs_steps.csv`, `dvfs_trace.csv` (frequency, VI and VP every half cycle), `dvfs_phase.csv` and
`dvfs_events.csv` into `build/dvfs/spec/dvfs/CORNER/`.

The figures below come from `make dvfs` (`signoff sim signoff/lyncet.toml dvfs --corner tt,ss_hot,ff_cold`)
with lyncet_ctrl and the model of commit cb42815, which count both gains at the lock point, on each corner's
block runs of the repaired pumps.

| Figure (M) | tt | ss_hot | ff_cold |
|---|---|---|---|
| 800 to 400 MHz, request to the last step's relock | 30.64 us | 31.08 us | 30.80 us |
| 400 to 800 MHz, request to the last step's relock | 31.52 us | 31.48 us | 31.60 us |
| Whole sequence, down and up | 62.16 us | 62.56 us | 62.40 us |
| Request to `locked` at the new ratio, either way | 71.12 us | 71.12 us | 71.12 us |
| Longest relock of the 32 steps | 1.52 us (21 to 22) | 1.56 us (25 to 24) | 1.48 us (22 to 21) |
| Highest output frequency | 894.9 MHz (31 to 32) | 873.5 MHz (31 to 32) | 919.4 MHz (31 to 32) |
| Largest excess over the step's higher frequency | 17.5 % (18 to 19) | 14.1 % (18 to 19) | 19.9 % (21 to 22) |
| Largest excess in a step that changes band | 4.7 % (30 to 29) | 4.5 % (16 to 17) | 6.5 % (23 to 24) |
| VI after each step has settled | 0.796 to 0.922 V | 0.780 to 1.085 V | 0.793 to 0.895 V |
| Request for 825 MHz at 800 MHz | refused, ratio 32 | refused, ratio 32 | refused, ratio 32 |
| Lock and phase over the 512 cycles after that request | held, 0.00 ps | held, 0.00 ps | held, 0.00 ps |

The first step of a walk starts four reference cycles after the request and the sixteenth 30 us later, so the
last step's relock makes up the rest of each walk's time. The lock detector then needs four 256-cycle windows,
so `locked` returns 71.12 us after the request. Every step stays under the divider's 1 GHz. The highest
frequency comes in steps up inside a band, where no kick runs and pump_p's UP pulses lift the ring while FB
catches up. With KICK on both pumps the same sequence reached 1051.0 MHz at tt and 1012.6 MHz at ff_cold (DVFS
run of b6c7977).

A request outside 16 to 32 is refused and raises `refused`. The loop stays at its ratio and in lock, and its
phase does not move. A request whose path crosses a ratio that calibration marked invalid is refused the same
way. Every ratio calibrated valid at every corner in this run, so that case is run only by the logic bench's
C6 case.

![DVFS sequence](plots/dvfs_sequence.png)

The plot shows the output frequency, the highest in each 20 ns, through the sequence at every corner, from the
same run. The flat stretches are the waits for `locked` after each walk and the 512 cycles after the refused
request.

### Band-changing step on transistors (S)

`make band-step` runs one ratio step whose band changes on the whole transistor loop at tt (schematics with the
extracted divider front end). The loop starts in lock at ratio 29 (band 2, PCODE 7, ICODE 6, KICK 2), and the
controller's pins are driven through kit buffers as lyncet_ctrl drives them for the step to ratio 30 (band 1,
PCODE 5, ICODE 7, KICK -1): DIVN, DIVK, PCODE and ICODE 20 ns after a REF rising edge, BAND and HOLD on the next
rising edge, then KDN for one half cycle. The model runs the same step on the same block runs. The figures come
from that bench's run on commit 5b554e2 (46 CPU minutes).

| Figure | Transistors (S) | Model (M) |
|---|---|---|
| Relock, FB within 100 ps of its settled phase | 1.00 us | 0.60 us |
| Highest output frequency, one ring period | 802.7 MHz | 770.4 MHz |
| Highest output frequency from 5 ns after BAND switches | 771.9 MHz | 770.4 MHz |
| Settled phase, FB - REF | -31.9 ps | +0.3 ps |

The transistor loop relocks 0.4 us later than the model because in that run the model held VI's preset at
0.85 V where HOLD presets it to 0.859 V (the model now takes the circuit's preset, and the run was not repeated),
the KDN half cycle moves VI 32.0 mV rather than the model's 36.7 mV, and VMID dips about 3.5 mV after HOLD and
recovers in about 0.6 us, while the model holds VMID ideal. Read at each instant's VI and VP, the tuning table
gives the measured ring frequency within 0.8 MHz from 80 ns after the step. The 802.7 MHz period is the one in
which BAND switches. Both relock times are within the 2 us limit.

![Band-changing step at tt](plots/band_step_tt.png)

### Jitter estimate (M)

The estimate at 800 MHz, integrated from 10 kHz to 12.5 MHz, comes from the ring's impulse sensitivity
function (small charge kicks across one cycle in one transient), .noise of the ring's devices at the cycle's
bias points, and .noise of the pumps, Rp and the bias outputs, each times the ring's measured sensitivity to
it, shaped by the model's closed loop. The reference is taken as ideal, and the detector's own noise is not
included yet. The loop bench of the clean-clone CI run of f5e0701 gives 11.5, 10.6 and 11.0 ps rms at tt,
ss_hot and ff_cold. The largest terms are pump_p's idle sources dumping into VMID (7.8, 6.4 and 7.9 ps), the
ring's own bias devices (5.9, 5.4 and 5.3 ps) and the bias block's IRING and VMID outputs (5.1, 5.3 and 4.3 ps);
the ring core gives 2.7, 3.3 and 3.2 ps. At ff_cold ratio 32 now locks in band 4 at 0.977 V, where it locked
in band 3 at 0.844 V with 12.0 ps in the CI run of affb716.
`doc/plots/phase_noise_tt.png` shows the spectrum by source at tt.

### Stretch rows (M)

**Relock within 1 us (relock_stretch).** The longest relock after a one-ratio step is 1.48, 1.52 and 1.52 us
at tt, ss_hot and ff_cold (model, loop bench of the clean-clone CI run of f5e0701). A step inside a band gets
no feed-forward, so the loop integrates the whole 25 MHz step, and a band change's kick is counted in half
reference cycles at the stored ICODE (about 19 MHz a half cycle at ratio 32). Moving the calibration's fc and
wc/wz targets within the bandwidth, phase-margin and code ranges gave no better than 1.40, 1.40 and 1.32 us
(model, replay of the block runs of commit b6c7977). A kick through pump_i alone, counted at ICODE 0, with band
changes preset as now and steps inside a band kicked by the difference of two table entries without HOLD, gave
0.96, 0.84 and 0.96 us (model, loop bench with that step sequence in the model and calibration, 22 Dec), with
phase margin, bandwidth, VI at lock and the trim-corner rows unchanged and the highest frequency during a step
at 838 to 842 MHz. pump_i now has its own force pins (KUP and KDN), but the kick inside a band is not built in
lyncet_ctrl or the model, so the row stays missed. A kick of exactly the right length would relock in 0.52 to
0.64 us (model), and about 0.8 us with the count resolution of today's 128-cycle kick window.

**Jitter of 10 ps (jitter_stretch).** The estimate is 11.5, 10.6 and 11.0 ps rms at tt, ss_hot and ff_cold
(model estimate from simulated sensitivities and device noise, reference ideal, loop bench of the clean-clone
CI run of f5e0701). The figures that follow are from the loop bench runs of commit b6c7977 (11.59, 11.26 and
12.19 ps then). The largest term is pump_p's idle sources dumping into VMID (7.77, 6.69 and 8.82 ps), then the ring's bias devices
(5.8 to 5.9 ps) and the bias block's IRING and VMID outputs (4.8 to 5.5 ps). A wider loop (fc 2.1 MHz,
wc/wz 5.25) gave 11.76, 10.84 and 11.68 ps (model, loop bench, 22 Dec) and marked ratio 32 invalid at ss_hot,
because pump_p's idle noise grows with the proportional current that sets fc. Computed from the same noise
runs, the idle term four times lower, as the planned repair of VMID's impedance would make it, gives 8.81, 9.21
and 8.70 ps (model estimate), and keeping VMID's noise out of the ring gives 8.20, 8.62 and 7.91 ps. The idle
noise must fall at least 1.65 times at every corner. Without a pump repair the ring, bias and Rp noise would
have to fall to 0.56 of today at ff_cold, which is 3.2 times their noise power in current and gate area.

### Blocks (S)

The ring and pump rows are from the clean-clone CI run of 23 Dec on commit 1c2c974. Those circuits have not
changed since, and in the clean-clone CI run of 33a69e6 the worst, least and greatest figures of the ring and
pump rows in signoff's table read the same. The divider rows are from the clean-clone CI run of 71c6c92 and hold
the extracted front end with its larger per-phase path.

| Parameter | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|
| Ring range over all bands, VI 0.45 to 1.25 V | 260 to 1067 MHz | 214 to 905 MHz | 327 to 1258 MHz | ring |
| Band 0 at VI 1.2 V | | 886.5 MHz | | ring |
| Least overlap of adjacent bands | 28.4 % | 22.5 % | 33.7 % | ring |
| Frequency drift from 50 ns after band bit 3 opens | 0.0012 % | 0.0040 % | 0.0001 % | ring |
| Reference spur at 800 MHz, ratio 32's codes | -61.4 dBc | -57.0 dBc | -50.6 dBc | pump |
| Least rise from one pump code to the next, both pumps | 6.33 % | 6.17 % | 6.35 % | pump_codes |
| VI from its level 20 ns after HOLD rises, worst from 0.5 to 1.2 V | +0.4 mV | +5.1 mV | +0.0 mV | pump_i |
| pump_i's KDN current against its KUP current | +1.9 % | +1.8 % | +2.3 % | pump_i |
| pump_i's down charge per pulse against its up charge, worst over VI 0.5 to 1.2 V | -15.1 % | -9.0 % | -22.2 % | pump_i |
| Read taps with FLAGM high, each comparator's trip inside its flag's, the lesser | 57.2 mV | 54.3 mV | 60.1 mV | pump_i_flags |
| Divider miscounts, ratio changed every output cycle, 800 MHz | 0 | 0 | 0 | divider |
| Least retimer window margin, whole divider | 406.2 ps | 538.3 ps | 313.0 ps | divider |
| Quadrature spacing error, whole divider | 2.0 ps | 3.1 ps | 3.9 ps | divider |
| Fractional spur, largest over K = 1, 2, 3 | -65.6 dBc | -53.6 dBc | -51.1 dBc | divider |
| Divider power at 800 MHz | 0.909 mW | 0.843 mW | 0.984 mW | divider |
| Output cycles to a right count from a stuck retimer | 1 | 1 | 1 | divider_startup |

The read-tap row is from the clean-clone CI run of affb716; at ff, 125 C it is 59.8 mV at 1.89 V and 54.3 mV
at 1.71 V (the VILO side 62.7 and 55.5 mV, pump_i_flags in the same run).

At ff, 125 C, 1.71 V pump_i leaks +1.42 nA onto Ci with both pumps off (-139.38 nA before the hold tie), and
its least code step is 5.60 %; with ratio 32's codes there (PCODE 5, ICODE 3) the pump bench gives -25.3 ps
and -52.94 dBc (same CI run as the table). At ss, -40 C with ratio 32's codes there (PCODE 8, ICODE 13) it
gives +23.5 ps and -44.25 dBc (clean-clone CI run of affb716).

Under mismatch, the 8 divider samples at ss_hot count right with at least 534.1 ps of window margin, and at
1 GHz the divider counts right (clean-clone CI run of 71c6c92, extracted front end). The 8 pump samples at tt give an offset of -40.1 to +2.0 ps and a spur of -66.0 to -39.80 dBc (-47.4 to
-35.07 dBc in the CI run of 7970dc3, before the pump repairs). The pump bench's figures carry about 1 ps and,
in some samples, up to 1 dB of numerical error from the wander of the FB edge with its 100 ps time step.

The ring's open band plates are clamped: in the ring bench's case that opens band bit 3 mid-run (band 8 to
band 0 at VI 1.2 V), the frequency from 50 ns on stays within 0.004 % of its value 400 ns later at every
corner, against 0.17 to 0.32 % with the plates floating (`signoff sim signoff/lyncet.toml ring`, 21 Dec, old
schematic).

The VMID followers' gates are filtered, so VMID's noise at tt (bias block alone, .noise) is 246, 43 and
4.5 nV/√Hz at 10 kHz, 100 kHz and 1 MHz, against 247, 102 and 52 nV/√Hz before.


### Fractional spurs (S)

With K other than 0 the divider's pointer visits the quadrature phases in turn, so a difference between the four
phases' MUXOUT delays returns as an FB timing error at a quarter of the reference (K = 1 or 3) or at half of it
(K = 2). The loop passes that error to the output as spurs at 6.25 or 12.5 MHz from the carrier. The divider
bench measures each phase's MUXOUT delay from DIVCK and carries it through the closed loop at its most gain over
fc 1.5 to 2.2 MHz and wc/wz 3.2 to 5.6, which holds the calibration's targets with their trim tolerance (|H| is
0.509 at 6.25 MHz and 0.179 at 12.5 MHz). Each K is taken on the carrier of its highest ratio (29, 30 and 31).
The figure is the largest spur over K = 1, 2 and 3, and the rows fractional_spur and fractional_spur_mismatch
hold it at -35 dBc, the reference spur's limit.

Clean-clone CI run of 71c6c92 (divider bench, schematic with the extracted front end, 800 MHz):

| Corner | Nominal | Sample 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| tt | -65.6 dBc | -53.8 | -54.7 | -66.2 | -64.5 | -62.4 | -68.0 | -64.0 | -60.6 |
| ss_hot | -53.6 dBc | -45.2 | -46.3 | -70.7 | -62.1 | -50.1 | -54.4 | -48.4 | -48.5 |
| ff_cold | -51.1 dBc | -52.3 | -52.7 | -53.5 | -53.5 | -51.8 | -61.0 | -64.9 | -58.4 |

The quadrature spacing error of the same samples is 1.6 to 3.7 ps at tt, 1.2 to 9.9 ps at ss_hot and 1.1 to
5.2 ps at ff_cold. The worst sample's MUXOUT delays (ss_hot, sample 1) lie +3.6, +2.2, +0.2 and -6.0 ps from
their mean for X, Y, XB and YB.

Before the per-phase path was made larger, the same bench gave these figures on the earlier drawing (ss_hot from
the divider runs of the clean-clone CI run of d3f5560, read again by the post of 3291225, tt and ff_cold from `signoff sim signoff/lyncet.toml divider --corner
tt,ff_cold` on f307323). Four samples missed the limit, with MUXOUT delay errors of up to 21 ps.

| Corner | Nominal | Sample 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| tt | -60.1 dBc | -35.7 | -41.8 | -37.1 | -41.8 | -53.4 | -39.3 | -42.0 | -53.4 |
| ss_hot | -58.3 dBc | -33.0 | -36.3 | -34.7 | -40.3 | -47.6 | -35.8 | -38.4 | -48.2 |
| ff_cold | -55.6 dBc | -37.8 | -45.2 | -42.4 | -41.8 | -59.9 | -40.5 | -46.7 | -52.5 |

The repair costs power and area. The divider takes 0.909 mW at tt and 800 MHz against 0.590 mW before (divider
bench), and the front end alone 1.107 mW at 1 GHz against 0.697 mW. The front end grew from 1134.4 to
1758.3 um2. The repair is described in the note on quadrature spacing under mismatch.

### Divider front end as drawn

The front end (both divide-by-2 stages, the retimer and the 4:1 multiplexer) is drawn by a Magic script,
`layout/divider_front.tcl`, as five rows of hand-placed gates between shared rails, with the retimer's
latches and select gates in the middle rows beside the multiplexer. `make layout` builds it into `build/layout/`.
It measures 32.2 by 54.0 um (1758.3 um2) and carries 451 fF of extracted wiring capacitance. DRC in the kit's
KLayout deck and in Magic's full rules, and LVS against the schematic, are clean. The benches simulate the
capacitance-only extraction.

The front bench drives the front end alone at 1 GHz through two kit clock inverters, steps the selects in every
output cycle with divn's own pointer and decoder cells, and loads MUXOUT with divn's clock pins. It judges 27
phase switches a corner. The window margin is the lesser of the two sides of every switch, and the clear slack
is the time from the outgoing latch's clear to the end of its own window.

| Figure, front end alone at 1 GHz | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Window margin, extracted layout | 403.9 ps | 537.3 ps | 312.7 ps | `signoff run signoff/divider_front.toml`, CI run of 71c6c92 |
| Clear slack, extracted layout | 402.2 ps | 209.7 ps | 528.7 ps | same run |
| Quadrature spacing error, extracted layout (front_quadrature, ≤ 10 ps) | 2.2 ps | 2.2 ps | 0.9 ps | same run |
| Front end power | 1.107 mW | 1.028 mW | 1.197 mW | same run |
| Window margin, extracted, before the mismatch repair | 364.0 ps | 485.7 ps | 281.2 ps | CI run of dc42383 |
| Clear slack, extracted, before the mismatch repair | 363.6 ps | 169.9 ps | 501.0 ps | CI run of dc42383 |
| Quadrature spacing error, extracted, before the mismatch repair | 1.5 ps | 3.3 ps | 2.0 ps | CI run of dc42383 |
| Quadrature spacing error, first drawing | 15.5 ps | 22.1 ps | 11.4 ps | front bench waveforms of a signoff run of 21 Dec |
| Miscounts | 0 | 0 | 0 | both |

The drawn wire slows the retimer's gates more than it slows the clocks, so the early side of each switch, which
sets the margin, grows on the extraction. The first drawing missed its clear window at ss_hot, because 3 to 9 fF
of wire doubled the load of the 0.64 to 0.84 um gates in the clear chain. The latches, the set and clear
stacks, the select gates and the phase buffers were widened, which cost 0.06 mW at tt and 133 um2.

The first drawing also gave the four phase paths unequal wire: the mux paired phases whose select gates stood
at opposite ends of the block, and X ran to a flip-flop at the far end of its row. The mux now pairs X with XB
and Y with YB, the NOR2 stands between the two NAND2s, and the faster paths' wires run on past their last pins
as matching loads, sized from the extracted capacitance and each node's delay per fF measured with test
capacitors. The area did not change. Later the per-phase path was made about four times larger against
mismatch (see Fractional spurs), and row 1 was redrawn without its matching stubs, because the front bench on
that extraction reads 2.2 ps without them.

![Divider front end layout](plots/divider_front_layout.png)

### Controller layout

lyncet_ctrl goes through the stock OpenROAD-flow-scripts on sky130hd, driven by `flow/run.sh` with the
design's `flow/config.mk` and `flow/lyncet_ctrl.sdc`. Yosys reads the SystemVerilog through its built-in slang
front end. The flow repairs and times two cell corners, ss at -40 C and 1.60 V and ff at -40 C and 1.95 V, so
both lie outside the IP's 1.71 to 1.89 V. The SDC constrains REF at 25 MHz and FB at 83.3 MHz, above the 79 MHz
that the ring (about 1.26 GHz at ff_cold) can give at ratio 16. The Gray count's crossing into the REF domain
and the reset into the FB counter are bounded to one FB period with clock latency ignored, with no hold check
across them. Every port is timed against the rising REF edge with 8 ns (20 %) outside, and a 5 % derate
(early 0.95, late 1.05) applies to every cell and wire delay, so each slack below includes it. The flow runs on
two threads with a fixed seed.

You run it with `make flow` (work folder `build/flow`) or as the `flow` bench of `signoff/lyncet.toml`.

| Figure | Value | Corner |
|---|---|---|
| setup slack, worst | 3.36 ns | slow |
| setup slack, other corner | 3.81 ns | fast |
| hold slack, worst | 0.155 ns | fast |
| hold slack, other corner | 0.639 ns | slow |
| routing violations after detailed routing | 0 | |
| power, routed | 2.28 mW | fast |
| cells | 8,052 cells with taps | |
| cell area | 64,727 um2 with taps | |
| die | 141,963 um2 | |

Every figure comes from the `flow` bench of the clean-clone CI run of f5e0701, on the RTL that counts both
gains at the lock point, searches upward to 23 half cycles, reads the flags with FLAGM in place of a margin
kick and weighs the neighbour step (the serial square, shared multiplier and ICODE pick added about 1,500 cells
against the RTL of a7d8d44, which gave 1.99 mW, 6,392 cells and a die of 113,997 um2; the RTL of affb716, with
the plain neighbour step, gave 7,684 cells, 2.25 mW and 2.87 ns of setup slack, and that of ce90db1, with the
margin kicks, 8,284 cells, 2.23 mW and 3.68 ns), and from
the layout that this flow extracts with OpenRCX. The
paths behind the worst slacks were not read out in that run; in the run of b6c7977 (RTL before KUP and KDN) the
worst setup path was rst_n into the FB counter, under the one-period bound, and the worst hold path a REF
synchroniser flip-flop to flip-flop, with 3.40 and 0.141 ns. Two more runs of that command, and one on a single
thread, gave the same database at every step from floorplan on, the same DEF, and byte-equal timing and power
reports. The power is OpenSTA's figure with its default activity (the clocks at their constrained rates, every
other input 0.1 times a cycle), which overstates FB, because FB runs at 25 MHz in lock. It is taken at the fast
corner, the higher of the two, as an upper bound to typical. The flow's own `make lvs` and `make drc` were not
run.

### Crossings of the ranges

Besides the three sign-off corners, each block's shortest bench is run once at four crossings of the
specification's ranges (supply 1.71 to 1.89 V, -40 to 125 C, process ss, tt or ff with the kit's resistors and
capacitors low or high). The crossings pair slow with cold, fast and hot with the low supply, and the passives
against the transistors:

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot_low | ff | 1.71 V | 125 C | low |
| ss_low_passives | ss | 1.71 V | 125 C | low |
| ff_high_passives | ff | 1.89 V | -40 C | high |

The ss_cold column comes from `make crossings CROSSINGS=ss_cold` on commit 22af8d5 (24 Dec), and the other
three from `make crossings` on commit 5e45983 (23 Dec, the four crossings side by side on two cores each),
before the front end's per-phase repair, the gains counted at the lock point, the model's measured preset,
pump_i's read taps and the weighted neighbour step.
Both run `signoff sim` on
`signoff/crossings/lyncet.toml` and `signoff/crossings/divider_front.toml` into `build/crossings/` and gather
every figure with `python3 -m lyncet.crossings_table`. (S) marks a figure from the schematics; in the divider,
divider_startup and loop_margin runs the divider front end is its extracted layout, which signoff's own label
does not show. (X) marks the drawn front end alone, extracted. loop_margin's figures (M) come from the model
fitted to that crossing's block runs, with the controller's calibration of every ratio from 16 to 32. The
divider ran at 800 MHz only, and the pump bench at its nominal sample with PCODE 8 and ICODE 8. The lock bench
was not run at the crossings.

| Row | Limit | ss_cold | ff_hot_low | ss_low_passives | ff_high_passives |
|---|---|---|---|---|---|
| range_low, lowest band at VI 0.45 V (ring) | ≤ 400 MHz | 161.6 MHz (S), met | 355.2 MHz (S), met | 308.8 MHz (S), met | 223.1 MHz (S), met |
| range_high, highest band at VI 1.25 V (ring) | ≥ 800 MHz | 888.8 MHz (S), met | 1120.8 MHz (S), met | 1006.7 MHz (S), met | 1111.1 MHz (S), met |
| band_overlap (ring) | ≥ 5 % | 36.30 % (S), met | 23.70 % (S), met | 25.15 % (S), met | 28.46 % (S), met |
| ring_lock_top, band 0 at VI 1.2 V (ring) | ≥ 880 MHz | 860.7 MHz (S), missed | 1101.0 MHz (S), met | 987.7 MHz (S), met | 1082.0 MHz (S), met |
| ring_open_bit_drift (ring) | ≤ 0.1 % | 0.0141 % (S), met | 0.001 % (S), met | 0.002 % (S), met | 0.002 % (S), met |
| range_low_floor, band 15 at VI 0.45 V (ring_floor) | ≤ 400 MHz | 161.6 MHz (S), met | 355.2 MHz (S), met | 308.8 MHz (S), met | 223.1 MHz (S), met |
| divider_corners, miscounts at 800 MHz (divider) | 0 | 0 (S), met | 0 (S), met | 0 (S), met | 0 (S), met |
| divider_window_corners, least retimer margin (divider) | ≥ 100 ps | 524.9 ps (S), met | 362.1 ps (S), met | 486.8 ps (S), met | 284.6 ps (S), met |
| quadrature spacing error, whole divider at 800 MHz (divider) | ≤ 10 ps | 3.2 ps (S), met | 1.9 ps (S), met | 1.2 ps (S), met | 2.9 ps (S), met |
| divider_startup, cycles to a right count (divider_startup) | ≤ 2 | 1 (S), met | 2 (S), met | 1 (S), met | 1 (S), met |
| front_window, front end alone at 1 GHz (front) | ≥ 100 ps | 523.9 ps (X), met | 360.1 ps (X), met | 485.7 ps (X), met | 281.2 ps (X), met |
| front_clear_slack (front) | ≥ 100 ps | 226.0 ps (X), met | 382.7 ps (X), met | 169.9 ps (X), met | 501.0 ps (X), met |
| front_quadrature (front) | ≤ 10 ps | 1.1 ps (X), met | 1.2 ps (X), met | 3.3 ps (X), met | 2.0 ps (X), met |
| reference_spur, PCODE 8 and ICODE 8 (pump) | ≤ -35 dBc | -39.58 dBc (S), met | -51.60 dBc (S), met | -40.29 dBc (S), met | -51.07 dBc (S), met |
| static phase error, detector and pumps, PCODE 8 and ICODE 8 (pump) | ±100 ps | +11.4 ps (S), met | -15.8 ps (S), met | -3.6 ps (S), met | -54.4 ps (S), met |
| pump_code_step, least rise from one code to the next, both pumps (pump_codes) | ≥ 2 % | 6.52 % (S), met | 5.60 % (S), met | 5.26 % (S), met | 6.29 % (S), met |
| pump_i_preset, VI from its level 20 ns after HOLD (pump_i) | ±10 mV | +5.7 mV (S), met | +0.2 mV (S), met | +0.9 mV (S), met | -0.7 mV (S), met |
| pump_i_forced_match, KDN against KUP (pump_i) | ±5 % | -2.2 % (S), met | +2.4 % (S), met | -1.7 % (S), met | +2.4 % (S), met |
| pump_i_pulse_match, down against up charge per pulse, worst over VI 0.5 to 1.2 V (pump_i) | ±5 % | -22.0 % (S), missed | -14.7 % (S), missed | -6.8 % (S), missed | -28.5 % (S), missed |
| pump_i_read_margin, each flag's trip with FLAGM high inside its trip with FLAGM low (pump_i_flags) | ≥ 50 mV | 54.5 mV (S), met | not run | not run | not run |
| bias start-up, supply up, nodes at 0 V (bias) | ≤ 5.12 us | 0.0004 us (S), met | 0.0004 us (S), met | 0.0006 us (S), met | 0.0002 us (S), met |
| bias start-up, core held dead (bias) | ≤ 5.12 us | 0.067 us (S), met | 0.055 us (S), met | 0.081 us (S), met | 0.101 us (S), met |
| IRING (bias) | recorded | 89.4 uA (S) | 121.6 uA (S) | 141.0 uA (S) | 83.2 uA (S) |
| IPU, IIU (bias) | recorded | 17.9, 8.9 uA (S) | 24.3, 12.2 uA (S) | 28.2, 14.1 uA (S) | 16.6, 8.3 uA (S) |
| VMID (bias) | recorded | 0.872 V (S) | 0.766 V (S) | 0.822 V (S) | 0.871 V (S) |
| bias start-up from a 10 us supply ramp (bias) | recorded | 8.86 us (S) | 8.41 us (S) | 8.95 us (S) | 7.28 us (S) |
| phase_margin_least, every ratio (loop_margin) | ≥ 55 deg | 59.39 deg (M), met | 60.34 deg (M), met | 60.05 deg (M), met | 59.18 deg (M), met |
| ratios marked invalid by calibration (loop_margin) | 0 | 0 (M), met | 0 (M), met | 0 (M), met | 0 (M), met |
| ratio 32's codes from calibration (loop_margin) | | band 0, PCODE 10, ICODE 12 | band 1, PCODE 5, ICODE 3 | band 0, PCODE 7, ICODE 4 | band 1, PCODE 5, ICODE 10 |

The crossings ss_cold and ff_hot_low are also rows of `signoff/lyncet.toml` itself, on the pump bench with the
codes that calibration picked for ratio 32 there on 5e45983: static_phase_error_cold and reference_spur_cold (ss_hot with -40 C, PCODE 8, ICODE 13) give
+23.5 ps and -44.25 dBc (clean-clone CI run of affb716), and static_phase_error_hot_low and reference_spur_hot_low (ff_cold with 125 C and
1.71 V, PCODE 5, ICODE 3) -25.3 ps and -52.94 dBc, with pump_i's leakage onto Ci at ff, 125 C, 1.71 V +1.42 nA
(pump_i_leakage_hot_low) and the code steps at 5.60 % there (pump_code_step_hot_low); the same runs made at the
crossings above give the same figures. The table of `make crossings` also prints those rows at the other
crossings, where each takes the row's own temperature, supply and codes with that crossing's process and
passives; every one of those is met, the closest -35.82 dBc (ss with passives low, -40 C, 1.71 V, PCODE 8,
ICODE 13, codes that calibration does not pick there). The kick_reach bench's own row kick_reach_cold (ss_hot
with -40 C) puts band 0 at 848.6 MHz after the upward kick search's last trial there, and the fractional spur
at ss_cold is -52.54 dBc (divider bench, 800 MHz).

Two figures miss at the crossings. Band 0 at VI 1.2 V reaches 860.7 MHz at ss_cold against the own row's
880 MHz; 800 MHz still locks there below VI 1.2 V (ratio 32 at VI 1.047 V on loop_margin's calibration), and the
ring needs headroom before it is drawn. pump_i's up and down charge per pulse differ by up to 28.5 %
(ff_high_passives), which the spur and static-phase-error rows above absorb. Both are on `signoff/pending`.
At ss_cold every ratio calibrates, with lock points from 0.799 to 1.047 V; the ratios whose band at the
preset lies a little above their target take the slower band and lock above the preset (ratio 25 in band 1
at 0.912 V, ICODE 9), since the ring's VI curve flattens about 0.1 V under the preset there (the design
note on the band choice at the ring's foot).
Before the pump repairs the same crossings missed the reference spur at ss_cold and ff_hot_low (-32.00 and
-32.25 dBc), the static phase error at ff_hot_low with ratio 32's codes (-117.5 ps), and calibration at
ff_high_passives, where pump_i's code 8 fell 1.0 % below code 7 (make crossings on commit b6c7977, 22 Dec).

The fast, hot crossing at 1.89 V, which the four crossings above do not hold, is judged in CI by the own rows
calibration_valid_hot_high and pump_i_read_margin_hot_high, and calibration at the slow, cold crossing by
calibration_valid_cold_low. ff_hot_low, ss_low_passives and ff_high_passives were not run again since
5e45983.

## Limitations of this release

- The whole transistor lock runs take 36 to 43 CPU minutes each, so CI runs each corner's once, at
  ratio 32 (and 31 at tt). The model's agreement is judged on a 1 ns phase step only.
- VMID's level moves with pump_p's code, so the ring in the loop still runs up to 0.08 % off its tuning
  table at the calibrated codes (+0.203 % at ff_cold, ratio 31, which no row judges).
- A one-ratio step up inside a band, where no kick runs, takes the output up to 16.3, 14.2 and 23.0 % above
  the step's higher frequency at tt, ss_hot and ff_cold, against a 5 % goal: pump_p's UP pulses lift the ring
  by about 100 MHz while FB catches up. The highest output frequency in any step stays under the divider's
  1 GHz (894.6, 873.7 and 920.5 MHz at tt, ss_hot and ff_cold, model, clean-clone CI run of f5e0701). A kick
  inside a band is not built.
- pump_i's down charge per detector pulse lies 5 to 29 % off its up charge over VI 0.5 to 1.2 V (-15.1 % at
  tt, -22.2 % at ff_cold, -22.3 % at ss, -40 C, 1.71 V; pump_i bench, schematic of 1e5e0fd; -28.5 % at
  ff_high_passives in make crossings on 5e45983), against the 5 %
  that the own row pump_i_pulse_match asks. The inner offset at ss, -40 C is +24.4 ps against its 15 ps
  budget, while the static phase error and spur rows there are met.
- pump_i's VILO comparator trips up to 40 mV above its ladder level when fast and hot (0.513 V against
  0.4725 V at ff, 125 C, 1.89 V, pump_i_flags in the clean-clone CI run of affb716), while the model takes the
  flags at their ladder levels. The flag reads judge each window against the comparator itself, so no window
  loses its 50 mV guard, but the model's distances to VILO read up to that much too far there.
- After a KUP or KDN window pump_i's replica-bias amplifier takes a few hundred ns to settle, so its down
  current runs a few % high right after a band-change kick (pump_i bench, schematic). No loop run models it.
- Each ICODE carries about one code of quantisation: an integral count that lies within a few FB edges of a
  bin edge can fall either way with the ring's phase at the start of each window part, and the four parts of a
  window start at nearly the same phase, so their rounding adds up (ss_hot ratio 24 lands 1.6 codes above its
  ideal in the logic bench of cb42815).
- The logic bench misses 8 of its checks (logic bench of the clean-clone CI run of f5e0701). Four are in the
  case c6_invalid_path: with the flag reads its stand-in ring marks ratio 17 invalid as well as 18, and ratio 19
  needs more than ICODE 15. One is in t4_drawn_steps, whose pump_p steps alternate 11 and 3 %, the ends of the
  spread that the pump gave before its unit-leg repair: codes 5 and 7 run 4.3 and 5.1 % above the controller's
  weights, so ICODE lands 1.1 to 1.7 codes under its ideal at six ratios, and PCODE 1.05 codes over at ratio 20.
  One is in ff_cold, where ratio 18's ICODE 0 lies 1.05 codes under its ideal, and two are in the leakage cases
  at ss_hot: with +67 nA ratio 27's ICODE lies 1.46 codes over (band 0, its lock point at 0.780 V below the
  preset), and with -67 nA ratio 24's 1.38 under, from the count's quantisation and
  VI's drift within each window part. The cases are kept.
- A band-changing step on transistors relocks 0.4 us later than the model's run of the same step (1.00 against
  0.60 us at tt), because the kick's charge and VMID's dip after HOLD differ from the model's, and in that run
  the model also held a preset 9 mV below HOLD's
  (see Band-changing step on transistors).
- The jitter estimate has no detector noise, and the reference is taken as ideal.
- At the crossings of the specification's ranges band 0 reaches only 860.7 MHz at VI 1.2 V at ss_cold,
  against the own row's 880 MHz that leaves room for the ring's layout; 800 MHz still locks there below VI
  1.2 V. Every other row met at the crossings, apart from pump_i's pulse match (see Crossings of the ranges).
- The controller calibrates once, after reset, and its codes hold for the supply at which it ran. No run of the
  project holds the codes of one supply at another, so reset the controller after VDD has changed.
- The controller's routed power, 2.28 mW at the fast cell corner with the flow's default activity, is above the
  1 mW budgeted for it; the whole IP stays far below 28 mW.
- `signoff/pending` lists every open item.
