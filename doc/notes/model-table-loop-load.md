# Ring tuning table and the loop's own ring

The model, the calibration and the lock bench's presets all read the ring's tuning table, so the table must describe the ring exactly as it runs inside the whole transistor loop. The table's deck therefore loads the ring as the analog top does:

| Load | In the table's deck |
|---|---|
| Wire estimates on VI, VP, VMID, OUTP, OUTN and DIVCK | the subcircuit `ring_wires` of `spice/ring_wires.spice`, which `lyncet_pll` instantiates too |
| Clock buffer | clkbuf with its 200 fF root |
| Divider | a 1 um inverter on DIVCK (the whole divider on DIVCK moved the ring by nothing measurable at tt) |
| Bias outputs | pump_p idle at code 8 on IPU and VMID, and pump_i's reference diode on IIU |
| Time step | 50 points a nominal period, about the 25 ps of the whole loop's runs at 800 MHz |

The pump and noise decks take the same ring loads through `ring_load_lines`, and the noise decks the same bias loads. VP is stepped by ±0.1 V at VI = 0.75 and 1.15 V, which spans every lock point.

## What was wrong

Before the detector starts, the whole transistor loop at tt, ratio 32, ran its FB period at 40.366 ns from the presets of the committed table, 0.91 % slow, so every lock run began with about 360 ps of drift a reference cycle that the model never saw. The ring differed from the table's ring in five ways, most of them found one at a time by holding the table's deck at the loop's lock point and comparing its frequency with the loop's over the same 20 ns windows:

1. The wire loads. The table's deck had none of the analog top's. With pump_p's load (the next item) they moved the free-running offset at tt from +0.914 % to -0.069 %, and pump_p alone moves the table's frequencies by -0.07 to -0.18 %, so the wires, mostly the 4 fF on each ring output, slow the ring by about 0.85 %.
2. VMID's level. pump_p's idle sources dump their difference current into VMID, which sits 0.8 mV lower than with diodes on the bias and moves by about 2 mV over the 16 codes of pump_p (the ring's VP is referred to VMID, so 1 mV is 0.17 % at tt). The table takes code 8, the middle of the codes that calibration picks (4 at ff_cold to 10 at ss_hot).
3. The dwells' settling. The ring follows a step of VI or VP through its transconductors' mirror, and the dwells were measured 2.4 ns after a step, about 0.1 % short of the settled frequency (see the note on the tuning table's lag). They now hold 3.6 ns, and 4.4 ns after a VP step.
4. The time step. Trapezoidal steps slow the simulated ring with the square of the step: the same deck at ss_hot, band 0, VI = 1.07 V ran 0.056 % faster at 25 ps than at 31.25 ps, and 0.148 % faster at 12 ps. The table stepped a fortieth of the band's period (31 to 35 ps near 800 MHz) and now steps a fiftieth.
5. The slope with VP. Over ±0.2 V the ring's response bends, and the table's Kvp at VMID read 4.4, 6.5 and 3.8 % below the slope measured over ±20 mV at the lock point (tt, ss_hot, ff_cold, ratio 32). Over ±0.1 V it reads 0.5, 1.3 and 0.4 % below.

These differences moved the ring by nothing measurable (under 0.001 %): VP from pump_p's Rp and Cp instead of 1 kOhm from a source, 20 pF on VI, the band bits from tie cells instead of buffers, and pump_i itself beside its reference diode.

## Free-running offset

FB's period before the detector starts, from the whole transistor loop's deck stopped at the pause, against the reference period; positive when FB is slow. Presets come from the whole calibration on each table. All runs are on the schematics, the first four rows with the ring of 61a552a and the last with the ring's open-plate hold.

| Table | tt, 32 | tt, 31 | ss_hot, 32 | ff_cold, 32 |
|---|---|---|---|---|
| as committed | +0.914 % | | | |
| loads added (1, 2) | -0.069 % | -0.154 % | -0.230 % | -0.039 % |
| and settles and VP points (3, 5) | -0.076 % | -0.059 % | -0.151 % | +0.019 % |
| and the time step (4) | +0.002 % | +0.020 % | -0.070 % | +0.078 % |
| the same, ring with its plate hold | +0.021 % | +0.054 % | -0.078 % | +0.083 % |

The table's deck held at each lock point, with the loop's own pump_p code, now runs within 0.01 % of the loop over every window from 10 to 90 ns. What remains of the offset is VMID's level at the loop's code against code 8 (+0.07 % at ff_cold, code 4; -0.02 % at ss_hot, code 9), an estimated +0.03 % from the linear interpolation of the curved column between VI points at ff_cold (VI = 0.84 V), and an estimated -0.025 % from the step of the slow corner's band at 800 MHz (28 ps at ss_hot).

Without the plate hold the ring also speeds up after it starts, because its open band plates charge: the loop's ring at ss_hot, band 0, rose by 0.13 % from the 10 to 30 ns window to the 70 to 90 ns window and by 0.31 % over 1.6 us (0.19 % at tt in band 1), and the offset then depends on when it is measured. With the hold the windows agree within 0.01 %.

## The ss_hot case

With only the wire loads added to the table, a whole transistor run at ss_hot, ratio 32, ran ahead of the model by about 100 ps a cycle over its first cycles, with an overshoot of -322 ps against the model's -191 ps (design review, "Review of the third landing", T1). The model's parameters at that lock point (band 0, VI = 1.07 V) were checked against the ring as loaded in the loop:

| Parameter | Table as committed | This table | Direct on the loaded ring |
|---|---|---|---|
| Kvp | 956.5 MHz/V | 1009.4 MHz/V | 1022.8 MHz/V (±20 mV) |
| Kvi | 410.0 MHz/V | 409.3 MHz/V | 411.4 MHz/V (±20 mV) |
| Ii, ICODE 14 | 52.44 uA at VI 0.85 V | 52.44 uA | 50.93 uA at VI 1.07 V |
| Ip, PCODE 9; Rp; Cp | 168.2 uA; 1835 Ohm; 4.078 pF | 168.2 uA; 1835 Ohm; 4.090 pF | the same at VI 1.07 V |

Kvp was 6.5 % low and is now 1.3 % low. The integral current at the lock point is 2.9 % below the one at the 0.85 V preset that the model uses (0.9 % at tt, and 0.1 % at ff_cold, whose lock point is near the preset), which was left as it is. None of these explains 100 ps a cycle. The open plates' creep does: the model, run from this table's presets with the ring sped up along the creep measured at ss_hot (0.05 % above the table at the step, 0.35 % after 1.5 us), runs ahead of the plain model by 35, 73, 105 and 126 ps over the first four cycles and overshoots to -354 ps against -208 ps, 14.8 % of the step. At tt the same creep accounts for 5.7 % of the step. The plate hold removes the creep.

A whole transistor run at ss_hot, ratio 32 (`signoff sim signoff/lyncet.toml lock --corner ss_hot`, 38 reference cycles, 1531 CPU s), with this table and the ring's open-plate hold in its netlist, locked with a free-running offset of -0.078 % and a static phase error of -22.3 ps. It overshot to -195.8 ps, against -237.5 ps for the model started from the circuit's measured offset and -190.0 ps for the model started at the table's lock point, and agreed with them to 6.8 % and 7.9 % of the step, against 24.5 % in the run with the wire loads alone.

## Cost

The characterisation at tt (pump run and ring table, three ngspice processes) took 64 to 71 CPU seconds and 24 to 27 s of wall time with the committed table's decks, and takes 95 to 105 CPU seconds and 36 to 39 s now, both on the schematics of 61a552a on the same host. With the ring's plate hold in the netlists it went from 88 to 119 CPU seconds and from 32 to 44 s. pump_p in the ring decks adds about 45 % to each ring run, the finer step 25 % and the longer holds 14 %, and KLU takes 13 % off with the same frequencies.

## Left open

VMID's level still depends on pump_p's code, by up to 0.07 % of ring frequency at the codes that calibration picks and up to 0.3 % at code 15, and a lower impedance at VMID would shrink it. Kvi is the slope of the column's segment, which at ff_cold, VI = 0.84 V, reads 4.4 % below the slope at the point, since the column curves near the bottom of the VI range. The controller's proportional-gain window pulls VP to VMID - I0p·Rp (about -0.17 V), where the ring's response has bent: over 0 to -0.17 V the slope at ss_hot is about 6 % below the slope at VMID, so the controller on the chip would pick a proportional gain about 6 % higher than the model's calibration does, which linearises the table at VMID.
