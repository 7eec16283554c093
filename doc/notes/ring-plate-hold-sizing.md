# Wide clamp followers and long sinks slowed the ring

The plate clamp has a follower and a sink on each of the 24 band plates, so any capacitance they add is
multiplied across the bank. Two earlier sizings, tried as netlist prototypes of the clamp and run by hand with
`benches/ring.sp` and signoff's .spiceinit, slowed the ring.

Followers of twice the minimum width (0.84/0.15 um) reached the plate's level sooner, but band 0 at ss_hot,
VI 1.2 V, settled at 879.1 MHz in the opened-bit run against 884.9 MHz with minimum followers, under the
880 MHz of ring_lock_top. A follower that conducts near the bottom of each cycle puts its gate capacitance on
the plate for that part of the cycle.

A first clamp with 0.42/1 um followers and 0.42/20 um sinks, the sinks' gates on LEVEL, was worse. The sinks
ran in triode near the bottom of the plate's swing, where much of their 70 fF of gate capacitance sits on the
plate, and the long followers were too weak to charge the plates within a bench window. Bands with open bits
ran 2 to 6 % slow at tt and ff_cold and had not settled 18 ns after the start, and at ss_hot the operating point
failed ("Transient op failed, timestep too small").

The followers are now of minimum size and the sinks are 0.42/1 um, biased at about 1 uA from a mirror of IRING,
so they stay saturated down to about 0.1 V and add only their drain junctions to the plate. The schematic then
gives 886.8 MHz for ring_lock_top at ss_hot. Doubling the sink current brought the plate bottom at ss_hot to
within 35 mV of its final level 20 ns after the bit opens, against 63 mV, but took 0.4 % off band 0 at ss_hot
and moved band 8 at VI 0.45 V by -1.3 % instead of -0.8 % at ff_cold, so it was not taken.
