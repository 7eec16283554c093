# The whole transistor lock run did not fit in CI

The first landing ran the whole transistor loop for 2 µs at each corner and at ratio 31, which took 33 to 52 minutes a run and failed on a slower host, where the bench's own one-hour limit on ngspice stopped three of the four runs. With calibrated codes the run must also be longer, because the model's residue of a 1 ns step falls below 5 ps only after about 35 reference cycles. The ten-cycle run at tt measured the cost: 532.5 ns in 22,403 time points and 977 CPU seconds, or about 31 CPU minutes for each microsecond, so a whole run of 1.9 µs would take about 58 minutes. The whole run at tt (`make lock-transistors`, 2.05 µs) then took 86,355 time points and 3,451 CPU seconds.

The lock bench now runs ten reference cycles of the whole loop on transistors first and estimates the whole run from that run's own CPU seconds. Where the estimate exceeds 30 minutes, the settling run uses a behavioural ring and divider fitted to the corner's tuning table, with the detector, pumps, bias, loop filter and both input paths on transistors. Its 1.8 µs at tt took 37,000 time points and about 6 CPU minutes. No bench sets a wall-clock limit, and the whole transistor run of a corner is kept as `make lock-transistors`.
