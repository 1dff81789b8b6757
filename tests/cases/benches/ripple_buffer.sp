* requal_buf_2 stand-in: loads to VCC on its outputs and nothing on VBN
.subckt requal_buf_2 A A_N Y Y_N VBN VCC VEE
R1 VCC Y 150
R2 VCC Y_N 150
.ends
