# A band-change kick drives the ring above 1 GHz

On a band change the controller presets VI and then runs the integral pump for KICK half cycles. FUP and FDN are shared by pump_p and pump_i in the analog top, so the kick forces the proportional pump as well. In a model replay of the tt loop bench's table, the 29 to 30 step (KICK = -2) pulls VP 0.26 V below VMID for 40 ns, the ring falls to about 424 MHz, and the loop then corrects the resulting 13 ns phase error with VP 0.07 V above VMID, which takes the ring to 1086 MHz. Over all one-ratio steps the loop bench finds the ring's highest frequency at 1091 MHz at tt, 982 MHz at ss_hot and 1134 MHz at ff_cold (model, committed schematics), above the 1 GHz at which the divider is required to count.

Relock still meets 2 us at tt and ss_hot. The fix belongs to the controller and the analog top: give the integral pump force pins of its own, or keep pump_p's force low while KICK runs.
