# stand-in configuration for the characteriser's tests
include = "signoff/requal.limits.toml"

[[cell]]
name = "requal_buf_2"
ports = "A A_N Y Y_N VBN VCC VEE"
fixture = "xbias VBN VCC VEE requal_bias"

[[cell]]
name = "requal_dlat_2"
ports = "D D_N CK CK_N Q Q_N VBN VCC VEE"
fixture = "xbias VBN VCC VEE requal_bias"

[[cell]]
name = "requal_div2_2"
ports = "CK CK_N I I_N Q Q_N VBN VCC VEE"
fixture = "xbias VBN VCC VEE requal_bias"
start = {I = "vdd - 0.3", I_N = "vdd", Q = "vdd - 0.3", Q_N = "vdd"}

[[corner]]
name = "tt"
lib = ["lib/requal_tt.lib"]

[spice]
options = "method=gear reltol=1e-4"
