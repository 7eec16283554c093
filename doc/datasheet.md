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

The figures are from the schematic, simulated in ngspice by the benches of `signoff run signoff/lyncet.toml`.
The README lists every row with its limit. Jitter and phase noise are not given, because ngspice's devices are
silent in a transient and the estimate from .noise and the ring's impulse sensitivity is not built yet.

| Parameter | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|
| Lock from a 4 ns phase step at 800 MHz, to within 100 ps | 0.32 us | 0.68 us | 0.52 us | lock |
| Lock at 775 MHz, three phase steps each output cycle | 0.52 us | | | lock, ratio 31 |
| Static phase error at the detector inputs | -62.5 ps | -111.4 ps | -48.2 ps | lock |
| Power of the analog blocks at 800 MHz, 200 fF root | 3.86 mW | 3.64 mW | 4.32 mW | lock |
| VI at lock, 800 MHz | 0.918 V (band 1) | 1.117 V (band 0) | 0.814 V (band 3) | lock |
| Ring range over all bands, VI 0.45 to 1.25 V | 285 to 1048 MHz | 233 to 888 MHz | 358 to 1239 MHz | ring |
| Least overlap of adjacent bands | 29.5 % | 24.0 % | 34.4 % | ring |
| Reference spur at 800 MHz | -43.6 dBc | -68.6 dBc | -39.7 dBc | pump |
| Kvp at the 800 MHz band | 1329 MHz/V | 966 MHz/V | 1601 MHz/V | pump |
| Divider miscounts, ratio changed every output cycle, 800 MHz | 0 | 0 | 0 | divider |
| Least retimer window margin | 334.4 ps | 457.3 ps | 251.5 ps | divider |
| Output cycles to a right count from a stuck retimer | 1 | 1 | 1 | divider_startup |

The ring bench at tt, -40 and 125 C gives 724 and 773 MHz in band 1 at VI = 0.85 V, so the ring moves 6.7 %
over temperature at fixed codes.

## Limitations of this release

- The loop is signed off at the typical corner only. The slow and fast corners are run by the lock bench and
  their figures are listed, but they are open items.
- Bandwidth, phase margin, relock and jitter need the phase-domain model, which is not written yet. No jitter
  figure is given, because the simulations are noiseless and a noiseless run gives no random jitter.
- The reference is taken as ideal in every bench.
