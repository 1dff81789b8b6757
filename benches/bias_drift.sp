* requal_bias: drift of the unit mirror current from -40 C to 125 C
.param vdd=2.5

Vcc vcc 0 {vdd}
X1 vbn vcc 0 requal_bias

* unit tail: eight copies of the reference diode, held at VDS 0.6 V
Vd d 0 0.6
XU d vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=8

* The bandgap also has a zero-current state, so every operating point
* starts its loop nodes at their running values (as the requal_buf_2
* fixture does).
.nodeset v(x1.pg)=0.59 v(x1.a)=0.74 v(x1.b)=0.74 v(x1.d1)=0.91 v(x1.t)=1.25

.control
* one operating point at each temperature
* Each current is read from the plot of its own point.
* A point that fails leaves an empty plot, and the run then fails with no
* drift figure.
option temp=-40
op
set cold_plot = $curplot

option temp=27
op
set room_plot = $curplot

option temp=125
op
set hot_plot = $curplot

* figures
let cold_ua = -{$cold_plot}.i(vd) * 1e6
let room_ua = -{$room_plot}.i(vd) * 1e6
let hot_ua = -{$hot_plot}.i(vd) * 1e6
let drift_pct = (hot_ua - cold_ua) / room_ua * 100
print cold_ua room_ua hot_ua drift_pct
.endc
.end
