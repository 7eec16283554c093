# Dump follower sat away from VI by the pump mismatch current

While both sources feed the dump, the dump follower carries the difference of the up and down currents, which runs from +2 uA at VI = 0.45 V to -5 uA at 1.25 V. With about 0.2 mS of transconductance the follower sat 52 mV above VI at the bottom and 27 mV below it at the top. Every drain node then jumps by that much when its gate switches, and about 70 fF of drain capacitance turns 27 mV into 1.9 fC a cycle, some 30 ps of offset.

The replica-bias amplifier now removes the difference current at its source. With its pair and mirror at L = 1 um its own offset was 11 mV, because its diode and output sit 0.4 V apart. At L = 4 um the dump stays within 3 mV of VI from 0.45 to 1.15 V at tt.
