* requal_bias: unit mirror current, device headroom and supply current after power-up
.param vdd=2.5

Vcc vcc 0 pwl(0 0 1u {vdd})
X1 vbn vcc 0 requal_bias

* unit tail: eight copies of the reference diode, held at VDS 0.6 V
Vd d 0 0.6
XU d vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=8

.control
tran 5n 6.01u
meas tran unit_a find i(vd) at=6u
meas tran supply_a find i(vcc) at=6u
meas tran vbn_end find v(vbn) at=6u

* worst device voltages over the whole run, power-up included;
* (a + b + |a - b|) / 2 is the larger of a and b, in either order
* lv NMOS: the VBN diode; the decoupling device has drain and source on VEE
let vds_nmos = v(vbn)
let vsd_p5 = v(x1.t) - v(x1.d1)
let vsd_p6 = v(x1.t) - v(x1.pg)
let vsd_pmos = (vsd_p5 + vsd_p6 + abs(vsd_p5 - vsd_p6)) / 2
let vce_q12 = (v(x1.a) + v(x1.e2) + abs(v(x1.a) - v(x1.e2))) / 2
let vce_npn = (vce_q12 + v(x1.c3) + abs(vce_q12 - v(x1.c3))) / 2
meas tran vds_nmos_max max vds_nmos
meas tran vsd_pmos_max max vsd_pmos
meas tran vce_npn_max max vce_npn

let unit_ua = -unit_a * 1e6
let supply_ma = -supply_a * 1e3
let vds_max_v = vds_nmos_max
let vce_max_v = vce_npn_max
let pmos_vsd_max_v = vsd_pmos_max
let vbn_v = vbn_end
print unit_ua supply_ma vds_max_v vce_max_v pmos_vsd_max_v vbn_v
.endc
.end
