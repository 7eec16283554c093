# Open band plates crept until they were clamped

Each band capacitor of the ring is a cap_mim_m3_1 from a ring node to a bottom plate, with an NMOS switch from
that plate to VSS driven by its BAND bit. With the switch off, nothing held the plate. It sat at 0 V at the
operating point and the ring's swing took it about 0.6 V either side, so on every cycle it went below ground,
the off switch conducted and a little charge was pumped onto the plate. The plate rose, the switch conducted
less and the ring sped up, by up to 1 % over the first microsecond after a bit opened. Band 0, with every bit
open, moved most.

## Fix

Every open plate now has its lowest point clamped. The parts are drawn in `xschem/ring.sch` with the reason for
each size beside it.

| Part | Devices | Function |
|---|---|---|
| follower | one nfet_01v8 of minimum size on each of the 24 plates, drain at VDD, gate on HOLDk | conducts only while the plate is below HOLDk less a threshold, so it lifts the plate's bottom to that level and is off for the rest of each cycle |
| sink | one nfet_01v8, 0.42/1 um, on each plate, gate on VSINK | draws about 1 uA, so the plate bottom stays at the follower's threshold instead of creeping higher; saturated down to about 0.1 V |
| HOLD driver | an inverter for each bit, input BANDk, supplied from LEVEL | HOLDk is LEVEL while the bit is open and 0 while its switch is on, so the follower is then off and the sink sees no voltage |
| LEVEL | an nfet_01v8_lvt diode from VDD with a 7 uA load and 50 fF | 1.12 V at ss_hot, 1.15 V at tt and 1.19 V at ff_cold, a follower threshold above the plate bottom |
| VSINK | a 1 uA mirror of IRING into a diode equal to each sink | sets the sink current |

The hold needs no new port. The clamp draws current only near the bottom of each cycle, so an open capacitor
costs the ring neither a shunt loss nor a noise source at its frequency. A resistive hold fast enough for the
20 ns loaded the ring by several percent (note "A resistive plate hold loaded the ring"), and wider followers
or long sinks slowed the ring, band 0 below its ring_lock_top limit (note "Wide clamp followers and long sinks
slowed the ring").

With the bit open, the plates' lowest and highest points over the ring's widest swing (band 0 at VI 1.25 V and
VP 1.15 V, where VR reaches 1.32 V) are:

| Corner | LEVEL | Plate bottom | Plate top | VDD |
|---|---|---|---|---|
| tt | 1.15 V | 0.32 V | 1.67 V | 1.80 V |
| ss_hot | 1.12 V | 0.29 V | 1.62 V | 1.71 V |
| ff_cold | 1.19 V | 0.38 V | 1.71 V | 1.89 V |

The off switch therefore sees a negative gate-source voltage of at least 0.29 V, and the only junctions on a
plate are the n+ drains and sources of the switch, follower and sink, which stay reverse biased. With VI at
0.45 V and VP at 0.55 V the plate bottom stays at 0.30 to 0.39 V.

## Settling after a bit opens

In the ring bench's opened-bit case, bit 3 falls through its kit buffer at 20 ns, taking the ring from band 8
to band 0 at VI 1.2 V, and the run goes on to 420 ns. The plate bottom of bit 3 is above 0 V about 5 ns after
the opening at every corner. 20 ns after the opening it is at 0.24 V against its final 0.29 V at ss_hot,
0.30 against 0.32 V at tt and 0.37 against 0.38 V at ff_cold. The rest is the follower's subthreshold tail,
which no longer moves the ring. These plate voltages come from hand runs of the same deck on the same
schematic with the plates written out. To see them, you can run `benches/ring.sp` by hand and add
`v(xring.tp13)` to the wrdata line of the opened-bit run.

The bench prints open_bit_drift_pct, the largest deviation of the frequency over four periods, in any window
from 50 ns on, from the frequency of the run's last four periods. The own row ring_open_bit_drift holds it at
0.1 % at every corner. The earlier measurement of the creep, 0.37 % at tt between the 20 to 40 ns and the
380 to 400 ns windows of band 0, counted from the operating point of a band that had every bit open from the
start, so it is larger than this case's figure on the old schematic.

## Results

All figures are from the schematic. "Old bench" is the command bench that the deck replaced, on the old
schematic. "Before" is the deck `benches/ring.sp`, with the loop's wire loads from `spice/ring_wires.spice`,
on the old schematic. "After" is the deck on the schematic with the clamp. Each column comes from
`signoff sim signoff/lyncet.toml ring ring_floor --corner CORNER`.

| Row | Limit | Corner | Old bench | Before | After |
|---|---|---|---|---|---|
| range_low | ≤ 400 MHz | tt, ss_hot, ff_cold | 261.1, 214.2, 328.7 | 260.2, 213.6, 327.4 | 260.2, 213.6, 327.4 |
| range_high | ≥ 800 MHz | tt, ss_hot, ff_cold | 1075.5, 911.5, 1270.9 | 1065.2, 903.3, 1258.3 | 1066.8, 905.0, 1257.5 |
| band_overlap | ≥ 5 % | tt, ss_hot, ff_cold | 27.71, 21.93, 32.83 | 27.89, 22.08, 33.02 | 28.34, 22.42, 33.70 |
| ring_lock_top | ≥ 880 MHz | ss_hot | 893.1 | 885.0 | 886.8 |
| range_low_floor | ≤ 400 MHz | ff_cold | 328.7 | 327.4 | 327.4 |
| ring_open_bit_drift | ≤ 0.1 % | tt, ss_hot, ff_cold | | 0.229, 0.316, 0.169 | 0.0012, 0.0040, 0.0001 |

The wire loads of the loop (4 fF on OUTP and on OUTN, 5 fF on DIVCK) took 0.9 to 1.0 % off the top of the
range, and ring_lock_top at ss_hot now has 0.8 % of margin. The clamp moved every band and VI level of the
tuning table by -0.8 to +0.7 % against the old schematic read over the same window, and added about 0.07 mW
to the ring in band 0 (the sinks and the LEVEL load). The ring bench at tt took 158 CPU seconds, the opened-bit
case included.

The planted fault that draws bit 3 with two units still applies to the new schematic, and on a patched copy
the ring floor bench gave 443.4 MHz at ff_cold, so range_low_floor catches it.
