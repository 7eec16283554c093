# Divider bench: run cost

A whole sign-off run simulates the divider bench 12 times: at tt, ss_hot and ff_cold, at eight ss_hot mismatch samples, and at ss_hot with a 1 GHz input. Each run covers 466 input periods, so that every ratio from 16 to 32 is loaded in turn, changed each output cycle. The circuit holds divn's and the front end's 706 transistors, the kit cells that drive them, and the 1,407 capacitors of the front end's extraction, 4,065 equations in all. Device evaluation takes two thirds of the analysis time, the matrix factor a sixth. In the CI run of the fourth landing's review (design review, X2) the 12 runs took about 125 CPU minutes.

## What sets the cost

The largest step, not ngspice's error control, sets both the number of time points and the edge times. With the default trtol of 7 the truncation error test rejected no step even at 50 ps, so every step between the clock's breakpoints is taken at the limit, and two thirds of the points of the former run sit exactly there. The window margin and the quadrature figure follow the limit:

| Run (ss_hot, 800 MHz, nominal sample) | Time points | Iterations | ngspice s | window_margin_ps | quadrature_error_ps |
|---|---|---|---|---|---|
| step limit tp/100, reference | 52,317 | 189,670 | 335 | 485.4 | 1.7 |
| tp/50, as the bench was | 28,998 | 118,515 | 203 | 486.3 | 1.2 |
| tp/40 | 23,630 | 102,512 | 159 | 486.8 | 1.2 |
| tp/32 | 20,918 | 91,846 | 133 | 488.7 | 1.9 |
| tp/25 | 17,833 | 84,160 | 110 | 492.1 | 9.8 |
| tp/25, trtol 2 | 22,462 and 2,951 rejected | | 138 | 487.4 | 5.8 |
| tp/12.5, trtol 1 | 30,365 and 6,349 rejected | 129,548 | 228 | 484.8 | 1.8 |

The rows at tp/40, tp/32 and trtol 2 end at 452 periods with only the read vectors saved (see below). Tightening the error control instead of the limit costs rejected steps and gains nothing. A looser abstol (1e-10) left the iterations at 114,827 against 114,992, and a looser vntol (1e-5) took them to 112,849, so neither was kept.

## Changes kept

| Change | Time points | Iterations | ngspice s | Memory | Figures at ss_hot |
|---|---|---|---|---|---|
| none (tp/50, all vectors kept) | 28,998 | 118,515 | 203 | 1,114 MB | 486.3 ps, 1.2 ps |
| `.save` of the vectors that the post and the power measure read | 28,998 | 118,515 | 186 | 536 MB | the same |
| and a step limit of tp/40 | 24,358 | 105,654 | 167 | 535 MB | 486.8 ps, 1.2 ps |

The ngspice seconds come from `rusage all`, which the deck now prints, on a host shared with other work. At equal work they varied from 1.2 to 1.9 ms an iteration, so the counts are the firmer measure of the cut: 11% fewer iterations at ss_hot and at each mismatch sample, 7% at ff_cold, and half the memory of each run.

The other corners and conditions agree within 2 ps (signoff sim, divider bench, 22 Dec). The ff_cold row of the tp/40 deck ends at 452 periods; every other row runs the whole 466.

| Run | As the bench was | Kept deck |
|---|---|---|
| ff_cold | 29,009 points, 143,771 iterations, 282.9 ps, 2.6 ps | 23,860 points, 133,594 iterations, 284.6 ps, 2.9 ps (tp/40) |
| ss_hot at 1 GHz | 486.0 ps, 1.4 ps | 24,358 points, 101,980 iterations, 486.4 ps, 1.2 ps |

At the eight ss_hot mismatch samples (800 MHz) no cycle was miscounted by either deck, and every run judged 18 output cycles with every ratio from 16 to 32 loaded:

| Sample | Iterations, before and after | window_margin_ps, before and after | quadrature_error_ps, before and after |
|---|---|---|---|
| 1 | 119,131 / 105,836 | 490.8 / 491.8 | 28.9 / 28.2 |
| 2 | 119,479 / 105,516 | 487.2 / 487.6 | 19.7 / 19.7 |
| 3 | 119,338 / 105,100 | 485.6 / 486.2 | 29.8 / 29.7 |
| 4 | 119,082 / 105,050 | 485.9 / 486.7 | 8.9 / 10.2 |
| 5 | 118,269 / 104,931 | 483.0 / 483.6 | 11.6 / 12.5 |
| 6 | 119,453 / 105,554 | 490.1 / 491.1 | 28.0 / 28.8 |
| 7 | 119,364 / 105,716 | 487.0 / 487.6 | 33.0 / 33.0 |
| 8 | 119,795 / 105,388 | 487.9 / 488.2 | 17.9 / 19.6 |

The deck as it was reproduces the CI run's mismatch figures (483.0 ps, and 8.9 to 33.0 ps). The eight samples took 1,770 CPU s before and about 1,300 s after (time of the whole `signoff sim`, with extraction and post), though the host's load moved between the two, so the 11% fewer iterations are the cut to rely on. For the 12 runs of a whole sign-off run that is about 41 CPU minutes before and 37 after at this host's speed.

## Changes tried and not kept

Cutting the run at 452 periods, 1.3 periods after the last FB edge, left every figure of the former ss_hot waveforms unchanged and would save 3% of the points. The 14 periods after the last edge are there for the reset-release race of one ss_hot mismatch sample (see the note on the divider bench's schedule), which moved every FB edge several periods later, so the run keeps its length. An earlier reset release would save 6 periods of 466 and shift the race, so it was not tried.

The front end's extraction adds 1,407 capacitors, 466 of them below 0.01 fF, because signoff extracts with no threshold. They add to the matrix's 29,708 entries, but the matrix factor is a sixth of the analysis time, so leaving them out would gain little even where it could be done.

## Start-up bench

The start-up bench runs four cases of 89 input periods in one ngspice process at each corner, with the same circuit, and took the same treatment: only the vectors that its post reads are saved, the largest step is a 40th of the input period, and the deck prints `rusage all`. Every case came right after the same number of output cycles as before, at every corner (signoff sim, divider_startup bench, 22 Dec):

| Corner | Iterations of the last case, before and after | Output cycles of cases 1 to 4 |
|---|---|---|
| tt | 24,155 / 21,265 | 1, 0, 1, 1 |
| ss_hot | 22,613 / 20,145 | 1, 1, 1, 1 |
| ff_cold | 27,255 / 25,818 | 1, 0, 0, 1 |

Each case took 5,529 time points before and 4,640 after (4,683 at ff_cold). The whole bench took 152 to 232 ngspice seconds before; after the change the host's load spread its times too widely to state a cut beyond the 5 to 12% fewer iterations.
