# Detector saw FB later than REF from their edges alone

With REF and FB driven as in the loop and their pin crossings lined up, FB reached the detector's flip-flop clock 17.9 ps after REF at tt, 24.7 ps at ss_hot and 13.2 ps at ff_cold. FB leaves the divider's output flip-flop with the FB wire and the controller's input on it, so its edge takes 105 to 150 ps against 35 to 45 ps for REF from its buf_4, and the input inverters respond about 0.25 ps later for every ps of edge. The loop then settled with FB early by that much.

REF now carries a 21 fF MIM load inside the detector, which slows its edge to that of FB. The remaining skew is -2 to +4 ps over the three corners.
