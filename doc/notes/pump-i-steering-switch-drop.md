# Single-device steering switches starved near mid-rail

The first steering switches were plain pfet_01v8 gates on the up side and nfet_01v8 gates on the down side. Their sources sit at VI, 0.45 to 1.25 V, so the PMOS saw about 1.1 V of gate drive against a threshold near 1 V with body effect. At 58 uA the two up gates in series dropped 0.37 V and the down gates 0.23 V, which left too little headroom for the up source at the top of the VI range.

Every steering switch is now a transmission gate with a pfet_01v8_lvt half (L = 0.35 um) and an nfet_01v8 half. The output and dump paths carry the same two gates in series, so each drain node sits at the same voltage in both states. The drop is now 0.10 to 0.13 V.
