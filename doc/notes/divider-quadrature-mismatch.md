# Divider: quadrature spacing under mismatch

With K other than 0 the phase pointer visits the quadrature phases in turn, so each phase's MUXOUT delay error returns as an FB timing error at a quarter or half of the reference, and the closed loop passes it to the output as a fractional spur. The front end's per-phase path must therefore keep its four MUXOUT delays close under device mismatch, not only at nominal.

## What was seen

The divider bench on the extracted front end (clean-clone CI of d3f5560, ss_hot, 800 MHz) gave -58.3 dBc without mismatch, but the eight mismatch samples gave -33.0, -36.3, -34.7, -40.3, -47.6, -35.8, -38.4 and -48.2 dBc, with quadrature errors of 10.2 to 33.0 ps. Two samples of the front bench alone, timed stage by stage, put up to 7.6 ps between D2 and D2B, up to 17 ps in the phase buffers and 5 ps between the two NOR2 inputs.

## Cause

The per-phase path was built from 0.42 to 0.84 um devices (the quadrature flip-flops, the first stage of the phase buffers, the replica NAND2s and the mux gates), whose threshold spread at ss, 125 C and 1.71 V is a large part of the gate overdrive. The drawn wire slows every edge, so the same threshold spread moves each stage further on the extraction than on the schematic.

## Fix

The devices that carry each phase's used edge to MUXOUT were made about four times larger, which halves the threshold spread. Only the rising edge of each phase reaches MUXOUT's rise, so the flip-flop devices of that edge grew four times and the others two times. The data stage of each flip-flop, the set and clear gates of the retimer, the first divide-by-2 stage and the output inverter, which is common to all phases, are unchanged. DIVCK therefore sees the same 12 um of gate as before (6 um PMOS and 6 um NMOS), and the ring and clock buffer benches' stand-ins still bound it.

| Stage | Devices | Before (um) | After (um) |
|---|---|---|---|
| D2 and D2B buffers | first inverter P / N | 1.26 / 0.64 | 2.52 / 1.28 |
| | second inverter P / N | 1.68 / 0.84 | 2 x 2.52 / 2 x 1.26 |
| Quadrature flip-flops | rising edge: N (qx_a, d2), P output | 0.84, 1.26 | 3.36, 5.04 |
| | other clocked devices and output pull-down | 0.84 | 1.68 |
| Phase buffers | first inverter P / N | 1.26 / 0.64 | 5.04 / 2.56 |
| | second inverter P / N | 3.0 / 1.5 | 3 x 4.0 / 3 x 2.0 |
| Replica NAND3 | N stack, P on the phase | 1.5, 0.64 | 3.0, 1.28 |
| Replica NAND2 | P on r_x, N stack | 0.84, 0.64 | 3.0, 1.28 |
| Select NAND2 | N on the clock, N on the select, P on the clock | 0.84 | 3.36, 1.68, 1.68 |
| Pair NAND2 | P, N | 0.84 | 3.36, 1.68 |
| NOR2 | N | 1.26 | 3.36 |

The D2 buffers grew so that they drive the flip-flops' larger clock gates (15 um a buffer) with the edge rate they had, and their mismatch halves with them. The gate area of the resized devices went from 16.2 to 47.4 um2.

In layout/divider_front.tcl every row was made taller (row 1 to 3.36 um NMOS and 5.04 um PMOS with nine tracks, rows 2 and 4 to 3.0 um, row 3 to 3.36 um, row 0 to 2.52 um PMOS), so that most of the larger devices are still drawn as one finger. The phase buffers' second stage has three fingers and the D2 buffers' second stage two, which moved the cells of rows 0 and 1 to the right. Row 1 lost its matching stubs, since the front bench on the extraction reads 2.2 ps at tt and ss_hot without them. The stubs in rows 2 to 4 are kept as they were. The block grew from 1134.4 to 1758.3 um2 (32.2 x 54.0 um).

## Attempts

Each attempt ran the divider bench on the schematic at ss_hot, 800 MHz, with the nominal run and eight mismatch samples (signoff sim with --schematic). The samples draw each device's spread from its own size, so a sample of one attempt is not the same draw as that sample of another, and with eight samples the worst value moves by a few dB between similar attempts.

| Attempt | Sizes | Worst spur, samples | Quadrature error, samples | Divider power |
|---|---|---|---|---|
| Before | the schematic of f307323 | -39.3 dBc | 5.5 to 18.8 ps | 0.346 mW |
| A | the table above, with replica NAND3 N 6.0 um and NOR2 N 3.78 um | -52.2 dBc | 2.2 to 6.3 ps | 0.622 mW |
| C | the table above (A fitted to the drawn rows) | -45.8 dBc | 1.5 to 7.2 ps | 0.602 mW |

The schematic before the change was 6 dB better than the extraction, so attempt C was expected near -40 dBc on the extraction. It was drawn and gave -45.2 dBc there.

## Results

Divider bench on the extracted front end of 20ee348 (signoff sim of bench divider at ss_hot, tt and ff_cold, nominal, 1 GHz and eight mismatch samples at each corner). Every run counted right (0 miscounts at 800 MHz and 1 GHz).

| Corner | Spur, nominal | Spur, samples | Quadrature, nominal | Quadrature, samples | Window margin | Divider power |
|---|---|---|---|---|---|---|
| ss_hot | -53.6 dBc | -70.7 to -45.2 dBc | 3.1 ps | 1.2 to 9.9 ps | 534.1 ps | 0.843 mW |
| tt | -65.6 dBc | -68.0 to -53.8 dBc | 2.0 ps | 1.6 to 3.7 ps | 403.5 ps | 0.909 mW |
| ff_cold | -51.1 dBc | -64.9 to -51.8 dBc | 3.9 ps | 1.1 to 5.2 ps | 310.8 ps | 0.984 mW |

At 1 GHz and ss_hot the divider counts right with a window margin of 537.8 ps. Before the change the same bench on the earlier drawing (scratch runs without mismatch) read 0.590 mW at tt and 0.544 mW at ss_hot, with window margins of 367.5 and 486.8 ps.

The front bench on the extraction of 20ee348 (signoff run of the front end alone, 1 GHz) gives these figures. Before the change the same bench read a front power of 0.697 mW at tt (scratch run on the earlier drawing).

| Corner | Window margin | Clear slack | Quadrature error | Front power |
|---|---|---|---|---|
| tt | 403.9 ps | 402.2 ps | 2.2 ps | 1.107 mW |
| ss_hot | 537.3 ps | 209.7 ps | 2.2 ps | 1.028 mW |
| ff_cold | 312.7 ps | 528.7 ps | 0.9 ps | 1.197 mW |
