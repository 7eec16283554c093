# The ring runs slower in the loop than in its tuning table

In the ten-cycle run at tt (ratio 32, band 1, VI preset 0.906 V from the tuning table), FB ran at 40.345 ns before the detector started, so the ring in the whole loop was 0.86 % slower than the table that set its preset. FB then drifted later by about 345 ps a cycle, more than the 300 ps starting error, and the error grew for two cycles before the loop pulled it back. The first correction test, which compared the error after three cycles with the starting error, called that the wrong sign although VP and VI moved the right way.

The ten-cycle run now measures the free-running FB period before it starts the detector and judges the correction on the FB period. It must move from the free-running value in the direction that shrinks the starting error (shorter while FB is late). The bench prints the free-running offset of each corner, because it shows how far the ring's characterisation load is from the loop's own. The settling run is not affected, because its behavioural ring follows the table exactly.

The same offset shows in the whole transistor run at tt (`make lock-transistors`, ratio 32). The integral path must move VI by the missing 0.86 %, so FB stays late for about 20 cycles while the model, which starts at its own lock point, is already early, and the largest difference is 28.7 % of the step against 9.7 % in the settling run. The run also had not quite settled in its judged cycles (FB drifted from -48 to -56 ps). The ring's tuning table should be taken with the loop's own load on the clock buffer and divider before the whole run can agree with the model.
