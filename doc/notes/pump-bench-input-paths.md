# Pump bench drove the detector from ideal edges

The pump bench fed REF and FB to the detector from 100 ps source edges through 100 Ohm, while in the loop REF arrives through kit buffers buf_2 and buf_4 and FB leaves divn's output flip-flop (dfrtp_2) with the FB wire and the controller's input on it. The slow FB edge and the different input slopes of the two paths are seen by the detector's input buffers, so the bench missed part of the loop's static phase error.

The bench now builds both paths as the loop does and clocks the flip-flop from a MUXOUT stand-in (buf_2 with its wire and the clock pins of the other divider flip-flops). A short run first measures how much later the FB path reaches the detector pins (270 ps at tt), the FB clock is moved ahead by that, and the static phase error is read at the pins, where the lock bench reads it.
