* requal_bias stand-in whose VBN is tied to VEE
.subckt requal_bias VBN VCC VEE
Vvbn VBN VEE 0
Isupply VCC VEE 0.2m
.ends
