* requal_div2_2 stand-in with a PWL value that is not a number, with steady outputs
.subckt requal_div2_2 CK CK_N I I_N Q Q_N VBN VCC VEE
Bi I VEE v = v(VCC) - 0.05
Bin I_N VEE v = v(VCC) - 0.35
Bq Q VEE v = v(VCC) - 0.05
Bqn Q_N VEE v = v(VCC) - 0.35
Vcka CKA VEE pwl(0 0 1u 2.3)
Vcka_n CKA_N VEE pwl(0 0 1u 2.3)
Vel EL VEE pwl(0 0 1u 1.5)
Vckl CKL VEE pwl(0 0 1u 1.6)
Vckl_n CKL_N VEE pwl(0 0 1u 1.6)
Ved1 ED1 VEE pwl(0 0 1u 1.6)
Veh1 EH1 VEE pwl(0 0 1u 1.6)
Vt1 T1 VEE pwl(0 0 1u 0.8)
Ved2 ED2 VEE pwl(0 0 1u 1.6)
Veh2 EH2 VEE pwl(0 0 1u 1.6)
Vt2 T2 VEE pwl(0 0 1u 0.8)
Vfd1 FD1 VEE pwl(0 0 1u 0.6)
Vfd2 FD2 VEE pwl(0 0 1u 0.6)
Vtd1 TD1 VEE pwl(0 0 1u 0.55)
Vtd2 TD2 VEE pwl(0 0 1u half)
Vtdl TDL VEE pwl(0 0 1u 0.6)
Isupply VCC VEE 5m
.ends
