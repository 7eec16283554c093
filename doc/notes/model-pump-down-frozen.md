# Forced down current of pump_i read zero

The pump characterisation found pump_i's forced down current at about 1e-13 A at every code, and the loop bench stopped on a wrong sign. It measures each code at DC with FUP or FDN high. Since the replica-bias amplifier was added, a force freezes that amplifier and leaves VGN on CGN, so the DC solution let VGN float to ground and turned the down sources off.

The deck now solves each code once unforced, copies VGN to a source that reaches the node through 1 GOhm, and then solves the forced point. The amplifier dominates that resistor while it runs, and VGN keeps its settled value once it is frozen, as it does in the circuit. At ff_cold the forced down currents then come within 3 to 6 % of the up currents from code 0 to 15.
