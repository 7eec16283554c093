# A band-change kick drives the ring above 1 GHz

On a band change the controller presets VI and then runs the integral pump for KICK half cycles. FUP and FDN are shared by pump_p and pump_i in the analog top, so the kick forces the proportional pump as well. In the model at tt, the 29 to 30 step (KICK = -2) pulls VP 0.26 V below VMID for 40 ns, the ring falls to about 424 MHz, and the loop then corrects the resulting 13 ns phase error with VP 0.07 V above VMID, which takes the ring to 1086 MHz. The highest frequency over all one-ratio steps is 1078 MHz at tt, 934 MHz at ss_hot and 1107 MHz at ff_cold (loop bench, model), above the 1 GHz at which the divider is required to count.

Relock still meets 2 us at tt and ss_hot. The fix belongs to the controller and the analog top: give the integral pump force pins of its own, or keep pump_p's force low while KICK runs.
