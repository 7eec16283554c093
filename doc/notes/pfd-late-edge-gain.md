# Detector gain is 12 % high near zero phase error

With the a21oi reset, UP minus DN width is +114 ps at +100 ps offset and -110 ps at -100 ps at tt, and the excess stays near 16 ps out to +-4 ns. At zero offset both pulses are 234 ps wide and equal to within 0.1 ps, so the detector adds no static offset (the zero of UP minus DN lies within 2 ps of zero offset).

The pulse of the late flip-flop is shorter (207 ps) than at zero offset, because the a21oi switches faster when only one of its series inputs moves. The early flip-flop also leaves reset about 13 ps later than the late one, since its internal nodes have long settled. Both effects add to the early pulse only, so the width difference jumps by about 16 ps as the offset leaves zero.

This is not fixed yet. The corners run so far show the same 110 to 115 ps at +-100 ps. A detector with flip-flops of its own (for example TSPC with a symmetric reset) would remove the step if the loop model shows that it matters.
