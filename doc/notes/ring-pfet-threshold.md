# Ring stalls with pfet_01v8 at twice minimum length

The first current-fed ring used pfet_01v8 at L = 0.3 um in its inverters. With 1 mA fed into VR the ring supply rose above 2 V, and with VR forced to 1.2 V the ring settled at a static point near 0.5 V drawing under 1 uA.

The kit's pfet_01v8 threshold rises steeply with length: at Vsg = 1.0 V a 2 um wide device gives 63 uA at L = 0.15 um but about 3 uA at L = 0.3 um, and about 1 uA at L = 0.5 um. A ring supply near 1.2 V therefore leaves both devices of each inverter near or below threshold.

The ring inverters now use pfet_01v8_lvt at L = 0.35 um (its smallest length, 88 uA in the same test), and the PMOS mirrors use pfet_01v8_lvt at L = 0.5 um, which holds the IRING diode near Vsg = 0.75 V at 100 uA. Note that pfet_01v8_lvt has no model bin at L = 0.3 um.
