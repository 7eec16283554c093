# Bias current doubles over temperature with a beta multiplier alone

The first bias used a beta multiplier alone (K = 4, NMOS 2/2 um, xhigh_po source resistor). IRING went from 76 uA at -40 C to 149 uA at 125 C at tt, and to 211 uA at ff, 125 C, 1.89 V. That is well outside the 30 % that the consumers accept.

Two things add up. The NMOS pair runs near strong inversion, so the current follows 1/(mobility R^2) and rises with temperature. The xhigh_po resistor has a temperature coefficient of about -2.5e-3 per K, so R falls as the die heats and the current rises even more.

The source resistor is now res_high_po (+0.5e-3 per K). A threshold-referenced core (I = Vgs/R with a wide NMOS and a high_po resistor) was added, and its current falls with temperature. The output mirrors take one beta-multiplier unit and two threshold-core units from a sum diode. IRING now stays within 101 to 103 uA from -40 to 125 C at tt, and within 89 to 125 uA over every corner that was run.
