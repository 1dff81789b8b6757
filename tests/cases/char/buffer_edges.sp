* requal_buf_2 edges at tt, slew 100 ps, load 5 fF, measured by ngspice itself
.param vdd=2.5
vvcc vcc 0 2.5
xbias vbn vcc 0 requal_bias
.nodeset v(xbias.pg)=0.59 v(xbias.a)=0.74 v(xbias.b)=0.74 v(xbias.d1)=0.91 v(xbias.t)=1.25
xdut a a_n y y_n vbn vcc 0 requal_buf_2

* 20% to 80% in 100 ps: a straight ramp of 166.667 ps from 100 ps
va a 0 pwl(0 2.2 100p 2.2 266.667p 2.5)
va_n a_n 0 pwl(0 2.5 100p 2.5 266.667p 2.2)
cy y 0 5f
cy_n y_n 0 5f

.control
tran 0.1p 800p 0 0.5p
meas tran y_start find v(y) at=99p
meas tran y_end find v(y) at=799p
let y_middle = (y_start + y_end) / 2
meas tran rise trig v(a) val=2.35 rise=1 targ v(y) val=$&y_middle rise=1
let rise_ps = rise * 1e12
print rise_ps
destroy all

alter @va[pwl] = [ 0 2.5 100e-12 2.5 266.667e-12 2.2 ]
alter @va_n[pwl] = [ 0 2.2 100e-12 2.2 266.667e-12 2.5 ]
tran 0.1p 800p 0 0.5p
meas tran y_start find v(y) at=99p
meas tran y_end find v(y) at=799p
let y_middle = (y_start + y_end) / 2
meas tran fall trig v(a) val=2.35 fall=1 targ v(y) val=$&y_middle fall=1
let fall_ps = fall * 1e12
print fall_ps
.endc
.end
