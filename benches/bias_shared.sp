* two requal_bias cells on one VBN, the second powered 2 us later: the unit current both then set
.param vdd=2.5

* The second cell comes up while the first already holds VBN, as in a
* block whose rows share the bias net through the router.
Vcc1 vcc1 0 pwl(0 0 1u {vdd})
Vcc2 vcc2 0 pwl(0 0 2u 0 3u {vdd})
X1 vbn vcc1 0 requal_bias
X2 vbn vcc2 0 requal_bias

* two unit tails, one for each row, at VDS 0.6 V
Vd d 0 0.6
XU1 d vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=8
XU2 d vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=8

.control
tran 5n 12.01u
meas tran units_a find i(vd) at=12u
meas tran late_supply_a find i(vcc2) at=12u
let unit_ua = -units_a * 1e6 / 2
let late_supply_ma = -late_supply_a * 1e3
print unit_ua late_supply_ma
.endc
.end
