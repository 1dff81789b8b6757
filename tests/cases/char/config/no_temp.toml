include = "no_temp.limits.toml"
