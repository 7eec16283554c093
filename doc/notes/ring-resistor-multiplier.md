# VP transconductor a third of its intended strength

The VP transconductor was drawn as three NFETs (mult=3) over one res_high_po_0p35 with mult=3, meant to be three times the VI one. At equal gate voltages its source sat at 0.15 V against 0.11 V for VI, and Kvp came out at about 1.5 times Kvi instead of 3 times.

ngspice drops the m= multiplier on sky130_fd_pr__res_high_po_0p35, because that model is a subcircuit calling a further subcircuit. A 1 V test gives the same 253 uA with mult=3 m=3 as with mult=1. The FET and MIM capacitor models hold their device directly, so their multipliers work (checked at 3x, 7x and 8x).

The degeneration is now three separate resistor instances in parallel, and the fixed mirror into VR was cut from 350 to 100 uA to keep the range. You should place repeated resistor instances, never mult, for any kit poly resistor.
