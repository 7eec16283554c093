# Divider bench: power measure failed on its second evaluation

The divider bench first computed its power with a `.meas tran ... param=` card from an averaged supply current. In a deck with a `.control` block, ngspice evaluated the measure cards once after `run` and again at the end of the batch, and the second evaluation of the `param=` measure failed, so the log held both a value and a `failed` line for the same name.

The bench now measures the average current with `meas` inside the control block after `run` and prints the power with `echo`, so each figure is evaluated once.
