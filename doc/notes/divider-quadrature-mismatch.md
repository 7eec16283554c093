# Divider: quadrature spacing under mismatch

Without mismatch, MUXOUT rises from each phase within 2.7 ps of one input period after the phase before it at every corner. Under mismatch at ss_hot the eight samples of the counting bench gave 7.4 to 16.7 ps, above the 10 ps that the spurs allow. Most of it is already present at the retimer inputs, so it comes from the quadrature flip-flops and the phase buffers, with a few ps more from the replicas and the mux gates.

Doubling the widths in that path (quadrature flip-flops, D2 and phase buffers, replicas and mux gates) lowered the mean over the samples from 11.8 to 7.8 ps, about the square root of two that the larger area gives, but the worst of seven samples was still 14.5 ps (the eighth found no operating point, before the benches had their 1 Gohm shunts). That change is not in the design. Meeting 10 ps over the samples needs about four times the device area in the per-phase path, which costs little power (the divider takes 0.34 mW at tt) but needs every timing figure checked again.

With the front end drawn and its phase paths balanced (see the note on the wire balance), the divider bench on the extracted netlist gives 1.7 ps at tt and 1.2 ps at ss_hot without mismatch, and 8.9 to 33.0 ps over the eight ss_hot samples (signoff sim of 21 Dec). The drawn wire slows every edge, so the same threshold spread moves each stage further than on the schematic. Two samples of the front bench alone, timed stage by stage, put up to 7.6 ps between D2 and D2B (which moves X and XB against Y and YB), up to 17 ps in the phase buffers and 5 ps between the two inputs of the NOR2. The remedy is still device area in the per-phase path; it is not made yet.
