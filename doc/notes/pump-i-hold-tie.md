# The preset node is held at VI while HOLD is low

HOLD presets VI from pump_i's own divider through a 40 um transmission gate. With HOLD low both divider switches were off and the divider's output VPRE floated up to 1.50 V, so the whole difference to VI lay across the off lvt PMOS of the gate, which carried 140 nA into Ci at ff, 125 C, 1.71 V. The loop cancels that current with net down charge in every cycle, and at ratio 32's codes the static phase error reached -117.5 ps there.

VPRE is now tied to VDUMP while HOLD is low, through a small transmission gate (MTN, MTP). VDUMP is the output of the pump's own follower and sits within a few millivolts of VI, so the off hold gate sees almost no voltage. The tie and the divider never conduct together. The tie's gate is on only while HOLD is low and the divider's top switch is off (TIE = !HOLD & HOLDDB), and the divider's bottom switch turns on only once HOLD is high and the tie is off (HOLDD = HOLD & TIEB). Both are kit nor2b cells, so the chain settles in one way for each level of HOLD. At ss, -40 C, 1.71 V the tie opens 0.3 ns after HOLD rises and the divider's bottom switch closes 1.2 ns after that; when HOLD falls the divider's top switch is off 1.6 ns after HOLD and the tie closes 0.3 ns later (a transient of the pump_i bench's preset with the gate nodes written, schematic).

Whatever leaks into VPRE now flows through the tie into the dump, where the replica-bias amplifier answers it with a down current offset. With the old top switch (pfet_01v8, 40 um) that was 0.3 to 1.4 uA at ff, 125 C, several percent of pump_i's current at the codes used there. The top switch is now a 200 um pfet_01v8_hvt, which leaks 3 to 5 nA in the same operating point.

The preset itself was slow from the ends of the VI range. Its lvt PMOS is weak near the 0.8 V preset at 1.71 V and its plain NMOS half was nearly off, so from 1.2 V at ss, -40 C VI was still 94 mV from its level 20 ns after HOLD rose. The NMOS half is now nfet_01v8_lvt, both halves are 80 um, the divider's resistors are 0.35 of their former length and its switches wider, so the divider and the gate together charge Ci with about 4 ns. The divider draws about 5 mA while HOLD is high, for half a reference cycle at each band change. The preset level is 0.832 V at tt, 0.809 V at ss, -40 C, 1.71 V and 0.850 V at ff_cold.

| Figure (schematic) | Before | After |
|---|---|---|
| Leakage onto Ci with both pumps off, ff, 125 C, 1.71 V (loop_margin at ff_cold with temp 125 and vdd 1.71, characterise line) | -139.38 nA (into Ci) | +1.42 nA |
| Same, pump_i bench at ff_hot_low, ICODE 3, worst over VI 0.5 to 1.2 V | not run | +1.42 nA |
| VI from its level 20 ns after HOLD rises, from VI 1.2 V, pump_i bench at ss_cold, ICODE 12 | +94.3 mV | +5.7 mV |
| Same at tt, ICODE 8 | +28.9 mV | +0.4 mV |
| Same at ss_hot, ICODE 8 | +70.0 mV | +5.1 mV |
| VI step 50 ns after HOLD falls, worst, pump_i bench at tt, ss_hot, ff_cold | -0.9 to -1.4 mV | -1.0 to -3.3 mV |
| Static phase error and reference spur at ff, 125 C, 1.71 V with ratio 32's codes (pump bench at ff_cold with temp 125 and vdd 1.71) | -117.5 ps, -29.67 dBc (PCODE 6, ICODE 3) | -25.3 ps, -52.94 dBc (PCODE 5, ICODE 3) |

Leakage is given with the characterisation's sign, negative when it flows into Ci. The codes at the crossing are those that loop_margin picks for ratio 32 there.
