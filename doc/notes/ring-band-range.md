# Band bank too wide, then too narrow at ff_cold

With 3 x 3 um MIM units (bit k has 2^k units on each of the six ring nodes) the ring covered 234 to 1245 MHz at tt. Band 15 carried 3.3 times the capacitance of band 0, so the range overshot the 310 to 1060 MHz target at both ends.

The span over all bands is the capacitance ratio times one band's VI span. The ratio was first cut to about 2.2 with 2.3 x 2.3 um units and less current into VR, which gave 320 to 1064 MHz at tt. That left ff_cold at 416 MHz in band 15 at VI = 0.45 V, above its 400 MHz limit, because the low end moves up by 30 % from tt to ff_cold.

The units are now 2.5 x 2.5 um (about 14 fF). The ring bench gives 285 to 1048 MHz at tt, 358 MHz at the bottom at ff_cold and 888 MHz at the top at ss_hot.
