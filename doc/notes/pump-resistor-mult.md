# mult on a poly resistor was ignored

Rp measured 3.18 kOhm instead of 1.59 kOhm. The kit's res_high_po_0p35 subcircuit takes mult but does not use it, so mult = 2 gave one resistor. Rp is now two instances in parallel.
