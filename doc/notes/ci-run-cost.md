# CPU time of the sign-off run by bench

After a sign-off run you can tabulate what each bench cost:

    python3 -m lyncet.run_cost build/signoff/lyncet build/signoff/divider_front

It reads every run folder that signoff left (spec/BENCH/POINT, and the same under each fault's copy in faults/), and prints one table by run and one by bench, with their sums.

| Column | Source |
|---|---|
| CPU min | the line `run_cost: CPU time ... s` that a command bench prints on exit (`lyncet.run_cost.usage_line()`, the bench and every process it waited for), else the sum of the ngspice logs in the run folder, plus a deck's post |
| Worker min | from the tool's command file, which signoff writes as it queues the tool, to the last write of its log |

The ring decks print `rusage time`, and the divider decks `rusage all`. A run whose logs give no time is reported as unknown and left out of the sums, which then say how many runs are unknown. A time that is not a number fails the command.

## ngspice's own times are wall-clock times

ngspice 45 on this machine measures both its `Total analysis time` and its `Total elapsed time` by the clock on the wall. Two copies of one deck, run on one core together, each reported 1.34 to 1.39 s of analysis against 0.68 s of CPU time from getrusage. ngspice runs on one thread, so its times equal its CPU time only while it has a core to itself. The lock runs' "CPU seconds" of the CI runs are such times, and grow wherever more processes run than there are cores. The analysis time also restarts at each `reset`, so the table takes it only from a deck that never resets, and prefers the elapsed time, which `rusage all` prints and which counts from the start of the process.

## Cost of each bench

Each bench was run alone with `signoff sim signoff/lyncet.toml BENCH --corner CORNER --samples 0 -j 1` on 22 Dec, and timed whole (user and system time of `signoff sim`, with extraction and post) on a host shared with other work. The runs hold the schematics, with the divider front end's extraction wherever the front end is in the bench. At equal work the times moved by up to 15% from run to run.

| Bench | Corner measured | CPU s a run | Runs in a whole sign-off run | Worker minutes |
|---|---|---|---|---|
| ring | ss_hot | 229 | 3 | 11.4 |
| divider, as it was | ss_hot, 800 MHz | 207 | 12 | 41.4 |
| divider, now | ss_hot, 800 MHz | 184 (by its iterations) | 12 | 36.8 |
| divider_startup, as it was | tt, ss_hot, ff_cold | 202, 155, 235 | 3 | 9.9 |
| pump | ss_hot and two crossing points | 76 | 13 (three corners, eight tt samples, two crossing rows) | 16.5 |
| pump_codes | ss_hot and ss_hot at 125 C, 1.71 V | 19 | 4 | 1.3 |
| loop | ss_hot, three ngspice processes | 194 | 3 | 9.7 |
| loop_margin | ss_hot, three ngspice processes | 146 | 1, and 1 for its fault | 4.9 |
| logic | tt (no corners) | 93 | 1, and two runs of one case for its fault | about 3 |
| ring_floor | ff_cold | 5 | 1, and 1 for its fault | 0.2 |
| flow | not measured (14 minutes on two threads in the CI run of 3d10230) | | 1 | 14 |
| front (divider_front configuration) | ss_hot, 1 GHz | 68 | 3, with extraction, DRC and LVS | about 5 |

A pump run breaks down into ring runs for the band (7 s), VI (7 s) and both gains (13 s), the skew run (5 s) and two pump runs of the zero-charge search (41 s), at ss_hot. The divider and start-up benches' cuts are in the note on the divider benches' run cost.

Outside the four lock runs a whole run therefore needs about 117 worker-minutes on this host, faults included, and 112 with the divider benches as they are now. The CI run of the fourth landing's review (design review, X2) took about 275. signoff plants the faults only after every other check has ended, so their copies, builds and runs (about 145 s in the CI run of 3d10230) come after the lock runs.

## Where the time goes in CI

signoff runs the lock rows first, so four workers hold the lock runs while the other four take the queue of about 42 runs in the order of the rows. At this host's speed the queue ahead of the flow bench (ring, divider, start-up, pump, loop and logic, about 82 worker-minutes) drains in about 21 minutes, so the flow starts then and ends about 35 minutes in, near the end of the lock runs (66,000 to 85,000 time points at 18 to 24 ms a point). The faults follow, and CI's setup and pytest come before, so a run without oversubscription would take about 40 minutes here.

CI oversubscribes the cores in four places, and each stretches the lock runs' wall-clock times:

| Where | Processes |
|---|---|
| `make signoff` starts both configurations at once, each with a pool of as many workers as cores | up to 8 more at the start |
| the lock bench's characterisation, in each of the four lock runs | 3 for about a minute each |
| the loop and loop_margin benches' characterisation and noise runs | 3 and then 2 per worker |
| the flow bench | 2 threads in one worker |
