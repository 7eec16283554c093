# Forced windows of pump_i

KUP or KDN steer one of pump_i's sources to VI for a number of half reference cycles while the replica-bias amplifier is frozen, so that the kick and the integral-gain windows of calibration move VI by a known charge. Two things went wrong in a window.

The other source kept dumping into VDUMP, which the follower can source or sink only up to its tail current. VDUMP ran to a rail within the window, the frozen amplifier's output swung with it, and after the window the amplifier pulled VGN away while VDUMP recovered, for some hundred nanoseconds. The source that is not forced is now switched off at its own source switch for the length of the window (MSU opens with KDN, MSD with KUPB), so neither source dumps and VDUMP stays at VI. The freeze switches gained PMOS halves, because the amplifier's output now sits near 1.3 V (see the note on the replica amplifier's headroom); they are hvt and 0.5 um long, so the held node droops by under 1 mV in a microsecond at 125 C.

The pump deck of the characterisation (the one that the loop and pump_codes benches read) holds VGN through 1 GOhm at the level of the unforced operating point while it forces a pump at DC. Any picoamps that leak into the held node move it by millivolts there, and pump_i's down current with it, so at 125 C the deck read the down current 11 to 13 % low. Those readings were the deck's, not the circuit's: the held node of the circuit sits on 9 pF. With the hvt freeze switches the same deck reads down and up within 0.6 % at 125 C.

The pump_i bench forces KDN and then KUP for four half reference cycles (80 ns) at each VI level and compares the charge of the two windows. KDN comes first, because a window leaves the amplifier settling for some hundred nanoseconds, which moves only the down current.

| Figure (schematic) | Before | After |
|---|---|---|
| Pump deck, forced down against up at ICODE 14, ss_hot (pump_codes bench, deck log) | -11.9 % (49.1 against 55.8 uA) | -0.6 % |
| Same at ICODE 8, ff_hot_low | -12.2 % | +0.6 % |
| KDN window against KUP window, worst over VI 0.5 to 1.2 V, pump_i bench at tt, ICODE 8 | +4.10 % | +1.90 % |
| Same at ss_hot, ICODE 8 | +21.3 % | +1.75 % |
| Same at ff_cold, ICODE 8 | +4.79 % | +2.31 % |
| Same at ss_cold, ICODE 12 | -4.16 % | -1.85 % |
| Same at ff_hot_low, ICODE 3 | not run | +3.58 % |

The bench figures before come from the same deck on the former netlist. A down window that follows an up window by 160 ns still reads a few percent high, because of the amplifier's settling after the first window. Calibration counts for thousands of nanoseconds between its kicks, so it does not see that, but the closed loop runs straight after a band-change kick with a few percent of down current too much for some hundred nanoseconds.
