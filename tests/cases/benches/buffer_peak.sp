* requal_buf_2 stand-in with peaks during the ramp, Y following A and Y_N following A_N
* From 0.7 us to 0.8 us E runs 1.55 V under VCC, so Y_N - E is 1.5 V; else it is 1.35 V
* at most. TD is 1.4 V from 0.3 us to 0.4 us and 0.9 V from 1 us.
.subckt requal_buf_2 A A_N Y Y_N VBN VCC VEE
Bs S VEE v = max(0, min(1, 0.5 + 5 * v(A, A_N)))
By Y VEE v = v(VCC) - 0.05 - 0.3 * (1 - v(S))
Byn Y_N VEE v = v(VCC) - 0.05 - 0.3 * v(S)
Ve E VEE pwl(0 0 0.65u 0.715 0.7u 0.2 0.8u 0.45 0.85u 0.935 1u 1.1)
Vtd TD VEE pwl(0 0 0.3u 1.4 0.4u 1.4 0.5u 0.6 1u 0.9)
Isupply VCC VEE 2m
.ends
