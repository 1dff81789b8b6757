include = "good.limits.toml"

[[cell]]
name = "requal_buf_2"
fixture = "xbias VBN VCC VEE requal_bias\n.nodeset v(xbias.a)=0.74"

[[cell]]
name = "requal_div2_2"
start = {I = "vdd - 0.3", I_N = "vdd", Q = "(vdd - 0.3)", Q_N = "2.5"}

[[corner]]
name = "tt"
lib = ["lib/requal_tt.lib"]

[spice]
options = "method=gear reltol=1e-4"
