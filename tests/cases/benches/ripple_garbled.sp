* requal_bias stand-in with a pulse value that is not a number
.subckt requal_bias VBN VCC VEE
Vvbn NB VEE pulse(0.488 half 0 50p 50p 0.95n 2n)
Rvbn NB VBN 1
R1 VCC PG 10k
R2 PG A 10k
R3 A B 10k
R4 B D1 10k
R5 D1 T 10k
R6 T VEE 10k
.ends
