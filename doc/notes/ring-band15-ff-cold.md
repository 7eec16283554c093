# Slowest band stayed above 400 MHz at ff_cold

With 2.5 x 2.5 um band units, band 15 ran at 405 to 415 MHz at ff_cold with VI at 0.45 V and VP at VMID, and it hardly moved below 0.55 V, where the VI transconductor is off. Ratio 16 then had no lock point and calibration marked it invalid.

At ff_cold the kit's MIM capacitance is almost all area (1.78 fF/um2), and the tuning table gives band 15 about 2.3 times the node capacitance of band 0. The units are now 2.8 x 2.8 um, 25 % more area, which adds about 14 % to band 15's capacitance and moves its floor down by about 12 %. Band 0 carries none of the bank, so the top of the range at ss_hot does not move.

The ring bench at ff_cold now gives 329 MHz in band 15 at its lowest VI level (range_low) and 1239 MHz at the lock top, and at ss_hot 214 MHz at the bottom, 895 MHz in band 0 at VI = 1.2 V and a smallest band overlap of 21.9 % (schematic, runs ring_ff_cold and ring_ss_hot). The loop bench's block runs at ff_cold give band 15 from 361 to 521 MHz over VI with VP at VMID, and ratio 16 locks at VI = 0.81 V.

Band 14 at ss_hot then ran below 220 MHz, where the ring bench's 30 ns window held only six rising edges and the bench stopped. Its window is now 45 ns.

The band-bit fault (bit 3 drawn with four units) now leaves the ring bench's lowest frequency at ff_cold at 398.4 MHz with VP at 0.85 V, just inside the range_low limit, so that row no longer catches it. With the fault the loop bench at ff_cold stops in its ring characterisation (no whole ring cycle in the dwell at band 7), so a fault entry on lock_point_vi catches it.
