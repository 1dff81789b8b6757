* requal_buf_2 stand-in: Y follows A and Y_N follows A_N at levels set by the case
* S is 1 when A is 100 mV or more above A_N and 0 when it is 100 mV or more below.
* The supply current is half of {cell_supply} while S is 0 and 1.5 times {cell_supply}
* while S is 1, so it averages to {cell_supply} over whole periods.
.subckt requal_buf_2 A A_N Y Y_N VBN VCC VEE
Bs S VEE v = max(0, min(1, 0.5 + 5 * v(A, A_N)))
By Y VEE v = v(VCC) - {top_y} - {swing_y} * (1 - v(S))
Byn Y_N VEE v = v(VCC) - {top_yn} - {swing_yn} * v(S)
Ve E VEE pwl(0 0 1u {e})
Vtd TD VEE pwl(0 0 1u {td})
Bsupply VCC VEE i = {cell_supply} * (0.5 + v(S))
.ends
