# Detector outputs did not reach the rails into the pump switches

In the locked pump bench at ff_cold, UPB fell only to 0.57 V and DN rose only to 1.40 V, and the VI drift rose with the FB offset up to 3.6 times faster than Ii/Ci near zero. The reset pulse of the detector is too short for its output stages to swing the switch gates of both pumps (about 80 fF on UPB at first). The switch and clamp widths were halved, which made the drift linear in the offset again (3.2 uV per ps against 2.8 expected). The detector outputs still need drive for about 40 fF on UPB and 20 fF on each of the others.
