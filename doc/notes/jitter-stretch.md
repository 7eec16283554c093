# Random jitter of 10 ps rms

The jitter estimate at 800 MHz is 11.59, 11.26 and 12.19 ps rms at tt, ss_hot and ff_cold (model estimate from simulated sensitivities and device noise, reference ideal, detector noise not included). Almost all of it is noise that enters at the ring and is high-passed by the loop. The largest term is pump_p's idle sources, which dump their current into VMID when they are not steered to VP. VP is referred to VMID through Rp, so their noise reaches the ring through Kvp. The ring's own bias devices (the VP and VI transconductors M6 and M5 and the SUM mirror M3) and the bias block's IRING and VMID outputs come next. Flicker noise makes 80, 67 and 86 % of the power of pump_p's idle term at tt, ss_hot and ff_cold. Its largest devices are the VGN diode MGN (5.7 ps at tt), the output source MDN (2.4 ps) and the code mirrors MNA, MD, MB and MNC (1.9 to 2.2 ps each).

Figures come from `signoff sim signoff/lyncet.toml loop --corner CORNER --out /work/runs/stretch/runs/NAME` on a worktree of commit b6c7977 on 22 Dec (schematics, extracted divider front end). Figures marked "computed" come from those runs' own noise files, put through the loop bench's own post-processing again with one source scaled. That replay gives exactly the bench's budget on the unchanged data.

| Source (ps rms, model) | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| pump_p off (idle sources into VMID) | 7.77 | 6.69 | 8.82 |
| ring bias devices | 5.82 | 5.85 | 5.94 |
| bias through IRING and VMID | 5.01 | 5.54 | 4.81 |
| ring core (ISF-weighted) | 3.33 | 3.47 | 2.99 |
| Rp | 1.45 | 1.45 | 1.37 |
| pump_p on, pump_i on, IPU, IIU | 1.35 | 1.69 | 1.26 |
| total (runs base_tt, base_ss_hot, base_ff_cold) | 11.59 | 11.26 | 12.19 |

VMID's noise on its own is 7.97, 7.00 and 9.08 ps at the three corners, of which pump_p's devices make 7.54, 6.42 and 8.61 ps and the bias block 2.58, 2.77 and 2.86 ps.

## Attempts

The first attempt moved the loop bandwidth up within its row, with the calibration's targets at fc 2.1 MHz and wc/wz 5.25 (runs band_tt, band_ss_hot, band_ff_cold). It gave 11.76, 10.84 and 11.68 ps. At tt ratio 32 takes PCODE 8 instead of 7, and pump_p's idle term grows from 7.77 to 8.07 ps, which is more than the wider loop removes. At ss_hot ratio 32 needs ICODE 15 and calibration marks it invalid, so the attempt breaks calibration_valid and was not proposed. Scaling the pump currents in the replay with the pump noise held gives 0.7 to 0.8 ps less for each 10 % of fc, and 10.1 ps at ff_cold with ratio 32 at 2.5 MHz, the top of the bandwidth row. Because pump_p's idle noise grows with Ip, a bandwidth raised through Ip gains only about 0.2 ps for each 10 %. The loop bandwidth cannot reach 10 ps inside its row.

The second attempt is computed. It takes pump_p's idle term four times lower, which is what the repair of the idle sources in the design review (finding on the proportional pump's idle current) asks for, VMID's impedance lowered about fourfold between 10 kHz and 2 MHz so that the idle sources add under 2 ps.

| Computed case (ps rms, model) | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| pump_p's idle term four times lower | 8.81 | 9.21 | 8.70 |
| VMID kept out of the ring (pump_p's idle term and the bias block's VMID share removed) | 8.20 | 8.62 | 7.91 |
| Ip halved, Rp doubled and Cp halved, idle noise taken to scale with Ip | 9.57 | 9.80 | 9.63 |
| Largest idle term that still meets 10 ps | 5.11 (0.66 of today) | 4.25 (0.63) | 5.41 (0.61) |

On these figures a repair of pump_p's idle noise meets 10 ps at every corner. No circuit change was simulated.

## What the rest takes

Pump_p's idle noise at VMID must fall at least 1.65 times (4.3 dB) at every corner, ff_cold being the tightest. The repair in the design review gives four times and leaves 8.7 to 9.2 ps. Filtering the VGN and VGP bias lines of pump_p would also remove the mirror chain's share (about 7.3 of the 7.8 ps at tt), but it leaves MDN and MUP and slows a PCODE change by the filter's time constant. The third computed case reaches 10 ps without a new node. The unit current of pump_p is halved and Rp doubled, so the same codes give the same loop, and Rp's term grows from 1.45 to about 2.0 ps at tt. The reference spur would then have to be checked again on the pump bench, because the switch charge stays while the current halves.

Without a pump repair, every other source (the ring, the bias block and Rp) would have to fall 0.73, 0.82 and 0.56 times at tt, ss_hot and ff_cold. That is 1.9, 1.5 and 3.2 times the noise power, which means as much more current for the thermal part and as much more gate area for the flicker part. Flicker noise makes 56 % of the power of the ring's bias devices at tt, so four times the gate area of M3, M5 and M6 would take that term from 5.8 to about 4.4 ps. The next terms after a pump repair are the ring's bias devices and the bias block's IRING mirror (MN1, MQ3, MP2).
