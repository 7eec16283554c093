# Ring lost its margin above 800 MHz with wire loads on every node

Only OUTP and OUTN had a wire estimate. With 6 fF on each of the six ring nodes (70 um of met1 from the floorplan at about 0.085 fF/um), band 0 at ss_hot, VI = 1.2 V and VP = 0.85 V fell from 894 to 860 MHz, 7.5 % above 800 MHz.

The mirror that feeds the ring from the transconductors (M4) now has 23 units instead of 21, which brings the same point to 900 MHz, 12.5 % above 800 MHz. Kvi and Kvp rise by about 9 %.
