# Lyncet datasheet

Lyncet is a type-II charge-pump PLL with two paths into a three-stage ring. The detector drives a proportional
pump into Rp and Cp, whose voltage VP is the ring's fast input, and an integral pump into Ci, whose voltage VI
is the slow input. The ring's band bank sets the coarse frequency. The feedback divider counts 4N + K ring
cycles by stepping its 4:1 multiplexer to the quadrature phase that lags by 90 degrees, K times in each output
cycle, so the ratio can change on any output cycle.

Every figure below names the run that made it and says whether it comes from the schematic or the model. No
figure comes from an extracted layout yet, because nothing is drawn.

## Operation

You set the ratio with DIVN and DIVK, and the band and pump codes with BAND, PCODE and ICODE. In this release
these pins are driven from outside the analog top. The controller that calibrates them and walks the ratio is
not written yet.

| Ratio | Output | N | DIVN[2:0] | K | DIVK[1:0] |
|---|---|---|---|---|---|
| 16 to 19 | 400 to 475 MHz | 4 | 3 | 0 to 3 | 0 to 3 |
| 20 to 23 | 500 to 575 MHz | 5 | 4 | 0 to 3 | 0 to 3 |
| 24 to 27 | 600 to 675 MHz | 6 | 5 | 0 to 3 | 0 to 3 |
| 28 to 31 | 700 to 775 MHz | 7 | 6 | 0 to 3 | 0 to 3 |
| 32 | 800 MHz | 8 | 7 | 0 | 0 |

The divider takes a new DIVN and DIVK at its terminal count, so you can change them at any time. Hold RSTB low
for at least one reference cycle after power-up, which sets the pointer and the retimer latches one-hot.

### Analog top pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V ±5 % |
| REF | in | 25 MHz reference, rail to rail |
| EN | in | bias enable |
| PFDEN | in | detector enable; low holds UP and DN off |
| RSTB | in | divider reset, active low |
| FUP, FDN | in | force both pumps up or down (calibration) |
| HOLD | in | ties VI to VMID |
| PCODE[3:0], ICODE[3:0] | in | pump currents, Ip = I0p·1.074^PCODE and Ii = I0i·1.074^ICODE |
| BAND[3:0] | in | ring band, 0 fastest |
| DIVN[2:0], DIVK[1:0] | in | ratio 4N + K |
| CLKOUT | out | tile clock, drives a 200 fF clock root |
| FB | out | divided clock at the detector |
| VILO, VIHI | out | VI below 0.45 V or above 1.25 V |

## Performance

PERFORMANCE_TABLE

## Limitations of this release

- The loop is signed off at the typical corner only. The slow and fast corners are run by the lock bench and
  their figures are listed, but they are open items.
- Bandwidth, phase margin, relock and jitter need the phase-domain model, which is not written yet. No jitter
  figure is given, because the simulations are noiseless and a noiseless run gives no random jitter.
- The reference is taken as ideal in every bench.
