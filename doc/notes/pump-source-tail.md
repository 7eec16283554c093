# Pump source switch left a turn-off tail

With the switch at the source of each current device and nothing else, the integral pump delivered about 19 fC for a 250 ps up pulse and 10 fC for a down pulse. After the switch opened, the current device kept conducting and discharged its own source node into the output until it cut off, so each pulse had a slow tail whose size depended on the device type. The source node is now clamped to its own gate line while the pump is off (MCU, MCD), which cuts the device off at once, and the clamps are sized to settle within about 50 ps.
