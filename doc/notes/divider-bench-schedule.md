# Divider bench: ratio schedule one cycle late

The first divider bench changed DIVN and DIVK halfway through the output cycle that was meant to run at the new ratio, so divn loaded each ratio one cycle late and the last ratio of the list (32) was never loaded at all. The divider counted every cycle right against what it had loaded, so only the post script's check that every ratio from 16 to 32 was judged caught it.

The bench now changes the codes halfway through the cycle before, so each ratio is in place at the terminal count that loads it, with half a cycle (at least 8 input periods) of room on either side for the corner's delay.

Later, in one ss_hot mismatch sample, the release of RSTB met a MUXOUT edge inside the flip-flops' recovery time. The first load came 7 periods later than the schedule expected, and the last cycle (32 to 16) ended after the run. The schedule now expects the first load 5 periods after the release, in the middle of the spread seen over corners and samples, and the run ends 12 periods after the last expected load edge. The first output cycle after reset is never judged, because its start depends on this race.
