# Crossing table test: limits of a small configuration

[[spec]]
name = "range_high"
figure = "ring.f_max_mhz"
min = 800
unit = "MHz"

[[spec]]
name = "spur"
figure = "pump.ref_spur_dbc"
max = -35
unit = "dBc"

[[spec]]
name = "spur_mismatch"
figure = "pump.ref_spur_dbc"
max = -35
unit = "dBc"
samples = 8

[[spec]]
name = "phase_error"
figure = "pump.static_phase_error_ps"
min = -100
max = 100
unit = "ps"
