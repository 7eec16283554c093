# Integral pump delivered less charge down than up at lock

With the current devices switched at their sources, the integral pump at tt gave 13.3 fC up and 10.2 fC down for the 282 ps pulse pair at zero offset, although its DC currents at the lock point agreed within 2 % (57.5 and 58.7 uA). Both sources lose charge while their L = 1 um channels form and collapse in every pulse, and the NMOS side lost twice as much as the PMOS side. The pump bench put the zero-charge offset at -48 ps, and a mismatch sample at -99.5 ps.

The sources now run all the time and are steered, by transmission gates at their drains, either to VI or to a dump node. A follower holds the dump at VI, so the drain nodes do not move when the gates switch. A replica-bias amplifier reads the dump against VI and sets VGN, so that the down current equals the up current with the drains at VI.
