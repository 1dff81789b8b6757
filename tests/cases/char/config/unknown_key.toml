include = "good.limits.toml"

[[corner]]
name = "tt"
voltage = 2.4
