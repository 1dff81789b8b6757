* bias stand-in: 150 uA from VCC at 2.5 V
.subckt requal_bias VBN VCC VEE
R1 VCC VEE 25k
R2 VCC VBN 40k
R3 VBN VEE 10k
.ends
