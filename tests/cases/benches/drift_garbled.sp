* requal_bias stand-in for the drift bench with a current that is not a number
.global d
.subckt requal_bias VBN VCC VEE
Vvbn VBN VEE 0
Bunit d VEE I = temper < 0 ? 507u : temper < 100 ? 500u : fivehundred
Isupply VCC VEE 0.2m
Rpg PG VEE 1k
Ra A VEE 1k
Rb B VEE 1k
Rd1 D1 VEE 1k
Rt T VEE 1k
.ends
