# pump_i's down pulses at ss, -40 C and 1.71 V

At ss, -40 C, 1.71 V with high passives the ring locks 800 MHz at VI 1.03 V, and there a down pulse of pump_i carried 14 to 20 % less charge than an up pulse of the same width. The detector's offset followed it, and the reference spur missed -35 dBc. The steering gates were transmission gates of an lvt PMOS and a plain NMOS. With 1.71 V on its gate and its source near 0.9 V, the plain NMOS is nearly off between VI 0.7 and 1.2 V, so at ss, -40 C both paths hung on the PMOS halves, whose drive differs with the direction of the current (the up PMOS has its source at the source's drain, above VI, the down PMOS at VI). After the break-before-make gap of each edge, the down drain node settled back slowest, and the charge it had not recovered went to the dump.

Every NMOS half of the steering and forcing gates is now nfet_01v8_lvt. The pulse gates are 3 um lvt NMOS and 3 um lvt PMOS on both sides, half the former PMOS, because a pulse gate's channel charge lands on VI at each pulse with the same sign for up and down pulses, so it adds to the mismatch rather than cancelling. The always-on gates in the output paths and their twins in the dump paths are 18 and 36 um, three times as wide, since they do not switch. The force gates are 3 and 6 um.

The pump_i bench measures the charge of single up and down pulses at five VI levels, driven by two copies of the detector so that the gates see the detector's own output stages and edges, and the net charge of an up and a down pulse fired together (the pair offset, in ps of the up current, positive when the up side gives more). Up and down charge are compared at the same pulse width. An earlier version of the bench drove the lines from kit buffers with cross-coupled inverters. It showed tt, ss_hot, ff_cold and ff, 125 C, 1.71 V within 4.5 % for sizings that the detector's own edges put 10 to 20 % apart, because the detector's complementary outputs cross 13 to 20 ps apart where the buffers crossed within 6 ps; the detector copies replaced it.

| pump_i bench, schematic | Before | After |
|---|---|---|
| ss_cold (ss, 1.71 V, -40 C, passives high), ICODE 12, VI 1.03 V: down against up at 315, 336, 410 ps | -20.0, -15.7, -14.4 % | +5.1, +6.7, +1.0 % |
| same, pair offset | +53.1 ps | -13.2 ps |
| ss_cold, worst over VI 0.5 to 1.2 V and the three widths | -22.7 % (VI 1.2 V) | -22.3 % (VI 1.2 V) |
| tt, ICODE 8, worst | -9.2 % (VI 1.03 V) | -15.1 % (VI 0.7 V) |
| tt, worst pair offset | +40.2 ps | +32.0 ps |
| ss_hot, ICODE 8, worst | +37.1 % (VI 1.2 V) | -9.0 % |
| ff_cold, ICODE 8, worst | -24.0 % (VI 1.2 V, 179 ps) | -22.2 % (VI 0.85 V, 187 ps) |
| ff_hot_low, ICODE 3, worst | not run | -20.2 % (VI 0.7 V, 240 ps) |

The pump bench, which closes the detector and both pumps at the lock point, gives at ss_cold with ratio 32's codes the static phase error and spur in the table below, together with the three corners.

| Pump bench, schematic | Before | After |
|---|---|---|
| ss_hot with temp -40 C, PCODE 8, ICODE 12: static phase error, reference spur | -24.1 ps, -33.53 dBc | +22.0 ps, -43.23 dBc |
| same, 8 mismatch samples, worst spur | -30.85 dBc | -38.09 dBc |
| tt: static phase error, spur | +10.2 ps, -39.09 dBc | -21.2 ps, -61.42 dBc |
| ff_cold: static phase error, spur | -14.1 ps, -40.25 dBc | -41.5 ps, -50.64 dBc |
| ss_hot: static phase error, spur | not run (-46.3 dBc in CI) | +5.7 ps, -57.03 dBc |
| tt, 8 mismatch samples: worst spur, static phase error from and to | -35.07 dBc in CI | -39.80 dBc, -40.1 to +2.0 ps |
| ss_hot with temp -40 C, PCODE 8 and ICODE 13 (ratio 32's codes after the repair) | not run | +24.4 ps, -44.17 dBc |

The match of 5 % over VI 0.5 to 1.2 V at every corner is not met. With the detector's own edges the up pulse carries 5 to 22 % more than the down pulse at most corners away from ss, -40 C, at the shortest widths, and the pair offsets reach +32 ps at tt and +55 ps at ff_cold. The pump bench's static phase error moved accordingly, by -31 ps at tt and -27 ps at ff_cold, while the spur fell, because the proportional pump's own net charge at the new zero-charge offset is smaller. The attempts that did not close the gap, all on the schematic and the buffer-driven version of the bench unless marked:

- Asymmetric halves (down PMOS and up NMOS 1.5 to 2 times the others): ss_cold VI 1.2 V from -17 to -8 %, VI 1.03 V from -7 to -11 %; with the detector's edges, -40 ps of static phase error at tt on the pump bench.
- Standard-threshold PMOS in parallel with the lvt PMOS of the pulse gates, 6 and 12 um: ss_cold VI 1.2 V -13 to -10 %, VI 1.03 V worse.
- Single gates steered by local kit gates (nand2 and nor2 of UP and KUP), so no always-on gate is needed: the two halves switched 25 to 100 ps apart and moved 3 to 9 fC onto VI at each pulse.
- Dump gates driven through kit buffers so that they open after the output gates close: the overlap sent half of each short pulse to the dump.
- Narrower and wider pulse PMOS (3, 6, 12 um) at ss_cold VI 1.03 V: -6.3, -12.8, -17.1 % at 265 ps.

The best figure kept is the one in the first table. What remains is set by the order in which the four halves of the output and dump gates open and close on the detector's complementary edges, which a later revision of the gates (or of the detector's output stage) has to address.

## The charge of one pulse, read apart

The pump_i bench at tt on commit 1c2c974 (`signoff sim signoff/lyncet.toml pump_i --corner tt`, schematic), read
at VI 0.7 V, where the worst tt figure lies: up pulses of 261, 314 and 381 ps carry 12.72, 14.68 and 17.98 fC,
and down pulses of the same widths 11.08, 13.07 and 16.93 fC. A line through each side gives 43.8 uA and
+1.28 fC for the up side and 48.8 uA and -1.73 fC for the down side, against 41.4 and 42.3 uA in the KUP and
KDN windows. So about 3 fC a pulse pair is edge charge of opposite sign on the two sides, and the down side's
current during a short pulse runs about 11 % above the up side's and 15 % above its own forced value; the pair
fired together nets +1.41 fC (+32 ps). The current into VI peaks at +102 uA and -35 uA within an up pulse. A
next revision has to take both out: the edge charge (the order of the gates' halves) and the down source's
excess during a pulse, which points at its drain node's recovery after the dump gate closes.
