* requal_bias stand-in with a source corner at 6 us, the end of the bias.sp run
.subckt requal_bias VBN VCC VEE
Vvbn NB VEE pwl(0 0 1u 0.49)
Rvbn NB VBN 1
Isupply VCC VEE 0.2m
Va A VEE pwl(0 0 1u 0.9)
Ve2 E2 VEE pwl(0 0 1u 0.8)
Vc3 C3 VEE pwl(0 0 1u 0.6 5.95u 0.6 6u 0.7)
Vt T VEE pwl(0 0 1u 2.0)
Vd1 D1 VEE pwl(0 0 1u 1.0)
Vpg PG VEE pwl(0 0 1u 0.9)
.ends
