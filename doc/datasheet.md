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
calibrates every ratio from 16 to 32 with the loop open (about 3.7 ms). It then closes the loop at the lowest
valid ratio and walks one ratio at a time to the ratio you requested, waiting 50 reference cycles at each
step. To move a tile, you set `ratio_req` and toggle `req`. A request outside 16 to 32, or one whose path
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
KICK half cycles, so the ring starts near its new frequency.

Calibration of one ratio runs these steps, each a count of FB edges against a count of reference cycles:

1. Band search over 128-cycle windows, a 4-step binary search and one more window on the neighbouring band,
   keeping the nearer of the two.
2. Proportional gain: the FB count difference over 512 cycles between VP at VMID and VP forced down at
   PCODE 0 sets PCODE by 16 fixed thresholds.
3. KICK: a short search for the half cycles of integral pump that take VI from its preset to the lock point.
4. Integral gain: three equal 1024-cycle windows around the lock point, counted as (A + C)/2 - B so that
   leakage onto Ci cancels, set ICODE. KICK is then found again at the stored ICODE.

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
| fup, fdn | out | 1 each | force both pumps up or down |
| hold | out | 1 | preset VI |
| pcode, icode, band | out | 4 each | pump codes and ring band |
| divn, divk | out | 3, 2 | N - 1 and K |
| cal_done | out | 1 | calibration finished and loop closed |
| cal_fail | out | 1 | a calibrated ratio is invalid |
| locked | out | 1 | lock detector |
| refused | out | 1 | the last request is out of range or its path crosses an invalid ratio |
| ratio | out | 6 | present ratio |
| read_entry | out | 18 | code table entry at read_ratio |

### Code table entry

| Bits | Field | Meaning |
|---|---|---|
| 17 | valid | the ratio calibrated within every code range and VI limit |
| 16:12 | KICK | signed half cycles of integral pump after a band change, -15 to 15 |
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
| FUP, FDN | in | force both pumps up or down (calibration and KICK) |
| HOLD | in | presets VI from its own divider inside pump_i |
| PCODE[3:0], ICODE[3:0] | in | pump currents, Ip = I0p·1.074^PCODE and Ii = I0i·1.074^ICODE |
| BAND[3:0] | in | ring band, 0 fastest |
| DIVN[2:0], DIVK[1:0] | in | ratio 4N + K |
| CLKOUT | out | tile clock, drives a 200 fF clock root |
| FB | out | divided clock at the detector |
| VILO, VIHI | out | VI below 0.45 V or above 1.25 V |

## Performance

The README lists every row of the specification with its limit and status. The tables below add the
figures behind them. (S) marks the schematic in ngspice and (M) the phase-domain model, fitted to the same
corner's block runs on the schematic.

### Closed loop

The lock bench starts the whole transistor loop from the codes that the controller's whole calibration picks
at that corner (on the model, every ratio from 16 to 32), with VI at the table's lock point and REF stepped
1 ns ahead of FB. The model, run from the same start, says when the step's residue is below 5 ps; lock and the
static phase error are judged on the eight cycles after that, and the run ends there. Every block is on
transistors, with the divider front end extracted from its layout. Before the detector starts, the run
measures FB's free-running period at the preset codes and VI.

From the clean-clone CI run of 22 Dec on commit 7970dc3. Every figure comes from the whole transistor run of
that corner, and the agreement from that run against the model.

| Figure | tt, ratio 32 | tt, ratio 31 | ss_hot, ratio 32 | ff_cold, ratio 32 |
|---|---|---|---|---|
| Calibrated codes (model) | band 1, PCODE 7, ICODE 7 | band 1, PCODE 6, ICODE 7 | band 0, PCODE 9, ICODE 14 | band 3, PCODE 4, ICODE 2 |
| VI preset at the table's lock point | 0.9126 V | 0.8599 V | 1.0852 V | 0.8442 V |
| Free-running FB offset from 40 ns, + when slow | +0.021 % | +0.054 % | -0.078 % | +0.083 % |
| Locked | 1 | 1 | 1 | 1 |
| Settles to within 100 ps | 0.36 us | 0.36 us | 0.48 us | 0.32 us |
| Static phase error | +7.8 ps | +8.8 ps | -22.3 ps | -12.2 ps |
| Largest difference from the model started at the measured offset, share of the step | 5.6 % | 6.2 % | 6.8 % | 8.8 % |
| Largest difference from the model started at the table's lock point | 4.1 % | 4.8 % | 7.9 % | 3.1 % |
| Ring count errors, every reference cycle | 0 | 0 | 0 | 0 |
| Power of the analog blocks, 200 fF root, judged cycles | 4.73 mW | 4.59 mW | 4.41 mW | 5.26 mW |
| Reference cycles run, simulated time, CPU | 43, 1.85 us, 1759 s | 41, 1.77 us, 1705 s | 38, 1.65 us, 1362 s | 45, 1.93 us, 2070 s |

The pump bench drives the detector through the same REF buffers and divn's FB flip-flop at the zero-charge
offset. In the same CI run it gives +10.2, -15.2 and -14.1 ps of static phase error at tt, ss_hot and ff_cold,
against +7.8, -22.3 and -12.2 ps in the lock runs, so the two benches agree within 7.0 ps.

![Lock transient at tt](plots/lock_transient_tt.png)

The free-running offset was +0.91 % at tt before the tuning table was taken with the loop's loads (see the
design note on the ring's table and the loop's own ring). At ff_cold, ratio 31, which no row judges, the
offset is +0.203 % (`signoff sim signoff/lyncet.toml lock --corner ff_cold`, 22 Dec, same schematics); most of
what remains there is VMID's level at pump_p's code against the table's code 8.

### Loop dynamics after calibration (M)

From the loop bench in the clean-clone CI run of 22 Dec on commit 7970dc3. Each ratio from 16 to 32 is
calibrated by the controller's own algorithm on the model, and every one-ratio step up and down is run with
the stored codes and the band-change kick.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| PCODE, ICODE over the ratios | 5 to 7, 6 to 7 | 7 to 9, 12 to 14 | 4 to 5, 1 to 3 |
| Unity-gain frequency | 1.81 to 2.06 MHz | 1.62 to 1.99 MHz | 1.91 to 2.06 MHz |
| Least phase margin | 59.3 deg | 57.7 deg | 60.5 deg |
| VI at lock | 0.79 to 0.92 V | 0.78 to 1.09 V | 0.79 to 0.89 V |
| Longest relock to within 100 ps | 1.52 us | 1.48 us | 1.48 us |
| Highest output frequency during a step | 1080 MHz | 975 MHz | 1036 MHz |
| Least phase margin, codes at the trim corners (fc ±6 %, ωc/ωz ±15 %) | 56.0 deg | 54.1 deg | 57.3 deg |
| Longest relock, codes at the trim corners | 1.88 us | 1.76 us | 1.84 us |

The short bench loop_margin (block runs and calibration alone) gives the same least margin, 57.7 deg at
ss_hot, in the same CI run.

`make model-drift` calibrates at -40 C and runs at 125 C with the codes held, and the reverse, at tt and
1.8 V. Its last run (21 Dec, on the schematics before the pump repairs) gave VI at lock from 0.73 to 0.94 V,
fc from 1.62 to 2.32 MHz, phase margin of at least 59.4 deg and relock within 1.68 us in both directions.

### Jitter estimate (M)

The estimate at 800 MHz, integrated from 10 kHz to 12.5 MHz, comes from the ring's impulse sensitivity
function (small charge kicks across one cycle in one transient), .noise of the ring's devices at the cycle's
bias points, and .noise of the pumps, Rp and the bias outputs, each times the ring's measured sensitivity to
it, shaped by the model's closed loop. The reference is taken as ideal, and the detector's own noise is not
included yet. The loop bench in the same CI run gives 11.6, 11.3 and 12.2 ps rms at tt, ss_hot and ff_cold.
The ring's own bias devices and the bias block's IRING and VMID outputs are the largest terms.
`doc/plots/phase_noise_tt.png` shows the spectrum by source at tt.

### Blocks (S)

From the clean-clone CI run of 22 Dec on commit 7970dc3. The divider rows hold the extracted front end.

| Parameter | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|
| Ring range over all bands, VI 0.45 to 1.25 V | 260 to 1067 MHz | 214 to 905 MHz | 327 to 1258 MHz | ring |
| Band 0 at VI 1.2 V | | 887 MHz | | ring |
| Least overlap of adjacent bands | 28.3 % | 22.4 % | 33.7 % | ring |
| Frequency drift from 50 ns after band bit 3 opens | 0.0012 % | 0.0040 % | 0.0001 % | ring |
| Reference spur at 800 MHz | -39.1 dBc | -46.3 dBc | -40.3 dBc | pump |
| Divider miscounts, ratio changed every output cycle, 800 MHz | 0 | 0 | 0 | divider |
| Least retimer window margin, whole divider | 365.2 ps | 486.3 ps | 282.9 ps | divider |
| Quadrature spacing error, whole divider | 1.7 ps | 1.2 ps | 2.6 ps | divider |
| Output cycles to a right count from a stuck retimer | 1 | 1 | 1 | divider_startup |

Under mismatch, the 8 divider samples at ss_hot count right with at least 483.0 ps of window margin, and at
1 GHz the divider counts right. Their quadrature spacing error is 8.9 to 33.0 ps, above the 10 ps of the plan. The 8 pump samples at tt give an offset of -10.6 to +35.6 ps and a spur of
-47.4 to -35.07 dBc (-48.0 to -35.7 dBc in the CI run of dc42383, before the ring's plate clamp and the new
tuning table). The pump bench's figures carry about 1 ps and, in some samples, up to 1 dB of numerical
error from the wander of the FB edge with its 100 ps time step, so the worst sample's 0.07 dB to the limit is
inside that error.

The ring's open band plates are clamped: in the ring bench's case that opens band bit 3 mid-run (band 8 to
band 0 at VI 1.2 V), the frequency from 50 ns on stays within 0.004 % of its value 400 ns later at every
corner, against 0.17 to 0.32 % with the plates floating (`signoff sim signoff/lyncet.toml ring`, 21 Dec, old
schematic).

The VMID followers' gates are filtered, so VMID's noise at tt (bias block alone, .noise) is 246, 43 and
4.5 nV/√Hz at 10 kHz, 100 kHz and 1 MHz, against 247, 102 and 52 nV/√Hz before.


### Divider front end as drawn

The front end (both divide-by-2 stages, the retimer and the 4:1 multiplexer) is drawn by a Magic script,
`layout/divider_front.tcl`, as five rows of hand-placed gates between shared rails, with the retimer's
latches and select gates in the middle rows beside the multiplexer. `make layout` builds it into `build/layout/`.
It measures 27.8 by 40.2 um (1134.4 um2) and carries 343 fF of extracted wiring capacitance. DRC in the kit's
KLayout deck and in Magic's full rules, and LVS against the schematic, are clean. The benches simulate the
capacitance-only extraction.

The front bench drives the front end alone at 1 GHz through two kit clock inverters, steps the selects in every
output cycle with divn's own pointer and decoder cells, and loads MUXOUT with divn's clock pins. It judges 27
phase switches a corner. The window margin is the lesser of the two sides of every switch, and the clear slack
is the time from the outgoing latch's clear to the end of its own window.

| Figure, front end alone at 1 GHz | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Window margin, schematic | 243.8 ps | 322.2 ps | 186.7 ps | front bench, `signoff sim ... front --schematic`, 21 Dec |
| Window margin, extracted layout | 364.0 ps | 485.7 ps | 281.2 ps | `signoff run signoff/divider_front.toml`, CI run of dc42383 |
| Clear slack, schematic | 593.9 ps | 469.5 ps | 683.3 ps | front bench, `--schematic`, 21 Dec |
| Clear slack, extracted layout | 363.6 ps | 169.9 ps | 501.0 ps | `signoff run signoff/divider_front.toml`, CI run of dc42383 |
| Quadrature spacing error, first drawing | 15.5 ps | 22.1 ps | 11.4 ps | front bench waveforms of a signoff run of 21 Dec |
| Quadrature spacing error, extracted layout (front_quadrature, ≤ 10 ps) | 1.5 ps | 3.3 ps | 2.0 ps | `signoff run signoff/divider_front.toml`, CI run of dc42383 |
| Miscounts | 0 | 0 | 0 | both |

The drawn wire slows the retimer's gates more than it slows the clocks, so the early side of each switch, which
sets the margin, grows on the extraction. The first drawing missed its clear window at ss_hot, because 3 to 9 fF
of wire doubled the load of the 0.64 to 0.84 um gates in the clear chain. The latches, the set and clear
stacks, the select gates and the phase buffers were widened, which cost 0.06 mW at tt and 133 um2.

The first drawing also gave the four phase paths unequal wire: the mux paired phases whose select gates stood
at opposite ends of the block, and X ran to a flip-flop at the far end of its row. The mux now pairs X with XB
and Y with YB, the NOR2 stands between the two NAND2s, and the faster paths' wires run on past their last pins
as matching loads, sized from the extracted capacitance and each node's delay per fF measured with test
capacitors. The area did not change. The schematic window margins above were run before the mux pairs were
changed; the pairing changes no device.

![Divider front end layout](plots/divider_front_layout.png)

## Limitations of this release

- The whole transistor lock runs take 23 to 35 CPU minutes each, so CI runs each corner's once, at
  ratio 32 (and 31 at tt). The model's agreement is judged on a 1 ns phase step only.
- VMID's level moves with pump_p's code, so the ring in the loop still runs up to 0.08 % off its tuning
  table at the calibrated codes (+0.203 % at ff_cold, ratio 31, which no row judges).
- FUP and FDN drive both pumps, so a KICK also pulls VP down. During some one-ratio steps the model's ring
  then overshoots to 1036 MHz (ff_cold) and 1080 MHz (tt), past the 1 GHz at which the divider is held to count
  right (loop bench, CI run of 7970dc3).
- Under mismatch the quadrature spacing error of the divider bench's 8 ss_hot samples is 8.9 to 33.0 ps
  (extracted front end, CI run of 7970dc3), against the 10 ps that keeps the fractional spurs low; without
  mismatch it is 1.2 to 2.6 ps. Meeting 10 ps over the samples needs more device area in the per-phase path
  (quadrature flip-flops, D2 and D2B buffers, phase buffers, replicas and mux gates).
- The jitter estimate has no detector noise, and the reference is taken as ideal.
- The logic bench's pump currents at ss_hot and ff_cold are the tt figures scaled by corner, not each
  corner's own block runs.
- The reference spur under mismatch keeps only 0.07 dB of margin in its worst tt sample (-35.07 dBc), inside
  the pump bench's numerical spread, and the phase margin
  with the codes at the corners of the trim tolerance misses 55 degrees at ss_hot (54.1 degrees, model),
  because the proportional gain lands 19 % low at ratio 32 there. Measuring PCODE after the kick, at the lock
  point, would remove most of that error.
- The controller has not been through the stock OpenROAD flow, and the DVFS sequence and the crossings of the
  specification's ranges are not run. `signoff/pending` lists every open item.
