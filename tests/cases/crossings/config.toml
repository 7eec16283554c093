# Crossing table test: a configuration with an include, a recorded row and a row at another input frequency
include = "tests/cases/crossings/limits.toml"

[[spec]]
name = "iring"
figure = "bias.iring_ua"
unit = "uA"
stretch = true

[[spec]]
name = "miscounts"
figure = "divider.miscounts"
max = 0

[[spec]]
name = "overspeed"
figure = "divider.miscounts"
max = 0
at = {fin_mhz = 1000}
