* requal_bias stand-in with 100 ns peaks during the ramp
* VBN 0.9 V, A 1.5 V and T - PG 1.5 V, then VBN 0.49 V, A 0.8 V and T - PG 1.1 V
.subckt requal_bias VBN VCC VEE
Vvbn NB VEE pwl(0 0 0.25u 0.9 0.35u 0.9 0.4u 0.49)
Rvbn NB VBN 1
Isupply VCC VEE 0.2m
Va A VEE pwl(0 0 0.4u 0.8 0.45u 1.5 0.55u 1.5 0.6u 0.8)
Ve2 E2 VEE pwl(0 0 1u 0.7)
Vc3 C3 VEE pwl(0 0 1u 0.6)
Vt T VEE pwl(0 0 0.2u 1.8 0.65u 1.8 0.7u 2.4 0.8u 2.4 0.85u 2.0)
Vd1 D1 VEE pwl(0 0 0.2u 1.0)
Vpg PG VEE pwl(0 0 0.2u 0.9)
.ends
