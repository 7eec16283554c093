# A ring deck run outside signoff gave frequencies a few percent off

Decks run by hand from a bench's run folder gave ring frequencies 2 to 4 % away from the same deck run by `signoff sim` (for example 829 against 807 MHz in band 0 at tt, VI = 0.74 V). signoff writes a .spiceinit with `set ngbehavior=hsa` and points ngspice at it through SPICE_USERINIT_DIR, and the compatibility mode changes how the kit's instance parameters are scaled. A deck run by hand must set SPICE_USERINIT_DIR to the run's spice folder, or its figures can't be compared with the benches.
