* requal_bias stand-in: every probed node follows the VCC ramp to a value set by the case
.subckt requal_bias VBN VCC VEE
Vvbn NB VEE pwl(0 0 1u {vbn})
Rvbn NB VBN 1
Isupply VCC VEE {supply}
Va A VEE pwl(0 0 1u {a})
Ve2 E2 VEE pwl(0 0 1u {e2})
Vc3 C3 VEE pwl(0 0 1u {c3})
Vt T VEE pwl(0 0 1u {t})
Vd1 D1 VEE pwl(0 0 1u {d1})
Vpg PG VEE pwl(0 0 1u {pg})
.ends
