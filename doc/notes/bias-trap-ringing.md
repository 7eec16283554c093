# Start-up time read from a ringing branch current

The bias testbench first timed start-up on the current through the 0 V sense source in series with the IRING consumer. From the all-zero initial state the reading sat at 78 uA for 10 us and then jumped to 102 uA at a breakpoint, while every node voltage had settled within 100 ns.

After the large current step at t = 0 the trapezoidal rule leaves an undamped error in the capacitor currents, and the sense source carries it until a breakpoint restarts the integration. The node voltages are not affected.

Start-up is now timed on the mirror gate (VBS), which must come within 12 mV of its final value (about 10 % of the current). Currents are read only in windows long after a breakpoint, and the run has a 20 ns maximum step.
