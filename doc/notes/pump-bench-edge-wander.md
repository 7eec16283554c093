# Pump bench search chased the time step's edge wander

The pump bench runs the detector and pumps with a 100 ps maximum step, and every figure here is from its schematic runs at tt and the tt mismatch samples. With that step the FB edge reaches the detector pins up to 2 ps from where it was asked, differently in each cycle and each run. Under mismatch the FB path of the pump deck also sits up to 39 ps from the skew run's figure, most likely because the two decks hold different devices and so draw their mismatch differently. The net charge of a cycle moves with the edge by several uV of VI drift (1 to 2 ps), until the run falls into a repeating pattern of time steps, which took three to six cycles. The search worked on the asked offsets, so the wander looked like a charge curve that bent sharply near its root. The tt sample whose root lay 30 ps past the opening sweep needed five runs of ten cycles, eight of them for settling, and took 8 CPU minutes.

The search now works on the pin offset that each cycle showed. After an opening sweep of four offsets, each run places three offsets 2 ps apart about the root, and the root comes from a median line through those cycles (the median of the slopes between pairs of cycles, then the median intercept), so one cycle caught in a new step pattern can't move it. Such a cycle was up to 13 uV (4 ps) off and read the spur up to 1 dB off. The run is accepted when the root lies among its cycles or within 1 ps of them. The reference spur, the ripple and the pump powers are taken to the root along median lines through the same cycles.

The settling cycles were cut from eight to three after a tt run that saved every node. The bias lines do not move when the pumps switch, VMID and VP are within 0.2 uV of their final values after two cycles, and the detector's flip-flops and the integrating pump's inner nodes settle within three to four. In the earlier ten-cycle runs that fell into a repeating pattern, the drift of the fourth cycle was within 0.1 uV (0.03 ps) of the tenth's.

With a 20 ps maximum step the wander is gone and a change of offset settles within one cycle, but each cycle costs 2.6 times as much, so the bench keeps the 100 ps step. At tt the 20 ps run puts the root at 9.8 ps. With the 100 ps step the median line gives 10.7 to 11.0 ps at tt from runs at different offsets, and the earlier search's last run put the root at 10.65 ps by its own slope, although it reported the offset it had checked (9.85 ps), which was within its 1 ps tolerance. The static phase error from this bench therefore carries about 1 ps of numerical error. In the tt samples whose runs never fell into a repeating pattern (2, 6 and 7), the two searches differ by up to 2.8 ps and 1.1 dB.
