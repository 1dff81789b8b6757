* requal_bias stand-in for the drift bench: VBN and the unit current at each temperature set by the case
* The current is drawn straight from the unit tail's drain, which the deck names d.
.global d
.subckt requal_bias VBN VCC VEE
Vvbn VBN VEE {vbn}
Bunit d VEE I = temper < 0 ? {cold * 1e-6} : temper < 100 ? {room * 1e-6} : {hot * 1e-6}
Isupply VCC VEE 0.2m
Rpg PG VEE 1k
Ra A VEE 1k
Rb B VEE 1k
Rd1 D1 VEE 1k
Rt T VEE 1k
.ends
