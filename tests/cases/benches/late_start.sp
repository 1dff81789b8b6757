* requal_bias stand-in whose VBN stays at 0 V until 3 us and reaches 0.49 V at 3.5 us
.subckt requal_bias VBN VCC VEE
Vvbn NB VEE pwl(0 0 3u 0 3.5u 0.49)
Rvbn NB VBN 1
Isupply VCC VEE 0.2m
.ends
