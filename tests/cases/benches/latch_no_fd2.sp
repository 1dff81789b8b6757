* requal_dlat_2 stand-in without FD2: state S follows the sign of D - D_N through 1 ps
* while CK is above CK_N and holds otherwise. Q is {top_q} under VCC when S
* is 1 and {swing_q} lower when it is 0, Q_N the other way; the probed inner
* nodes follow the VCC ramp to the case's values.
.subckt requal_dlat_2 D D_N CK CK_N Q Q_N VBN VCC VEE
BS VEE S i = 1m * (0.5 + 0.5 * tanh((v(CK) - v(CK_N)) / 0.005)) * ((0.5 + 0.5 * tanh((v(D) - v(D_N)) / 0.005)) - v(S, VEE))
CS S VEE 1f
Bq Q VEE v = v(VCC) - {top_q} - {swing_q} * (1 - min(1, max(0, v(S, VEE))))
Bqn Q_N VEE v = v(VCC) - {top_qn} - {swing_qn} * min(1, max(0, v(S, VEE)))
Ved ED VEE pwl(0 0 1u {ed})
Veh EH VEE pwl(0 0 1u {eh})
Vtail T VEE pwl(0 0 1u {tail})
Vtail_drain TD VEE pwl(0 0 1u {tail_drain})
Vckl CKL VEE pwl(0 0 1u {ckl})
Vckl_n CKL_N VEE pwl(0 0 1u {ckl_n})
Vfd1 FD1 VEE pwl(0 0 1u {fd1})
Bsupply VCC VEE i = {latch_supply}
.ends
