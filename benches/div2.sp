* requal_div2_2: settled swing at a 1 GHz clock, device voltages through power-up and a 50 GHz clock, supply current
.param vdd=2.5

* supply ramp, so that the bias cell starts as it does at power-up
Vcc vcc 0 pwl(0 0 1u {vdd})
Xbias vbn vcc 0 requal_bias

* CK at L0 through 50 ohm into a requal_buf_2 driver: four periods at
* 1 GHz from 1.1 us, then 20 periods at 50 GHz from 1.104 us
Vslow slow 0 pulse(0 1 1.1u 80p 80p 420p 1n 4)
Vfast fast 0 pulse(0 1 1.104u 3p 3p 7p 20p 20)
Ea ca 0 vol='v(vcc) - 0.3 + 0.3 * (v(slow) + v(fast))'
Eb cb 0 vol='v(vcc) - 0.3 * (v(slow) + v(fast))'
Rca ca cp 50
Rcb cb cn 50
Xdrv cp cn ck ck_n vbn vcc 0 requal_buf_2

* the divider under test on its own supply source, a buffer on each output pair
Vdut vcc vcc_dut 0
X1 ck ck_n i i_n q q_n vbn vcc_dut 0 requal_div2_2
Xload_i i i_n zi zi_n vbn vcc 0 requal_buf_2
Xload_q q q_n zq zq_n vbn vcc 0 requal_buf_2

.control
tran 1p 1.1045u 0 1n

* Settled levels at 1 GHz, one input period apart: I moves after each
* rising edge of CK, Q after each falling edge. Which level comes first
* depends on the power-up state, so the swing is the size of the step.
meas tran i_1 find v(i) at=1.10195u
meas tran i_2 find v(i) at=1.10295u
meas tran in_1 find v(i_n) at=1.10195u
meas tran in_2 find v(i_n) at=1.10295u
meas tran q_1 find v(q) at=1.10245u
meas tran q_2 find v(q) at=1.10345u
meas tran qn_1 find v(q_n) at=1.10245u
meas tran qn_2 find v(q_n) at=1.10345u
meas tran supply_a avg i(vdut) from=1.101u to=1.104u

* worst device voltages of the divider over the whole run;
* (a + b + |a - b|) / 2 is the larger of a and b, in either order
let vce_ql1 = v(x1.cka_n) - v(x1.el)
let vce_ql2 = v(x1.cka) - v(x1.el)
let vce_qf1 = v(vcc_dut) - v(x1.ckl)
let vce_qf2 = v(vcc_dut) - v(x1.ckl_n)
let vce_qd1a = v(i_n) - v(x1.ed1)
let vce_qd2a = v(i) - v(x1.ed1)
let vce_qh1a = v(i_n) - v(x1.eh1)
let vce_qh2a = v(i) - v(x1.eh1)
let vce_qc1a = v(x1.ed1) - v(x1.t1)
let vce_qc2a = v(x1.eh1) - v(x1.t1)
let vce_qd1b = v(q_n) - v(x1.ed2)
let vce_qd2b = v(q) - v(x1.ed2)
let vce_qh1b = v(q_n) - v(x1.eh2)
let vce_qh2b = v(q) - v(x1.eh2)
let vce_qc1b = v(x1.ed2) - v(x1.t2)
let vce_qc2b = v(x1.eh2) - v(x1.t2)
let vce_l = (vce_ql1 + vce_ql2 + abs(vce_ql1 - vce_ql2)) / 2
let vce_f = (vce_qf1 + vce_qf2 + abs(vce_qf1 - vce_qf2)) / 2
let vce_da = (vce_qd1a + vce_qd2a + abs(vce_qd1a - vce_qd2a)) / 2
let vce_ha = (vce_qh1a + vce_qh2a + abs(vce_qh1a - vce_qh2a)) / 2
let vce_ca = (vce_qc1a + vce_qc2a + abs(vce_qc1a - vce_qc2a)) / 2
let vce_db = (vce_qd1b + vce_qd2b + abs(vce_qd1b - vce_qd2b)) / 2
let vce_hb = (vce_qh1b + vce_qh2b + abs(vce_qh1b - vce_qh2b)) / 2
let vce_cb = (vce_qc1b + vce_qc2b + abs(vce_qc1b - vce_qc2b)) / 2
let vce_clock = (vce_l + vce_f + abs(vce_l - vce_f)) / 2
let vce_a1 = (vce_da + vce_ha + abs(vce_da - vce_ha)) / 2
let vce_a = (vce_a1 + vce_ca + abs(vce_a1 - vce_ca)) / 2
let vce_b1 = (vce_db + vce_hb + abs(vce_db - vce_hb)) / 2
let vce_b = (vce_b1 + vce_cb + abs(vce_b1 - vce_cb)) / 2
let vce_ab = (vce_a + vce_b + abs(vce_a - vce_b)) / 2
let vce_all = (vce_ab + vce_clock + abs(vce_ab - vce_clock)) / 2
let vds_f = (v(x1.fd1) + v(x1.fd2) + abs(v(x1.fd1) - v(x1.fd2))) / 2
let vds_t = (v(x1.td1) + v(x1.td2) + abs(v(x1.td1) - v(x1.td2))) / 2
let vds_ft = (vds_f + vds_t + abs(vds_f - vds_t)) / 2
let vds_all = (vds_ft + v(x1.tdl) + abs(vds_ft - v(x1.tdl))) / 2
meas tran vce_all_max max vce_all
meas tran vds_all_max max vds_all

* every output is judged, so the swing is printed once for each
let swing_i = abs(i_1 - i_2) * 1000
let swing_in = abs(in_1 - in_2) * 1000
let swing_q = abs(q_1 - q_2) * 1000
let swing_qn = abs(qn_1 - qn_2) * 1000
let swing_mv = swing_i
print swing_mv
let swing_mv = swing_in
print swing_mv
let swing_mv = swing_q
print swing_mv
let swing_mv = swing_qn
print swing_mv
let balance_i = abs(swing_i - swing_in)
let balance_q = abs(swing_q - swing_qn)
let balance_mv = (balance_i + balance_q + abs(balance_i - balance_q)) / 2
let vce_max_v = vce_all_max
let vds_max_v = vds_all_max
let supply_ma = supply_a * 1000
print balance_mv vce_max_v vds_max_v supply_ma
.endc
.end
