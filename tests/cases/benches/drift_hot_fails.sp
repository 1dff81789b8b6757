* requal_bias stand-in for the drift bench whose operating point at 125 C has no solution
.global d
.subckt requal_bias VBN VCC VEE
Vvbn VBN VEE 0
Bunit d VEE I = temper < 100 ? 500u : sqrt(-1)
Isupply VCC VEE 0.2m
Rpg PG VEE 1k
Ra A VEE 1k
Rb B VEE 1k
Rd1 D1 VEE 1k
Rt T VEE 1k
.ends
