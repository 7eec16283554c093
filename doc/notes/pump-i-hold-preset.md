# HOLD stepped VMID with the charge of Ci

HOLD used to short VI to VMID. With lock points from 0.5 to 1.2 V, that moves up to 7 pC between Ci and the 19 pF on VMID, and VP, which is referred to VMID, follows the step into the ring.

HOLD now presets VI from a divider of its own inside pump_i (about 0.8 kOhm, on only while HOLD is high) through a transmission gate. The plain PMOS half of the first gate (pfet_01v8, L = 0.3 um) was nearly off at VI = 1.2 V and left VI at 1.02 V after 20 ns. The gate is now nfet_01v8 and pfet_01v8_lvt, 40 um each. Releasing HOLD also kicked VI up by 16 mV, because the divider's top switch stayed on while the slow hold inverter was still turning the gate off. The divider switches now follow two inverter delays behind the gate. From 1.2 V, VI now ends 3 mV from its preset after 20 ns, and VMID does not move.
