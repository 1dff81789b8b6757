include = "good.limits.toml"

[[corner]
name = "tt"
