# Detector outputs too weak for the pump switches

In the pump bench the detector's UP and DN pulses at lock peaked at only 0.82 to 0.84 V at tt, and at ff_cold UPB fell only to 0.57 V. The output drivers (2 um PFET, 1 um NFET) had been sized for a few femtofarads, but UP, UPB, DN and DNB each carry the switch gates of both pumps, 5 to 24 um of gate at minimum length, so a 230 ps reset pulse ended before the output reached the rail. The pumps' charge then grew with offset about twice as fast as Ii/Ci predicts near lock.

The output drivers are now three times wider (6 um PFET, 3 um NFET) and the inverter and pass gate ahead of them twice as wide, so that each output swings rail to rail within the reset pulse.
