* requal_buf_2 stand-in for the rate bench: a 2 mA switch into 150 ohm and {load}
* on each output, so a square wave of current gives IR tanh(T / 4RC) peak to peak.
.subckt requal_buf_2 A A_N Y Y_N VBN VCC VEE
B1 Y_N VEE i = 1m * (1 + tanh((v(A) - v(A_N)) / 0.005))
B2 Y VEE i = 1m * (1 - tanh((v(A) - v(A_N)) / 0.005))
R1 VCC Y_N 150
R2 VCC Y 150
C1 Y_N VEE {load}
C2 Y VEE {load}
.ends

* bias stand-in with the nodes that the bench's nodesets name
.subckt requal_bias VBN VCC VEE
R1 VCC pg 10k
R2 pg a 10k
R3 a b 10k
R4 b d1 10k
R5 d1 t 10k
R6 t VBN 10k
R7 VBN VEE 10k
.ends
