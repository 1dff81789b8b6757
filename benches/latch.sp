* requal_dlat_2: settled swing, device voltages through power-up and a 50 GHz clock, supply current, clock to Q
.param vdd=2.5

* supply ramp, so that the bias cell starts as it does at power-up
Vcc vcc 0 pwl(0 0 1u {vdd})
Xbias vbn vcc 0 requal_bias

* sources at L0 levels through 50 ohm, into requal_buf_2 drivers
* D toggles at 500 MHz from 1.5 us while CK is high, ends low at 1.5071 us
* and rises at 1.5115 us behind the closed latch. CK runs 20 periods at
* 50 GHz from 1.51 us, stays low, and rises once at 1.513 us.
Vd din 0 pwl(0 0 1.5u 0 1.5001u 1 1.501u 1 1.5011u 0 1.502u 0 1.5021u 1 1.503u 1
+ 1.5031u 0 1.504u 0 1.5041u 1 1.505u 1 1.5051u 0 1.506u 0 1.5061u 1 1.507u 1
+ 1.5071u 0 1.5115u 0 1.5116u 1)
Vhold ckhold 0 pwl(0 1 1.51u 1 1.5100001u 0 1.513u 0 1.51301u 1)
Vclock ckclock 0 pulse(0 1 1.51u 3p 3p 7p 20p 20)
Ea da 0 vol='v(vcc) - 0.3 + 0.3 * v(din)'
Eb db 0 vol='v(vcc) - 0.3 * v(din)'
Ec ca 0 vol='v(vcc) - 0.3 + 0.3 * (v(ckhold) + v(ckclock))'
Ed cb 0 vol='v(vcc) - 0.3 * (v(ckhold) + v(ckclock))'
Rda da dp 50
Rdb db dn 50
Rca ca cp 50
Rcb cb cn 50
Xdrv_d dp dn d d_n vbn vcc 0 requal_buf_2
Xdrv_ck cp cn ck ck_n vbn vcc 0 requal_buf_2

* the latch under test on its own supply source, and a buffer on each output pair
Vdut vcc vcc_dut 0
X1 d d_n ck ck_n q q_n vbn vcc_dut 0 requal_dlat_2
Xload q q_n z z_n vbn vcc 0 requal_buf_2

.control
tran 10p 1.5145u 0 1n

* settled levels while transparent: the ends of the last high and low halves
meas tran q_high find v(q) at=1.50695u
meas tran q_low find v(q) at=1.50795u
meas tran qn_high find v(q_n) at=1.50795u
meas tran qn_low find v(q_n) at=1.50695u
meas tran supply_a avg i(vdut) from=1.502u to=1.508u

* clock to Q: the single rising edge of CK with D already high
meas tran ck_high find v(ck) at=1.5095u
meas tran ck_low find v(ck) at=1.5125u
let ck_middle = (ck_high + ck_low) / 2
let q_middle = (q_high + q_low) / 2
meas tran clk_q_s trig v(ck) val=$&ck_middle rise=1 td=1.5125u targ v(q) val=$&q_middle rise=1 td=1.5125u

* worst device voltages of the latch under test over the whole run;
* (a + b + |a - b|) / 2 is the larger of a and b, in either order
let vce_qd1 = v(q_n) - v(x1.ed)
let vce_qd2 = v(q) - v(x1.ed)
let vce_qh1 = v(q_n) - v(x1.eh)
let vce_qh2 = v(q) - v(x1.eh)
let vce_qc1 = v(x1.ed) - v(x1.t)
let vce_qc2 = v(x1.eh) - v(x1.t)
let vce_qf1 = v(vcc_dut) - v(x1.ckl)
let vce_qf2 = v(vcc_dut) - v(x1.ckl_n)
let vce_d = (vce_qd1 + vce_qd2 + abs(vce_qd1 - vce_qd2)) / 2
let vce_h = (vce_qh1 + vce_qh2 + abs(vce_qh1 - vce_qh2)) / 2
let vce_c = (vce_qc1 + vce_qc2 + abs(vce_qc1 - vce_qc2)) / 2
let vce_f = (vce_qf1 + vce_qf2 + abs(vce_qf1 - vce_qf2)) / 2
let vce_upper = (vce_d + vce_h + abs(vce_d - vce_h)) / 2
let vce_lower = (vce_c + vce_f + abs(vce_c - vce_f)) / 2
let vce_all = (vce_upper + vce_lower + abs(vce_upper - vce_lower)) / 2
let vds_f = (v(x1.fd1) + v(x1.fd2) + abs(v(x1.fd1) - v(x1.fd2))) / 2
let vds_all = (vds_f + v(x1.td) + abs(vds_f - v(x1.td))) / 2
meas tran vce_all_max max vce_all
meas tran vds_all_max max vds_all

* both outputs are judged, so the swing is printed once for each
let swing_q = (q_high - q_low) * 1000
let swing_qn = (qn_high - qn_low) * 1000
let swing_mv = swing_q
print swing_mv
let swing_mv = swing_qn
print swing_mv
let balance_mv = abs(swing_q - swing_qn)
let vce_max_v = vce_all_max
let vds_max_v = vds_all_max
let supply_ma = supply_a * 1000
let clk_q_ps = clk_q_s * 1e12
print balance_mv vce_max_v vds_max_v supply_ma clk_q_ps
.endc
.end
