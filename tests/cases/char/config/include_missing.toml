include = "missing.limits.toml"
