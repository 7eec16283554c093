# VI flag divider sent the operating point astray

At ss_hot, and at tt whenever an .ic was set on VI, the bench started with VMID at 0.13 to 0.47 V and the integral pump returning 2 mA into its supply. The operating point had converged with the nodes of the threshold divider at several hundred volts. The res_xhigh_po model has a voltage coefficient that makes its resistance fall to zero and below at tens of volts across a segment, so Newton found a false solution there. The divider is now res_high_po, whose model is linear, and the bench presets VI through a switch that opens before the first edge instead of an .ic.
