# Test configuration of datasheet.test
include = "signoff/requal.limits.toml"

[library]
cells = ["requal_bias", "requal_buffer"]
layout = "build/gds/{cell}.gds"

[[cell]]
name = "requal_bias"
ports = "VBN VCC VEE"
bench = "bias"

[[bench]]
name = "bias"
deck = "benches/bias.sp"

[[spec]]
name = bias_startup_current
figure = "bias_startup.unit_end_ua"
min = 400
max = 600
unit = "uA"
about = "unit mirror current at the end of the start-up run, against the running value"
at = {temp = [-40, 125]}

[[spec]]
name = "bias_vbn"
figure = "bias.vbn_v"
min = 0.3
max = 0.8
unit = "V"
stretch = true
at = {vdd = [2.375, 2.625], temp = [-40, 125]}

# no bound: printed only
[[spec]]
name = "bias_vbe"
figure = "bias.vbe_v"
unit = "V"
corners = ["tt", "ss", "ff"]
reason = "a test of a row without limits"
at = {vdd = [2.375, 2.625], temp = [-40, 125]}

[[rebuilt]]
committed = "lef/*.lef"
built = "build/lef/*.lef"
