* requal_buf_2 stand-in whose outputs run on time, in step with the input of buffer.sp
* P moves over {settle} from each input edge, {shift} late. With shift=1n, Y is low
* while A is high, as in a cell with its outputs swapped. This stand-in runs on time
* because one that inverts its input would also invert the driver, and the two cancel.
* G adds a pulse of {glitch} V, 60 ps wide, 0.4 ns into every half period.
.subckt requal_buf_2 A A_N Y Y_N VBN VCC VEE
Vphase P VEE pulse(0 1 {1.5e-6 + shift} {settle} {settle} {1e-9 - settle} 2n)
Vglitch G VEE pulse(0 1 1.5004u 20p 20p 60p 1n)
By Y VEE v = v(VCC) - 0.05 - 0.3 * (1 - v(P)) - {glitch} * v(G)
Byn Y_N VEE v = v(VCC) - 0.05 - 0.3 * v(P) - {glitch} * v(G)
Ve E VEE pwl(0 0 1u 1.0)
Vtd TD VEE pwl(0 0 1u 0.9)
Isupply VCC VEE 2m
.ends
