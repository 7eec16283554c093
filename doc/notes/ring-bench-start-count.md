# Ring bench runs are read a count of cycles after the ring starts

Every run of the ring and ring_floor benches starts from the ring's DC operating point, where OUTP and OUTN sit
together, and the ring leaves it only after a delay that grows at slow corners and low current. At the crossing
ss_cold (ss, 1.71 V, -40 C, passives high) band 15 at VI 0.45 V leaves it at 13.5 ns. Both benches read every run
over seven periods from a fixed 10 ns, so at ss_cold their post found the start-up inside the window and gave no
figure (the design note "The ring starts too late for the ring bench at ss_cold").

## How a run is read now

| Setting | Value | Use |
|---|---|---|
| swing_level | 0.4 V | the start is the first time point at which OUTP - OUTN reaches 0.4 V either way |
| START_CYCLES | 8 | rising edges of OUTP - OUTN skipped after the start |
| CYCLES | 7 | periods in the window, which must agree between its halves within 1 % |
| run_edges | 17 | rising edges after the start at which the deck ends the run (one spare) |
| bound_cycles | 60 | periods of the run's guess after which the deck ends a run that has not got its edges |

The settled swing is about 1.0 to 1.2 V either way at tt, so 0.4 V is well clear of the noise on the balanced
point and well inside the swing. Eight skipped cycles cover band 0's slow tail. At tt, a cycle of band 0 at VI 1.25 V
still runs 0.5 % fast four cycles after the start and under 0.05 % from the ninth.

The deck finds the start and counts the edges itself. It halts the transient now and then with `stop after` and
`stop when time > ...`, counts the rising edges of OUTP - OUTN since the start from the vectors written so far,
and resumes. The next halt is set from the period measured in the run once it has three edges, so a run ends
within a period of its seventeenth edge. A run's guess is the last run's period (band 15's first run takes 4 ns,
its period at tt), and its bound is 60 of those periods. A ring that never starts runs to the bound, the deck
prints "the ring did not start in band B at VI V", and the post fails with "the ring never starts". The first
halt of a run uses `stop after` (a count of time points), because ngspice refuses a `stop when time` that lies
before the end of the halted run before it.

The opened-bit run keeps its schedule (bit 3 opens at 20 ns, windows judged from 50 ns), and checks that the
band changed with the edges from the start to 20 ns. ngspice's CPU time and time points for the whole deck are
printed at its end (`rusage time tranpoints`).

## Figures

All figures are from the schematic, `signoff sim ... ring` or `ring_floor` with `--samples 0 -j 1`. "Before" is
the bench of ce247bb, "after" the bench reading from the start.

| Corner | Run | f_min_mhz | f_max_mhz | overlap_min_pct | f_lock_top_mhz | open_bit_drift_pct |
|---|---|---|---|---|---|---|
| tt | before | 260.18 | 1066.79 | 28.34 | 1041.45 | 0.0012 |
| tt | after | 260.18 | 1066.79 | 28.39 | 1041.37 | 0.0012 |
| ss_hot | CI run of 3d10230 | 213.6 | 905.0 | 22.4 | 886.8 | 0.0040 |
| ss_hot | after | 213.55 | 904.76 | 22.52 | 886.48 | 0.0040 |
| ff_cold | CI run of 3d10230 | 327.4 | 1257.5 | 33.7 | | 0.0001 |
| ff_cold | after | 327.36 | 1257.6 | 33.71 | 1224.4 | 0.0001 |
| ss_cold | before | no figure | no figure | no figure | no figure | no figure |
| ss_cold | after | 161.62 | 888.79 | 36.3 | 860.69 | 0.0141 |

ring_floor gives 260.18 MHz at tt, 327.36 MHz at ff_cold and 161.62 MHz at ss_cold. With the planted band-bit
fault (bit 3 drawn with two units) it gives 443.37 MHz at ff_cold, so range_low_floor still catches it. At ss_cold
band 0 at VI 1.2 V runs at 860.7 MHz, below ring_lock_top's 880 MHz, as the design note "The ring's top is
slowest at ss, -40 C and 1.71 V" found with a diagnostic copy of the bench (861.2 MHz). That miss is the ring's,
not the bench's.

The bench's cost at tt went from 100,255 to 119,709 transient time points (ngspice's analysis time 202.6 s and
195.8 s on a shared host, which does not resolve the difference). Slow bands now run longer, since their eight
skipped cycles take more time than the 10 ns they started from. At ss_cold the bench takes 166,410 time points
(288.8 s), and 138,994 at ss_hot and 106,642 at ff_cold.
