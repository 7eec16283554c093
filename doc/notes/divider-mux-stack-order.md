# Divider: MUXOUT delay depended on the selected phase

The first 4:1 mux combined the four gated clocks in one NAND4. MUXOUT rises when the selected gated clock falls and turns off its NMOS in the stack. The internal stack nodes above that device are then tied to the output and must charge with it, so the delay grew with the device's depth in the stack. At ff_cold and 800 MHz MUXOUT rose 545, 557, 589 and 594 ps after DIVCK from X, Y, XB and YB, a 49 ps step between YB and X. The divider output then carries that error once per pointer rotation, which the loop sees as a spur at a fraction of the reference frequency.

The mux now joins the gated clocks in a tree of symmetric gates: two NAND2s for the pairs X, Y and XB, YB and a NOR2 of their outputs, each gate built of two half stacks with the inputs swapped. Every phase passes the same devices in the same positions. In a fine-step run (step limit tp/50) at tt and 800 MHz with ratio 17, MUXOUT rises 697.1, 698.0, 698.1 and 699.2 ps after DIVCK from X, Y, XB and YB.

The pairs were later changed to X, XB and Y, YB so that each NAND2 sits beside the select gates it joins in the drawing (see the note on the phase paths' wire balance).
