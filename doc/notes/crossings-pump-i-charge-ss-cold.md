# pump_i's down pulses carry less charge at ss_cold

At the crossing ss_cold (ss, 1.71 V, -40 C, passives high) the pump bench gives a static phase error of -37.7 ps
and a reference spur of -32.00 dBc, against -35 dBc. With the codes that calibration picks for ratio 32 there
(PCODE 8, ICODE 11) it gives -34.3 ps and -32.24 dBc. The ring needs band 0 at VI 1.03 V for 800 MHz at this
crossing, where Kvp is 1496 MHz/V. Leakage onto Ci is nil at -40 C. All are schematic figures.

The forced currents of pump_i at VI 1.03 V (replica-bias amplifier frozen) put down 3.4 % below up, which
accounts for about 8 ps. The rest comes from the switching. In the bench's last run at the zero-charge offset
the DN pulse is 385 ps wide and the UP pulse 327 ps, 58 ps apart, while at tt the same measurement gives DN
266 ps and UP 280 ps. So at ss_cold a down pulse delivers about 15 % less charge than an up pulse of the same
width, against 5 % more at tt. The UP pulse at zero net charge also grows from 280 ps at tt to 327 ps, and the
offset scales with it. The spur carries the whole offset through pump_p into the high Kvp of band 0.

The circuit has not been changed. The proposed mend is to match pump_i's charge per pulse at the high end of
VI at ss and -40 C (the drive of the down-side steering switches and their turn-on against the up side), and to
hold the detector's reset pulse nearer its 200 to 250 ps at this crossing.

## After the repair

pump_i's steering and forcing gates now have lvt NMOS halves (the note on pump_i's down pulses at ss, -40 C).
The pump bench at ss_cold with ratio 32's codes there (PCODE 8, ICODE 13, the own rows static_phase_error_cold
and reference_spur_cold) gives +24.4 ps and -44.17 dBc, and at PCODE 8 and ICODE 8 +11.9 ps and -39.39 dBc
(crossings run on commit 5e45983, schematic). The charge per pulse still differs: the pump_i bench's worst over
VI 0.5 to 1.2 V is -22.0 % at ss_cold and -28.5 % at ff_high_passives, against the 5 % of the own row
pump_i_pulse_match, which stays on signoff/pending.
