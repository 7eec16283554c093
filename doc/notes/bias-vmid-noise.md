# VMID carried the replica stack noise

A .noise run of the bias block alone at tt, with diode loads on its current outputs, gave 247, 102 and 52 nV/rtHz on VMID at 10 kHz, 100 kHz and 1 MHz. At 100 kHz the replica stack sink (MB4, 78 nV/rtHz) and the beta-multiplier mirror (MN1, 55 nV/rtHz) dominated. Their current noise flows into the divider tap (about 45 kOhm), and the class-AB followers pass the tap to VMID, which refers VP and reaches the ring through Kvp.

The follower gates are now fed through 500 kOhm of res_high_po with 7 pF on each gate, a corner near 45 kHz. The same run gives 246, 43 and 4.5 nV/rtHz. The filter adds a time constant of about 4 us to start-up.
