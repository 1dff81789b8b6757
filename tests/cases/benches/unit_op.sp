* unit tail mirror alone at a fixed VBN
.param vdd=2.5

Vg g 0 {vbn}
Vd d 0 0.6
XU d g 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=8

.control
op
let unit_op_ua = -i(vd) * 1e6
print unit_op_ua
.endc
.end
