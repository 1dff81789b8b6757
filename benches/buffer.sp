* requal_buf_2: settled swing, device voltages while toggling, and supply current
.param vdd=2.5

* supply ramp, so that the bias cell starts as it does at power-up
Vcc vcc 0 pwl(0 0 1u {vdd})
Xbias vbn vcc 0 requal_bias

* driver input at L0 levels, toggling at 500 MHz once the bias has
* settled, from a source of 50 ohm with 100 ps edges; the driver sharpens
* them. Edges of 30 ps or less from the ideal source stall ngspice's time
* step in the driver's HBTs at ff and 125 C.
Vin in 0 pulse(0 1 1.5u 100p 100p 0.9n 2n)
Ea sa 0 vol='v(vcc) - 0.3 + 0.3*v(in)'
Eb sb 0 vol='v(vcc) - 0.3*v(in)'
Ra sa ina 50
Rb sb inb 50

* driver, the cell under test on its own supply source, and a load
Xdrv ina inb a a_n vbn vcc 0 requal_buf_2
Vdut vcc vcc_dut 0
X1 a a_n y y_n vbn vcc_dut 0 requal_buf_2
Xload y y_n z z_n vbn vcc 0 requal_buf_2

.control
tran 200p 1.511u

* settled levels at the end of the last high half of A (1.508 us to
* 1.509 us) and of the last low half (1.509 us to 1.510 us)
meas tran y_high find v(y) at=1.50895u
meas tran y_low find v(y) at=1.50995u
meas tran yn_high find v(y_n) at=1.50995u
meas tran yn_low find v(y_n) at=1.50895u
meas tran supply_a avg i(vdut) from=1.502u to=1.510u

* worst device voltages of the cell under test over the whole run;
* (a + b + |a - b|) / 2 is the larger of a and b, in either order
let vce_q1 = v(y_n) - v(x1.e)
let vce_q2 = v(y) - v(x1.e)
let vce_pair = (vce_q1 + vce_q2 + abs(vce_q1 - vce_q2)) / 2
meas tran vce_pair_max max vce_pair
meas tran vds_tail_max max v(x1.td)

* both outputs are judged, so the swing is printed once for each
let swing_y = (y_high - y_low) * 1000
let swing_yn = (yn_high - yn_low) * 1000
let swing_mv = swing_y
print swing_mv
let swing_mv = swing_yn
print swing_mv
let balance_mv = abs(swing_y - swing_yn)
print balance_mv
let vce_max_v = vce_pair_max
let vds_max_v = vds_tail_max
let supply_ma = supply_a * 1000
print vce_max_v vds_max_v supply_ma
.endc
.end
