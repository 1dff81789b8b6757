* requal_div2_2 stand-in with two latch states that move through 1 ps. A takes
* 1 - B while CK is above CK_N and B takes A while CK is below, so I (from A)
* inverts on each rising edge of CK and Q (from B) takes I on each falling edge.
.subckt requal_div2_2 CK CK_N I I_N Q Q_N VBN VCC VEE

* power-up state
* Both states are held at {start} until {release}, or through the whole run with stuck=1.
Vhold HOLD VEE pwl(0 1 {release} 1 {release_end} {stuck})

* latches
* The clock gate is written out in each latch rather than taken from a node, so
* that it is not zero at the first iteration of the operating point, where the
* matrix would then be singular.
BA VEE A i = 1m * (1 - v(HOLD, VEE)) * (0.5 + 0.5 * tanh((v(CK) - v(CK_N)) / 0.005)) * (1 - v(B, VEE) - v(A, VEE)) + 1m * v(HOLD, VEE) * ({start} - v(A, VEE))
CA A VEE 1f
BB VEE B i = 1m * (1 - v(HOLD, VEE)) * (0.5 - 0.5 * tanh((v(CK) - v(CK_N)) / 0.005)) * (v(A, VEE) - v(B, VEE)) + 1m * v(HOLD, VEE) * ({start} - v(B, VEE))
CB B VEE 1f

* outputs
* With every_edge=1, I shows A xor B, which toggles on both edges of CK. With
* glitch=1, I and I_N change places for 30 ps at 1.5053 us. Each output is
* {top_*} under VCC when high and {swing_*} lower when low.
BP P VEE v = v(A, VEE) + {every_edge} * v(B, VEE) * (1 - 2 * v(A, VEE))
Vglitch G VEE pwl(0 0 1.5053u 0 1.50531u 1 1.50534u 1 1.50535u 0)
BX X VEE v = v(P, VEE) + {glitch} * v(G, VEE) * (1 - 2 * v(P, VEE))
Bi I VEE v = v(VCC) - {top_i} - {swing_i} * (1 - min(1, max(0, v(X, VEE))))
Bin I_N VEE v = v(VCC) - {top_in} - {swing_in} * min(1, max(0, v(X, VEE)))
Bq Q VEE v = v(VCC) - {top_q} - {swing_q} * (1 - min(1, max(0, v(B, VEE))))
Bqn Q_N VEE v = v(VCC) - {top_qn} - {swing_qn} * min(1, max(0, v(B, VEE)))

* inner nodes
* Each follows the VCC ramp to its case value (cka for CKA) and adds its peak
* (cka_peak) for 10 ps from {peak_at}.
Vramp R VEE pwl(0 0 1u 1)
Vpeak K VEE pwl(0 0 {peak_at} 0 {peak_at + 2p} 1 {peak_at + 12p} 1 {peak_at + 14p} 0)
Bcka CKA VEE v = {cka} * v(R, VEE) + {cka_peak} * v(K, VEE)
Bcka_n CKA_N VEE v = {cka_n} * v(R, VEE) + {cka_n_peak} * v(K, VEE)
Bel EL VEE v = {el} * v(R, VEE) + {el_peak} * v(K, VEE)
Bckl CKL VEE v = {ckl} * v(R, VEE) + {ckl_peak} * v(K, VEE)
Bckl_n CKL_N VEE v = {ckl_n} * v(R, VEE) + {ckl_n_peak} * v(K, VEE)
Bed1 ED1 VEE v = {ed1} * v(R, VEE) + {ed1_peak} * v(K, VEE)
Beh1 EH1 VEE v = {eh1} * v(R, VEE) + {eh1_peak} * v(K, VEE)
Bt1 T1 VEE v = {t1} * v(R, VEE) + {t1_peak} * v(K, VEE)
Bed2 ED2 VEE v = {ed2} * v(R, VEE) + {ed2_peak} * v(K, VEE)
Beh2 EH2 VEE v = {eh2} * v(R, VEE) + {eh2_peak} * v(K, VEE)
Bt2 T2 VEE v = {t2} * v(R, VEE) + {t2_peak} * v(K, VEE)
Bfd1 FD1 VEE v = {fd1} * v(R, VEE) + {fd1_peak} * v(K, VEE)
Bfd2 FD2 VEE v = {fd2} * v(R, VEE) + {fd2_peak} * v(K, VEE)
Btd1 TD1 VEE v = {td1} * v(R, VEE) + {td1_peak} * v(K, VEE)
Btd2 TD2 VEE v = {td2} * v(R, VEE) + {td2_peak} * v(K, VEE)
Btdl TDL VEE v = {tdl} * v(R, VEE) + {tdl_peak} * v(K, VEE)

* supply
* {divider_supply} on average, {supply_step} times it higher while CK is high
* than while CK is low
BH H VEE v = 0.5 + 0.5 * tanh((v(CK) - v(CK_N)) / 0.005)
Bsupply VCC VEE i = {divider_supply} * (1 + {supply_step} * (v(H, VEE) - 0.5))
.ends
