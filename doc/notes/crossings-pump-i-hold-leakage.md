# The hold gate leaks onto Ci at ff and 125 C

At the crossing ff_hot_low (ff, 1.71 V, 125 C, passives low) the pump bench finds the detector's static phase
error at -80.0 ps and the reference spur at -32.25 dBc, against -35 dBc. The bench runs the pumps at PCODE 8 and
ICODE 8. With the codes that calibration picks for ratio 32 at this crossing (PCODE 6, ICODE 3, loop_margin run
of the crossings) the same bench gives -117.5 ps and -29.67 dBc, so the static phase error misses the
specification's 100 ps there as well. Both are schematic figures.

The block runs of loop_margin measure 139.4 nA flowing into Ci with both pumps off. An operating point of the
same deck shows where it comes from: the pfet_01v8_lvt half of the HOLD transmission gate (40 um, L = 0.35 um)
carries 140.1 nA, while its nfet half carries nothing. With HOLD low both switches of the preset divider are
off, so the divider's output VPRE floats up to 1.50 V, and the whole 0.65 V between VPRE and VI (0.85 V) lies
across the off low-threshold PMOS. The loop must cancel that current with net down charge from pump_i in every
cycle, and it needs more of it at the low ICODE that calibration picks at the fast corner.

The circuit has not been changed. The proposed mend is to keep VPRE from floating while HOLD is low, for
example a second gate in series with the node between the two held at VI by a small follower, so that no off
switch sees a voltage across it. A higher-threshold or longer PMOS in the gate would cut the leakage too, but
the gate was made low-threshold so that the preset reaches 1.2 V within 20 ns.

## After the repair

While HOLD is low the preset node is now tied to the pump's own follower output, which sits within a few mV of
VI (the note on the hold tie). pump_i's leakage onto Ci at ff, 125 C, 1.71 V is +1.42 nA (was -139.38 nA), and
the pump bench at ff_hot_low with ratio 32's codes there (PCODE 5, ICODE 3) gives -25.3 ps and -52.94 dBc (was
-117.5 ps and -29.67 dBc at PCODE 6, ICODE 3), the own rows static_phase_error_hot_low, reference_spur_hot_low
and pump_i_leakage_hot_low (crossings run on commit 5e45983, schematic).
