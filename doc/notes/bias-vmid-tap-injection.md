# VMID drifts with temperature through the divider tap

The VMID follower biases its NMOS and PMOS replica diodes with a stack fed by a PMOS copy of the beta core and drained by an NMOS copy, and the stack midpoint sits on the divider tap. The divider alone gives 0.829 V, flat over temperature, but VMID read 0.874 V at -40 C and 0.829 V at 125 C at tt, and 0.873 V at ss, -40 C, 1.71 V.

At low temperature the PMOS replica needs a larger Vsg, so the sink drain (GP) falls to about 0.15 V and the sink leaves saturation. The feed then supplies about 0.8 uA more than the sink takes, and this flows into the 58 kOhm tap. Halving the stack current did not help, because the sink runs at the same current density and stays in triode.

This is not fixed yet. The divider was trimmed so that VMID stays within 0.85 V +-25 mV at tt over -40 to 125 C, and within 0.81 to 0.88 V over the corners that were run. A sink with its own wide diode (lower saturation voltage), or a small amplifier that servoes the stack midpoint, would remove the error.
