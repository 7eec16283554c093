# The lock run was chosen by the host's speed

The lock bench runs the whole loop on transistors at every corner (tt, ss_hot and ff_cold at ratio 32, and tt at ratio 31). Its length is a count. The model, started at the calibrated presets from a 1 ns phase step, gives the cycle from which the step's residue stays below 5 ps, and the run covers the cycles up to there and the eight judged cycles after it. The configuration bounds that plan by a count of its own (`--most-cycles 56` on the bench's command line in signoff/lyncet.toml), and a longer plan fails the bench. No run is ever swapped for another, and signoff's time-out of the bench is the only clock on it.

| Run (signoff sim, lock bench, 21 Dec, unless named) | Reference cycles | Simulated | Time points | CPU s |
|---|---|---|---|---|
| tt, ratio 32 | 41 | 1.77 us | 74,539 | 1,432 |
| tt, ratio 31 | 47 | 2.01 us | 84,945 | 1,543 |
| tt, ratio 32, CI run of 7970dc3 | 43 | 1.85 us | 77,773 | 1,759 |
| tt, ratio 31, CI run of 7970dc3 | 41 | 1.77 us | 74,534 | 1,705 |
| ss_hot, ratio 32, CI run of 7970dc3 | 38 | 1.65 us | 66,337 | 1,362 |
| ff_cold, ratio 32, CI run of 7970dc3 | 45 | 1.93 us | 84,959 | 2,070 |

Every run took 40,000 to 44,000 time points a simulated microsecond: 18 to 19 ms a point on a host shared with a few other runs, and 20 to 24 ms a point in the whole CI run, where every core was busy. A run at the bound (2.4 us) would take about 100,000 points and 40 CPU minutes there. The time-out of 90 minutes leaves room for that run on a host 1.5 times slower.

## Why the run was once chosen from seconds

The first landing ran the whole loop for 2 us at each corner, 33 to 52 minutes a run, and a slower host stopped three of the four runs at the bench's own one-hour limit on ngspice. The next version ran ten reference cycles of the whole loop first, estimated the whole run's CPU minutes from that run's own CPU seconds, and took a settling run with a behavioural ring and divider wherever the estimate passed 30 minutes.

That made the run, and so the verdict, a matter of the host's speed. On the host where that version was made the estimates passed 30 minutes, the behavioural settling runs ran, and the model agreed with them to 10 to 12 %. On a clean clone in CI the estimates were 18 to 26 minutes, so the whole runs ran (14 to 22 CPU minutes each, 69,518 to 90,180 time points), the model disagreed with them by 48 to 55 % of the step, and CI failed on the same commit. The behavioural ring followed the tuning table exactly, so it could never show that the ring in the loop ran about 0.9 % slower than its table (see the note on the ring in the loop running slower than its table). A measured time is never a safe input to a choice of run, because it changes with the load and the machine while the design does not.

The ten-cycle run and the behavioural settling run are gone. The whole run gives every figure that they gave: the ring counts of every reference cycle, the power over the judged cycles, and the free-running FB period, measured in the pause before the detector starts.
