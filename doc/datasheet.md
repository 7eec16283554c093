# Lyncet datasheet

Lyncet is a type-II charge-pump PLL with two paths into a three-stage ring. The detector drives a proportional
pump into Rp and Cp, whose voltage VP is the ring's fast input, and an integral pump into Ci, whose voltage VI
is the slow input. The ring's band bank sets the coarse frequency. The feedback divider counts 4N + K ring
cycles by stepping its 4:1 multiplexer to the quadrature phase that lags by 90 degrees, K times in each output
cycle, so the ratio can change on any output cycle. The controller lyncet_ctrl, clocked by the reference,
calibrates a band and two pump codes for every ratio at start-up and walks the loop from one ratio to the next.

Every figure below names the run that made it and says whether it comes from the schematic or from the model.
No figure comes from an extracted layout, because nothing is drawn yet. Jitter and phase noise are estimates
from simulated sensitivities and device noise, because ngspice's devices are silent in a transient.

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

@PERFORMANCE@

## Limitations of this release

@LIMITATIONS@
