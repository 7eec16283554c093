# A resistive plate hold loaded the ring

The first hold on the open band plates was a resistance to a fixed level, as the plan described it: a
pfet_01v8_lvt from each plate to LEVEL (an nfet_01v8_lvt diode from VDD, 1.09 V at ss_hot and 1.16 V at tt), gate on the
plate's own band bit, sized per bit for R C near 1.7 ns (0.42/0.9 um for bit 0 up to two 0.63/0.35 um units for
bit 3, about 87 down to 10 kOhm at tt). The time constant had to be that short because the PMOS charges a plate
in saturation at first, about 12 uA for a 0.42/0.35 um unit at tt and less at ss_hot, and netlist prototypes
with R C near 2.3 ns still left bit 3's plate 0.08 V short of its level 20 ns after a band 15 to band 0 step
at ss_hot.

At the ring frequency each R is about ten times the reactance of its capacitor, so the capacitance stays out,
but the plate still swings about 0.6 V either side of LEVEL across R, which costs the ring node a shunt of 1/R:
about 186 uS on each node in band 0 at tt, and more at ff_cold, where LEVEL is highest and the PMOS strongest.
The ring bench on that schematic (`signoff sim signoff/lyncet.toml ring ring_floor` at each corner) met every row
but moved the tuning table against the old schematic:

| Corner | Bands 0 to 8 at VI 0.45 V | Bands 0 to 8 at VI 1.25 V |
|---|---|---|
| tt | -5.1 to -6.8 % | 0 to -1.6 % |
| ss_hot | -1.0 to -2.9 % | +1.1 to -0.6 % |
| ff_cold | -12.1 to -16.5 % | -3.8 to -5.0 % |

The low VI levels suffer most because the ring then runs on little more than its fixed 100 uA, so the shunt
takes a larger share of each stage's current. The bands also widened: band 0's span over VI grew by 12 % at tt and 22 % at
ff_cold, and band_overlap rose from 27.9 to 34.6 % at tt and from 33.0 to 48.1 % at ff_cold. A weaker R would miss the
20 ns at ss_hot, and a poly resistor of the same R would add 1 to 3 fF of parasitic capacitance to each plate,
about 4 % off band 0 by estimate, where ring_lock_top has under 1 % of margin.

The hold is now a clamp on the plate's lowest point (note "Open band plates crept until they were clamped"), which conducts only
near the bottom of each cycle. It moves the tuning table by -0.8 to +0.7 % at every corner.
