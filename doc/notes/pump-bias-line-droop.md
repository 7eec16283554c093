# Pump bias lines drooped during each pulse

With 1.6 pF on VGP and VGN, the down current of the integral pump ran 25 % below its DC value during a 250 ps pulse. The source node swing couples through the gate capacitance of the current devices, and the clamp and switch overlap at the edges, so VGN dropped about 20 mV at every turn-on. The gate lines now carry 7 pF (VGP) and 11 pF (VGN) of MIM, which brought the up and down charges of a locked pulse pair to within 1.8 fC. The extra capacitance sets a settling time of about two reference cycles, which the pump bench allows for.
