# Proportional pump fired net charge once the offset was gone

With the integral pump balanced, the pump bench at tt found zero net charge at -2.3 ps, but the reference spur rose from -43.6 to -31.1 dBc, because the VP ripple at 25 MHz grew from 0.25 to 1.02 mV. The source-switched proportional pump delivers more charge up than down in a pulse pair, as the integral pump did. At the old -48 ps offset the longer down pulse had happened to cancel it.

The proportional pump's sources are now steered too, into VMID while off. VP rests at VMID between pulses, so the drain nodes stay put when the gates switch and no follower is needed. The spur is back at -43.2 dBc at tt. At ss_hot the first steered version still gave -33.8 dBc: with plain NMOS halves in its transmission gates the down gates opened late and the pump gave about 5 fC more down than up in a pulse pair. The NMOS halves are now nfet_01v8_lvt at twice the PMOS width, which removed that part. The pump's supply current rises from 0.20 to 0.59 mW, because both 220 uA sources now run all the time.
