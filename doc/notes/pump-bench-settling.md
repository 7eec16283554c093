# Pump bench drift fit was spoiled by settling

The first bench runs found the zero-charge offset at -31 ps with a secant that would not converge. VI was not a straight line over the first cycles, because the pump bias lines and VMID settle with a time constant of about two reference cycles after the operating point. The bench now runs eight settling cycles and then changes the FB offset cycle by cycle, so one run gives the whole opening sweep, and each later run checks a single offset after the same settling. Found this way, the offset was -4 ps at that version of the circuit.
