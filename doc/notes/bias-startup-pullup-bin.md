# Start-up pull-up has no valid ss model at L = 20 um

The weak pull-up on the start-up node was first a pfet_01v8 of 0.42/20 um. At the ss corner ngspice stopped with a fatal BSIM4 parameter check (Pclm negative in pshort_model.41), so no ss run could start.

That bin of the kit's ss model is broken at very long channels. The pull-up is now 0.42/8 um, which loads at every corner and still sinks only about 1 uA, because the node is held low by the NMOS stack once both cores run.
