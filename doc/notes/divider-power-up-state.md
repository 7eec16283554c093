# Divider samples: the operating point picks a power-up state

The ss_hot mismatch sample 3 of the divider bench gave a window margin of 481.7 ps and a quadrature error of 43.7 ps in the clean-clone CI of 21 Dec, and 487.9 ps and 13.0 ps when its own deck (same seed, same netlists) was rerun by hand. The two runs started from different operating points: in the CI run all four divide-by-two outputs (x, y, xb, yb) sat low at time zero, in the rerun y, xb and yb sat high. The front end's latches and divide-by-two stages have several DC solutions, and which one Newton's method reaches is not fixed by the deck, so a run in another environment can land on another one. The reset only clears the counter and the retimer, so the divide-by-two stages keep that state, and the phase that each select picks differs.

Nothing is wrong with either state: a chip powers up in any of them, and the counting bench finds no miscount in either. The mismatch figures (margin, quadrature error) therefore belong to one power-up state each, and can move by several picoseconds, and the quadrature error by tens, between runs of the same sample. No change was made to the bench.
