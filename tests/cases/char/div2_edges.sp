* requal_div2_2 clock to Q edges at tt, slew 100 ps, load 5 fF, measured by ngspice itself
.param vdd=2.5
.option method=gear trtol=1 reltol=1e-4
vvcc vcc 0 2.5
xbias vbn vcc 0 requal_bias
.nodeset v(xbias.pg)=0.59 v(xbias.a)=0.74 v(xbias.b)=0.74 v(xbias.d1)=0.91 v(xbias.t)=1.25
xdut ck ck_n i i_n q q_n vbn vcc 0 requal_div2_2
.ic v(i)=2.2 v(i_n)=2.5 v(q)=2.2 v(q_n)=2.5

* CK crosses at 300 ps, then 2 ns and one ramp after each crossing: 20% to
* 80% in 100 ps, a straight ramp of 166.667 ps
vck ck 0 pwl(0 2.2 216.667p 2.2 383.333p 2.5 2383.333p 2.5 2550p 2.2 4550p 2.2 4716.667p 2.5
+ 6716.667p 2.5 6883.333p 2.2)
vck_n ck_n 0 pwl(0 2.5 216.667p 2.5 383.333p 2.2 2383.333p 2.2 2550p 2.5 4550p 2.5 4716.667p 2.2
+ 6716.667p 2.2 6883.333p 2.5)
ci i 0 5f
ci_n i_n 0 5f
cq q 0 5f
cq_n q_n 0 5f

.control
tran 0.1p 7400p 0 1p

* Q rises after the first falling edge of CK, and falls after the second
meas tran q_low find v(q) at=2383p
meas tran q_high find v(q) at=3049p
let q_rise_level = (q_low + q_high) / 2
meas tran rise trig v(ck) val=2.35 fall=1 targ v(q) val=$&q_rise_level rise=1
meas tran q_start find v(q) at=6716p
meas tran q_end find v(q) at=7383p
let q_fall_level = (q_start + q_end) / 2
meas tran fall trig v(ck) val=2.35 fall=2 targ v(q) val=$&q_fall_level fall=1
let rise_ps = rise * 1e12
let fall_ps = fall * 1e12
print rise_ps fall_ps
.endc
.end
