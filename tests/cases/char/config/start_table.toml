include = "good.limits.toml"

[[cell]]
name = "requal_div2_2"
start = {I = "vdd - 0.3" Q = "vdd - 0.3"}
