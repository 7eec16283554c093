# Controller gains counted at the lock point

The controller now counts the proportional gain where the loop will run. For each ratio it runs the band search, then the first kick search at ICODE_MEASURE, and then three proportional windows of GAIN_WINDOW (512) cycles. Each window starts from the VI preset with HOLD_CYCLES of hold, runs the first KICK, parks the band for KICK_SLOT cycles when that kick is positive, and settles for SETTLE_CYCLES before it counts. FDN is held high through the whole of window B, so pump_p pulls VP down at PCODE 0 there and nowhere else. PCODE is picked from A + C - 2B against PCODE_EDGES. The integral windows follow as before. A pause of PICK_CYCLES (16) cycles comes next, with HOLD high, both pumps off, the band kept and the measuring codes on the pins. The final kick search at the stored ICODE and the flag reads close the ratio.

## Integral code arithmetic

ICODE is set against the square of the weighted proportional count. The controller forms G = P·PCODE_WEIGHTS[PCODE] from the proportional count P, and the target T = G² >> GAIN_SHIFT. It then counts the bin edges k from 1 to 15 for which Q·ICODE_FACTORS[k] < T, where Q is the integral count. The count fits when Q·ICODE_FACTORS[16] >= T and Q·ICODE_FACTORS[0] <= T. The registers are listed below.

| Register | Bits | Contents |
|---|---|---|
| gain_count | 10 | P, held to 0 to 1023 |
| found_pcode | 4 | PCODE picked from P |
| gain | 21 | G |
| square_high, square_low | 21 each | G², built one bit of G a cycle |
| integral_count | 10 | Q, held to 0 to 1023 |
| pick_edge | 5 | ICODE bin edge compared in the present cycle |
| found_icode | 4 | edges 1 to 15 whose product lies below T |
| icode_fits_high, icode_fits_low | 1 each | Q inside edge 16 and edge 0 |

A single 10 by 11 bit multiplier forms both products. It gives G in the cycle after gain window C ends, and G² is then built by shift and add over the next 21 cycles, inside the hold and kick cycles before the first integral part's count. T is 24 bits wide. At the rising edge that ends integral window C the controller registers Q, and on each of the next 15 rising edges it compares Q times one factor with T. ICODE is therefore complete one cycle before the pause ends, when the first trial of the final kick search takes it. Edge 16 is compared at the last edge of the pause and edge 0 at the first edge of the kick search. Both only feed the valid bit, which is written at the end of the ratio. The build stops with an error if PICK_CYCLES is set below 16.

Note that P and Q are held to 0 to 1023 (COUNT_LIMIT in calibrate.py) before the multiplier. A count above that lies far outside its bins, because the PCODE bins end at 495 and an integral count that high fails ICODE's lowest edge, so the ratio is invalid either way.

## Timing

A ratio now takes 573 cycles more than before. The third gain window and the hold, kick and settling cycles before each of the three counts add 557 cycles, and the pause adds 16. In the logic bench's tt case the 17 ratios calibrate in 4258.1 µs, 238.9 to 262.8 µs a ratio depending on the kick searches, against 3844.6 µs (225.8 µs a ratio) in the run of 47fab5c on the earlier ring tables. At ss_hot the ratios take 238.9 to 340.2 µs, the longest at ratio 32, whose upward kick searches take the most trials.

## Synthesis and timing

The new steps, the multiplier, the serial square and the pick add about 1,500 cells. The flow was run with `signoff sim signoff/lyncet.toml flow --out /work/runs/ctrl22/flow2` on a copy of commit 6068214. The column before is the flow bench of the clean-clone CI run of 1c2c974, on the RTL of a7d8d44.

| Figure | Before | After |
|---|---|---|
| setup slack, worst (slow corner, FB to REF crossing) | 3.54 ns | 3.54 ns |
| setup slack of the REF paths, slow corner | | 7.83 ns |
| hold slack, worst (fast corner) | 0.127 ns | 0.144 ns |
| routing violations | 0 | 0 |
| power, routed, fast corner | 1.99 mW | 2.19 mW |
| cells with taps | 6,392 | 7,901 |
| cell area with taps | 52,547 um2 | 62,374 um2 |
| die | 113,997 um2 | 136,878 um2 |
| flow CPU time on two threads | 843 s | 1,266 s |

The flow ran for about 12 minutes of wall time, against the bench's 20-minute limit. A first attempt in the shared checkout (`/work/runs/ctrl22/flow1`) timed out, because the package file was written again during the run and the flow's make started over from synthesis.

## Checks

The logic bench's twin check now compares the pins of every half cycle of calibration with calibrate.Calibration on the same model, as well as the final table. It runs in the cases tt, ss_hot and x3_near_flag. To confirm that it sees a timing slip, you can shorten the pause by one cycle in a copy of the RTL. The x3_near_flag case then reports the first difference at cycle 7257, in the pause of ratio 30, although ratio 30's table entry still agrees (scratch run `/work/runs/ctrl22/short_pause.log`).

The P2 check takes the ideal codes at the lock point with fractions. The ideal PCODE puts Kvp·Ip·Rp/N on the target ωc, with Kvp the table's VP slope at the lock point. The ideal ICODE puts Gi at ωc²·N/TARGET_RATIO_CZ for the ωc of the PCODE that the controller chose. A code is judged within one step when it lies within one code of its fractional ideal.

## Results

All figures come from `signoff sim signoff/lyncet.toml logic --out /work/runs/ctrl22/logic1` on the model around the RTL of commit ff1aa5e, with the recorded ring tables and pump files of commit 27c0b96 and the constants of commit a7e1184. The columns give the largest distance of a code from its fractional ideal over the case's ratios.

| Case | Ratios | PCODE | ICODE | More than one step off | Twin |
|---|---|---|---|---|---|
| tt | 16 to 32 | 0.57 | 0.83 | none | same table and pins |
| ss_hot (P2 not judged) | 24 to 32 | 0.52 | 1.60 | 24 (ICODE 12, ideal 10.40) | same table and pins |
| ff_cold | 16 to 18 | 0.43 | 0.33 | none | |
| t4_drawn_steps | 16 to 32 | 1.15 | 2.07 | 20, 23, 24, 25, 29, 32 | |
| r6_leakage +22 nA | 24 to 32 | 0.52 | 0.98 | none | |
| r6_leakage -22 nA | 24 to 32 | 0.55 | 0.69 | none | |
| r6_leakage +67 nA | 24 to 32 | 0.52 | 1.71 | 27, 28 | |
| r6_leakage -67 nA | 24 to 32 | 0.68 | 1.18 | 30 | |
| x3_near_flag | 30 to 32 | | | | same table and pins |

The ss_hot case keeps its checks free of misses, because the fault check judges it alone, so its codes were read from the same table on the model. Ratio 32 at ss_hot now takes ICODE 12, inside the 14 that the top code's shortfall allows. The misses and their causes are in the note on ICODE off its ideal at the lock point.
