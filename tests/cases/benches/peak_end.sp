* requal_bias stand-in with 50 ns peaks near the end of a 6 us run
* C3 1.2 V and T - D1 1.25 V from 5.92 us to 5.97 us, else C3 0.6 V and T - D1 1.0 V
.subckt requal_bias VBN VCC VEE
Vvbn NB VEE pwl(0 0 1u 0.49)
Rvbn NB VBN 1
Isupply VCC VEE 0.2m
Va A VEE pwl(0 0 1u 0.8)
Ve2 E2 VEE pwl(0 0 1u 0.7)
Vc3 C3 VEE pwl(0 0 1u 0.6 5.9u 0.6 5.92u 1.2 5.97u 1.2 5.99u 0.6)
Vt T VEE pwl(0 0 1u 2.0)
Vd1 D1 VEE pwl(0 0 1u 1.0 5.9u 1.0 5.92u 0.75 5.97u 0.75 5.99u 1.0)
Vpg PG VEE pwl(0 0 1u 0.9)
.ends
