# The replica-bias amplifier ran out of headroom at high VI

The replica-bias amplifier compares VDUMP with VI and sets the down sinks' gate so that the dump carries no net current, which makes the down current equal the up current. Its NMOS input pair drove its output straight onto the sinks' gate, about 0.7 V. With VI at 1.2 V the pair's sources sit near 0.75 V, so the pair had no drain-source voltage left, the amplifier's gain collapsed and VDUMP settled 29 mV below VI at ss_hot and 71 mV below it at ff, 125 C, 1.71 V. The follower then carried the difference, and at ss_hot and VI 1.2 V a down pulse carried 35 to 37 % more charge than an up pulse of the same width, and a forced down window 21 % more than an up window.

The amplifier's output now drives the held node VGN, which sits about 0.55 V higher, and an lvt source follower (MRS, with 3 uA from MRSB) brings it down to VGD, the sinks' gate. The pair keeps 0.4 V at VI 1.25 V. The mirror load is four times as wide so that its diode sits nearer the output level, which keeps the amplifier's own offset within 4 mV. The hold capacitor stays on VGN (5 units), and VGD has 3 units of its own against the sinks' source switch.

The follower that holds VDUMP at VI carries whatever current the amplifier's offset leaves, so its tail is now 8 units of 0.5 um (about 6 uA) instead of two chain units (about 21 uA). The up source MUP is twice as wide (6 devices against MGP's 2), so that it stays in saturation at VI 1.25 V and 1.71 V.

| VDUMP from VI at VI 1.2 V (op of pump_i at the idle point, schematic) | Before | After |
|---|---|---|
| ss_hot, ICODE 14 | -28.9 mV | +0.3 mV |
| ff, 125 C, 1.71 V, passives low, ICODE 3 | -71.1 mV | -1.3 mV |

With the amplifier working over the whole range, the pulse charges at ss_hot (pump_i bench, ICODE 8, VI 1.2 V) moved from +35.1 to +37.1 % (down larger) and a pair offset of -121 ps before to -8.5 to -6.5 % and +33 ps after, and the forced windows there from +21.3 % to -0.3 %. The rest of the pulse mismatch is the steering gates' (see the note on the down pulses at ss, -40 C).
