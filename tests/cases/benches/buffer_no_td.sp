* requal_buf_2 stand-in without node TD
.subckt requal_buf_2 A A_N Y Y_N VBN VCC VEE
Bs S VEE v = max(0, min(1, 0.5 + 5 * v(A, A_N)))
By Y VEE v = v(VCC) - 0.05 - 0.3 * (1 - v(S))
Byn Y_N VEE v = v(VCC) - 0.05 - 0.3 * v(S)
Ve E VEE pwl(0 0 1u 1.0)
Isupply VCC VEE 2m
.ends
