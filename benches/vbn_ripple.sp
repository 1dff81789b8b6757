* requal_bias under a full row of requal_buf_2 toggling in phase: VBN ripple and replica tail current ripple
.param vdd=2.5

Vcc vcc 0 {vdd}
Xbias vbn vcc 0 requal_bias

* The run starts from an operating point, so the bandgap's loop nodes
* start at their typical values, away from its zero-current state.
.nodeset v(xbias.pg)=0.59 v(xbias.a)=0.74 v(xbias.b)=0.74 v(xbias.d1)=0.91 v(xbias.t)=1.25

* Unit replica tail at VDS 0.6 V. It switches nothing, so its current
* moves only with VBN.
Vd d 0 0.6
XU d vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=8

* L0 drive at 500 MHz, from 50 ohm with 100 ps edges
Vin in 0 pulse(0 1 1n 100p 100p 0.9n 2n)
Ea sa 0 vol='v(vcc) - 0.3 + 0.3*v(in)'
Eb sb 0 vol='v(vcc) - 0.3*v(in)'

* 16 cells, about 0.5 mm of row, switch in phase, each output loaded as by one buffer input (16 fF)
Ra1 sa a1 50
Rb1 sb b1 50
X1 a1 b1 y1 yn1 vbn vcc 0 requal_buf_2
Cy1 y1 0 16f
Cyn1 yn1 0 16f

Ra2 sa a2 50
Rb2 sb b2 50
X2 a2 b2 y2 yn2 vbn vcc 0 requal_buf_2
Cy2 y2 0 16f
Cyn2 yn2 0 16f

Ra3 sa a3 50
Rb3 sb b3 50
X3 a3 b3 y3 yn3 vbn vcc 0 requal_buf_2
Cy3 y3 0 16f
Cyn3 yn3 0 16f

Ra4 sa a4 50
Rb4 sb b4 50
X4 a4 b4 y4 yn4 vbn vcc 0 requal_buf_2
Cy4 y4 0 16f
Cyn4 yn4 0 16f

Ra5 sa a5 50
Rb5 sb b5 50
X5 a5 b5 y5 yn5 vbn vcc 0 requal_buf_2
Cy5 y5 0 16f
Cyn5 yn5 0 16f

Ra6 sa a6 50
Rb6 sb b6 50
X6 a6 b6 y6 yn6 vbn vcc 0 requal_buf_2
Cy6 y6 0 16f
Cyn6 yn6 0 16f

Ra7 sa a7 50
Rb7 sb b7 50
X7 a7 b7 y7 yn7 vbn vcc 0 requal_buf_2
Cy7 y7 0 16f
Cyn7 yn7 0 16f

Ra8 sa a8 50
Rb8 sb b8 50
X8 a8 b8 y8 yn8 vbn vcc 0 requal_buf_2
Cy8 y8 0 16f
Cyn8 yn8 0 16f

Ra9 sa a9 50
Rb9 sb b9 50
X9 a9 b9 y9 yn9 vbn vcc 0 requal_buf_2
Cy9 y9 0 16f
Cyn9 yn9 0 16f

Ra10 sa a10 50
Rb10 sb b10 50
X10 a10 b10 y10 yn10 vbn vcc 0 requal_buf_2
Cy10 y10 0 16f
Cyn10 yn10 0 16f

Ra11 sa a11 50
Rb11 sb b11 50
X11 a11 b11 y11 yn11 vbn vcc 0 requal_buf_2
Cy11 y11 0 16f
Cyn11 yn11 0 16f

Ra12 sa a12 50
Rb12 sb b12 50
X12 a12 b12 y12 yn12 vbn vcc 0 requal_buf_2
Cy12 y12 0 16f
Cyn12 yn12 0 16f

Ra13 sa a13 50
Rb13 sb b13 50
X13 a13 b13 y13 yn13 vbn vcc 0 requal_buf_2
Cy13 y13 0 16f
Cyn13 yn13 0 16f

Ra14 sa a14 50
Rb14 sb b14 50
X14 a14 b14 y14 yn14 vbn vcc 0 requal_buf_2
Cy14 y14 0 16f
Cyn14 yn14 0 16f

Ra15 sa a15 50
Rb15 sb b15 50
X15 a15 b15 y15 yn15 vbn vcc 0 requal_buf_2
Cy15 y15 0 16f
Cyn15 yn15 0 16f

Ra16 sa a16 50
Rb16 sb b16 50
X16 a16 b16 y16 yn16 vbn vcc 0 requal_buf_2
Cy16 y16 0 16f
Cyn16 yn16 0 16f

.control
save v(vbn) i(vd)
tran 100p 51.01n

* ripple over periods 21 to 25, within 1% of its value after 100 ns at every corner
meas tran vbn_top max v(vbn) from=41n to=51n
meas tran vbn_bottom min v(vbn) from=41n to=51n
meas tran tail_top max i(vd) from=41n to=51n
meas tran tail_bottom min i(vd) from=41n to=51n
meas tran tail_mean avg i(vd) from=41n to=51n

let vbn_ripple_mv = (vbn_top - vbn_bottom) * 1000
let tail_ripple_pct = 100 * (tail_top - tail_bottom) / -tail_mean
print vbn_ripple_mv tail_ripple_pct
.endc
.end
