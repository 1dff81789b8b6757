include = "good.limits.toml"

[[corner]]
name = "tt"
vdd = 2.4
