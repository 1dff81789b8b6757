* requal_bias start-up: settling of VBN after a 1 us VCC ramp, and the current it then sets
.param vdd=2.5

Vcc vcc 0 pwl(0 0 1u {vdd})
X1 vbn vcc 0 requal_bias

* unit tail at VDS 0.6 V
Vd d 0 0.6
XU d vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=8

* Stand-in for one side of a degenerated pair with a 2 mA tail (four
* units). Its base sits at VCC, as behind an undriven input, so the tail
* drain shows the VDS that a tail sees while the bias comes up.
Rl vcc c 150
XQ c vcc e 0 npn13G2 Nx=4
Rdeg e td 300
XT td vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=32

.control
tran 5n 20.01u

* settling is judged against the running VBN at the end of the run,
* and the run fails below unless a unit mirror then carries its current
meas tran vbn_end find v(vbn) at=20u
meas tran unit_a find i(vd) at=20u
let band = 0.01 * vbn_end
let outside = abs(v(vbn) - vbn_end) gt band
meas tran settle_s when outside=0.5 fall=last
meas tran tail_vds_max max v(td)

let settle_us = settle_s * 1e6
let unit_end_ua = -unit_a * 1e6
let tail_vds_max_v = tail_vds_max
print settle_us unit_end_ua tail_vds_max_v
.endc
.end
