# Ring lost its margin above 800 MHz with wire loads on every node

Only OUTP and OUTN had a wire estimate. With 6 fF on each of the six ring nodes (70 um of met1 from the floorplan at about 0.085 fF/um), band 0 at ss_hot, VI = 1.2 V and VP = 0.85 V fell by 3.8 % in a single-point run, and the ring bench then gave 877 MHz there, under the 880 MHz that leaves 10 % above 800 MHz.

The mirror that feeds the ring from the transconductors (M4) now has 24 units instead of 21. The ring bench gives 895 MHz at that point, and the lowest band at ff_cold, VI = 0.45 V, rises from 358 to 378 MHz, still under 400 MHz. Kvi and Kvp rise by about 14 %.
