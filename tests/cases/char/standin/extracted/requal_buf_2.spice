* ideal CML buffer: 2 mA steered by the input difference into 150 ohm loads,
* 30 fF inside on Y only, 10 fF and 1 Mohm on each input
.subckt requal_buf_2 A A_N Y Y_N VBN VCC VEE
B1 Y_N VEE I = 1m * (1 + tanh((V(A) - V(A_N)) / 0.02))
B2 Y VEE I = 1m * (1 - tanh((V(A) - V(A_N)) / 0.02))
R1 VCC Y_N 150
R2 VCC Y 150
CY Y VEE 30f
CA A VEE 10f
CAN A_N VEE 10f
RA A VEE 1meg
RAN A_N VEE 1meg
.ends
