# Fast bands creep up while their open band capacitors charge

Each band capacitor is switched to ground by an NMOS whose drain is the capacitor's bottom plate. With the switch off, that plate floats at 0 V at the operating point and follows the ring's swing through the capacitor, down to about -0.65 V. Below ground the off switch conducts, so every cycle pumps a little charge onto the plate. The plate rises, the junction capacitance it adds shrinks, and the ring speeds up. Only bands with open bits are affected, band 0 (every bit open) most.

In a 400 ns run of band 0 at VI = 1.25 V and tt (schematic), the plate's lowest level rose from -0.47 V at 20 ns to -0.37 V at 400 ns, and the frequency rose by 0.37 % from the 20 to 40 ns window to the 380 to 400 ns one, still rising slowly at the end. The start state matters too: a run of band 0 at ss_hot that began with OUTP held at VDD during the operating point settled 0.8 % faster than one started from the balanced point, because the plates take their charge from the node levels at the operating point, and the plates on the node that started low sat about 0.4 V higher for the whole run. Bands 8 to 15 hold the largest bit closed and settle within 0.01 % by 15 ns.

Ring frequencies of the fast bands therefore depend on how long the band has been selected, by up to about 1 %. The ring bench reads every band over seven cycles after 10 ns, and band 0 reads up to 0.17 % below the 15 to 60 ns window that the bench used before. That is on the safe side for range_high and ring_lock_top, and the band overlap, a ratio of two runs that creep alike, moves by under 0.1 % of its value.

A fixed level on each open plate would remove the creep, for example a weak PMOS to VDD that is on while the switch is off. It has not been drawn.
