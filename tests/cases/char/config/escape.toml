include = "good.limits.toml"

[[cell]]
name = "requal_buf_2"
fixture = "xbias VBN VCC VEE requal_bias\t"
