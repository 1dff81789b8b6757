v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Limiting clock stage} 0 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 40 -440 0 0 {name=QL1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 60 -470 0 1 {name=l1 sig_type=std_logic lab=CKA_N}
C {devices/lab_pin.sym} 20 -440 0 0 {name=l2 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 60 -410 0 1 {name=l3 sig_type=std_logic lab=EL}
C {devices/lab_pin.sym} 60 -440 0 1 {name=l4 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 200 -440 0 0 {name=QL2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l5 sig_type=std_logic lab=CKA}
C {devices/lab_pin.sym} 180 -440 0 0 {name=l6 sig_type=std_logic lab=CK_N}
C {devices/lab_pin.sym} 220 -410 0 1 {name=l7 sig_type=std_logic lab=EL}
C {devices/lab_pin.sym} 220 -440 0 1 {name=l8 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 40 -320 0 0 {name=RL1
w=3u
l=3.2u
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 40 -350 0 1 {name=l9 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 40 -290 0 1 {name=l10 sig_type=std_logic lab=CKA_N}
C {sg13g2_pr/rppd.sym} 200 -320 0 0 {name=RL2
w=3u
l=3.2u
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 -350 0 1 {name=l11 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 200 -290 0 1 {name=l12 sig_type=std_logic lab=CKA}
C {sg13g2_pr/rppd.sym} 360 -440 0 0 {name=RDL
w=1.5u
l=3.2u
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 360 -470 0 1 {name=l13 sig_type=std_logic lab=EL}
C {devices/lab_pin.sym} 360 -410 0 1 {name=l14 sig_type=std_logic lab=TDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -320 0 0 {name=TL
l=0.5u
w=60u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -350 0 1 {name=l15 sig_type=std_logic lab=TDL}
C {devices/lab_pin.sym} 320 -320 0 0 {name=l16 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 360 -290 0 1 {name=l17 sig_type=std_logic lab=VEE}
N 360 -320 380 -320 {}
C {devices/lab_pin.sym} 380 -320 0 1 {name=l18 sig_type=std_logic lab=VEE}
T {Clock followers} 520 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 560 -440 0 0 {name=QF1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 580 -470 0 1 {name=l19 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 540 -440 0 0 {name=l20 sig_type=std_logic lab=CKA}
C {devices/lab_pin.sym} 580 -410 0 1 {name=l21 sig_type=std_logic lab=CKL}
C {devices/lab_pin.sym} 580 -440 0 1 {name=l22 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 720 -440 0 0 {name=QF2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 740 -470 0 1 {name=l23 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 700 -440 0 0 {name=l24 sig_type=std_logic lab=CKA_N}
C {devices/lab_pin.sym} 740 -410 0 1 {name=l25 sig_type=std_logic lab=CKL_N}
C {devices/lab_pin.sym} 740 -440 0 1 {name=l26 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 560 -320 0 0 {name=RF1
w=1u
l=5u
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 560 -350 0 1 {name=l27 sig_type=std_logic lab=CKL}
C {devices/lab_pin.sym} 560 -290 0 1 {name=l28 sig_type=std_logic lab=FD1}
C {sg13g2_pr/rppd.sym} 720 -320 0 0 {name=RF2
w=1u
l=5u
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l29 sig_type=std_logic lab=CKL_N}
C {devices/lab_pin.sym} 720 -290 0 1 {name=l30 sig_type=std_logic lab=FD2}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -440 0 0 {name=F1
l=0.5u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -470 0 1 {name=l31 sig_type=std_logic lab=FD1}
C {devices/lab_pin.sym} 840 -440 0 0 {name=l32 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 880 -410 0 1 {name=l33 sig_type=std_logic lab=VEE}
N 880 -440 900 -440 {}
C {devices/lab_pin.sym} 900 -440 0 1 {name=l34 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -320 0 0 {name=F2
l=0.5u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -350 0 1 {name=l35 sig_type=std_logic lab=FD2}
C {devices/lab_pin.sym} 840 -320 0 0 {name=l36 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 880 -290 0 1 {name=l37 sig_type=std_logic lab=VEE}
N 880 -320 900 -320 {}
C {devices/lab_pin.sym} 900 -320 0 1 {name=l38 sig_type=std_logic lab=VEE}
T {Latch 1} 0 -280 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 40 -160 0 0 {name=R1A
w=3u
l=1.5u
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 40 -190 0 1 {name=l39 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 40 -130 0 1 {name=l40 sig_type=std_logic lab=I_N}
C {sg13g2_pr/rppd.sym} 200 -160 0 0 {name=R2A
w=3u
l=1.5u
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 -190 0 1 {name=l41 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 200 -130 0 1 {name=l42 sig_type=std_logic lab=I}
C {sg13g2_pr/npn13G2.sym} 360 -160 0 0 {name=QD1A
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 380 -190 0 1 {name=l43 sig_type=std_logic lab=I_N}
C {devices/lab_pin.sym} 340 -160 0 0 {name=l44 sig_type=std_logic lab=Q_N}
C {devices/lab_pin.sym} 380 -130 0 1 {name=l45 sig_type=std_logic lab=ED1}
C {devices/lab_pin.sym} 380 -160 0 1 {name=l46 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 520 -160 0 0 {name=QD2A
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 540 -190 0 1 {name=l47 sig_type=std_logic lab=I}
C {devices/lab_pin.sym} 500 -160 0 0 {name=l48 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 540 -130 0 1 {name=l49 sig_type=std_logic lab=ED1}
C {devices/lab_pin.sym} 540 -160 0 1 {name=l50 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 680 -160 0 0 {name=QH1A
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 700 -190 0 1 {name=l51 sig_type=std_logic lab=I_N}
C {devices/lab_pin.sym} 660 -160 0 0 {name=l52 sig_type=std_logic lab=I}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l53 sig_type=std_logic lab=EH1}
C {devices/lab_pin.sym} 700 -160 0 1 {name=l54 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 840 -160 0 0 {name=QH2A
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 860 -190 0 1 {name=l55 sig_type=std_logic lab=I}
C {devices/lab_pin.sym} 820 -160 0 0 {name=l56 sig_type=std_logic lab=I_N}
C {devices/lab_pin.sym} 860 -130 0 1 {name=l57 sig_type=std_logic lab=EH1}
C {devices/lab_pin.sym} 860 -160 0 1 {name=l58 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 360 -40 0 0 {name=QC1A
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 380 -70 0 1 {name=l59 sig_type=std_logic lab=ED1}
C {devices/lab_pin.sym} 340 -40 0 0 {name=l60 sig_type=std_logic lab=CKL}
C {devices/lab_pin.sym} 380 -10 0 1 {name=l61 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 380 -40 0 1 {name=l62 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 520 -40 0 0 {name=QC2A
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 540 -70 0 1 {name=l63 sig_type=std_logic lab=EH1}
C {devices/lab_pin.sym} 500 -40 0 0 {name=l64 sig_type=std_logic lab=CKL_N}
C {devices/lab_pin.sym} 540 -10 0 1 {name=l65 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 540 -40 0 1 {name=l66 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 680 -40 0 0 {name=RT1
w=4.5u
l=1u
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 680 -70 0 1 {name=l67 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 680 -10 0 1 {name=l68 sig_type=std_logic lab=TD1}
C {sg13g2_pr/rppd.sym} 840 -40 0 0 {name=REE1
w=0.5u
l=3.5u
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 840 -70 0 1 {name=l69 sig_type=std_logic lab=EH1}
C {devices/lab_pin.sym} 840 -10 0 1 {name=l70 sig_type=std_logic lab=ED1}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -40 0 0 {name=T1
l=0.5u
w=128u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -70 0 1 {name=l71 sig_type=std_logic lab=TD1}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l72 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 60 -10 0 1 {name=l73 sig_type=std_logic lab=VEE}
N 60 -40 80 -40 {}
C {devices/lab_pin.sym} 80 -40 0 1 {name=l74 sig_type=std_logic lab=VEE}
T {Latch 2} 0 120 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 40 240 0 0 {name=R1B
w=3u
l=1.5u
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 40 210 0 1 {name=l75 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 40 270 0 1 {name=l76 sig_type=std_logic lab=Q_N}
C {sg13g2_pr/rppd.sym} 200 240 0 0 {name=R2B
w=3u
l=1.5u
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 210 0 1 {name=l77 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 200 270 0 1 {name=l78 sig_type=std_logic lab=Q}
C {sg13g2_pr/npn13G2.sym} 360 240 0 0 {name=QD1B
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 380 210 0 1 {name=l79 sig_type=std_logic lab=Q_N}
C {devices/lab_pin.sym} 340 240 0 0 {name=l80 sig_type=std_logic lab=I}
C {devices/lab_pin.sym} 380 270 0 1 {name=l81 sig_type=std_logic lab=ED2}
C {devices/lab_pin.sym} 380 240 0 1 {name=l82 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 520 240 0 0 {name=QD2B
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 540 210 0 1 {name=l83 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 500 240 0 0 {name=l84 sig_type=std_logic lab=I_N}
C {devices/lab_pin.sym} 540 270 0 1 {name=l85 sig_type=std_logic lab=ED2}
C {devices/lab_pin.sym} 540 240 0 1 {name=l86 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 680 240 0 0 {name=QH1B
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 700 210 0 1 {name=l87 sig_type=std_logic lab=Q_N}
C {devices/lab_pin.sym} 660 240 0 0 {name=l88 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 700 270 0 1 {name=l89 sig_type=std_logic lab=EH2}
C {devices/lab_pin.sym} 700 240 0 1 {name=l90 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 840 240 0 0 {name=QH2B
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 860 210 0 1 {name=l91 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 820 240 0 0 {name=l92 sig_type=std_logic lab=Q_N}
C {devices/lab_pin.sym} 860 270 0 1 {name=l93 sig_type=std_logic lab=EH2}
C {devices/lab_pin.sym} 860 240 0 1 {name=l94 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 360 360 0 0 {name=QC1B
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 380 330 0 1 {name=l95 sig_type=std_logic lab=ED2}
C {devices/lab_pin.sym} 340 360 0 0 {name=l96 sig_type=std_logic lab=CKL_N}
C {devices/lab_pin.sym} 380 390 0 1 {name=l97 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 380 360 0 1 {name=l98 sig_type=std_logic lab=VEE}
C {sg13g2_pr/npn13G2.sym} 520 360 0 0 {name=QC2B
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 540 330 0 1 {name=l99 sig_type=std_logic lab=EH2}
C {devices/lab_pin.sym} 500 360 0 0 {name=l100 sig_type=std_logic lab=CKL}
C {devices/lab_pin.sym} 540 390 0 1 {name=l101 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 540 360 0 1 {name=l102 sig_type=std_logic lab=VEE}
C {sg13g2_pr/rppd.sym} 680 360 0 0 {name=RT2
w=4.5u
l=1u
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 680 330 0 1 {name=l103 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 680 390 0 1 {name=l104 sig_type=std_logic lab=TD2}
C {sg13g2_pr/rppd.sym} 840 360 0 0 {name=REE2
w=0.5u
l=3.5u
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 840 330 0 1 {name=l105 sig_type=std_logic lab=EH2}
C {devices/lab_pin.sym} 840 390 0 1 {name=l106 sig_type=std_logic lab=ED2}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 360 0 0 {name=T2
l=0.5u
w=128u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 330 0 1 {name=l107 sig_type=std_logic lab=TD2}
C {devices/lab_pin.sym} 20 360 0 0 {name=l108 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 60 390 0 1 {name=l109 sig_type=std_logic lab=VEE}
N 60 360 80 360 {}
C {devices/lab_pin.sym} 80 360 0 1 {name=l110 sig_type=std_logic lab=VEE}
T {VBN decoupling} 1040 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -440 0 0 {name=MC1
l=4.5u
w=28.4u
ng=4
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -470 0 1 {name=l111 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 1060 -440 0 0 {name=l112 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1100 -410 0 1 {name=l113 sig_type=std_logic lab=VEE}
N 1100 -440 1120 -440 {}
C {devices/lab_pin.sym} 1120 -440 0 1 {name=l114 sig_type=std_logic lab=VEE}
T {Pins} 1040 200 0 0 0.4 0.4 {}
C {devices/ipin.sym} 1100 240 0 0 {name=p_CK lab=CK}
C {devices/ipin.sym} 1100 280 0 0 {name=p_CK_N lab=CK_N}
C {devices/opin.sym} 1100 320 0 0 {name=p_I lab=I}
C {devices/opin.sym} 1100 360 0 0 {name=p_I_N lab=I_N}
C {devices/opin.sym} 1100 400 0 0 {name=p_Q lab=Q}
C {devices/opin.sym} 1100 440 0 0 {name=p_Q_N lab=Q_N}
C {devices/ipin.sym} 1100 480 0 0 {name=p_VBN lab=VBN}
C {devices/iopin.sym} 1100 520 0 0 {name=p_VCC lab=VCC}
C {devices/iopin.sym} 1100 560 0 0 {name=p_VEE lab=VEE}
