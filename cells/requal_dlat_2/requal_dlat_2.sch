v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loads} 820 -420 0 0 0.4 0.4 {}
T {Data and hold pairs} 820 -300 0 0 0.4 0.4 {}
T {Clock pair} 820 -150 0 0 0.4 0.4 {}
T {Tail} 460 0 0 0 0.4 0.4 {}
T {Clock followers} -300 -260 0 0 0.4 0.4 {}
T {Decoupling} 1200 -50 0 0 0.4 0.4 {}
N 0 -450 100 -450 {}
N 100 -450 700 -450 {}
N 100 -450 100 -430 {}
N 700 -450 700 -430 {}
N 100 -370 100 -340 {}
N 100 -340 100 -310 {}
N 100 -340 300 -340 {}
N 300 -340 300 -310 {}
N 0 -340 100 -340 {}
N 700 -370 700 -340 {}
N 700 -340 700 -310 {}
N 500 -340 700 -340 {}
N 500 -340 500 -310 {}
N 700 -340 800 -340 {}
N 100 -280 140 -280 {}
N 300 -280 340 -280 {}
N 500 -280 460 -280 {}
N 700 -280 660 -280 {}
N 0 -280 60 -280 {}
N 740 -280 800 -280 {}
N 260 -280 220 -280 {}
N 540 -280 580 -280 {}
N 100 -250 100 -200 {}
N 100 -200 200 -200 {}
N 200 -200 200 -160 {}
N 700 -250 700 -220 {}
N 300 -250 300 -220 {}
N 500 -250 500 -220 {}
N 300 -220 500 -220 {}
N 600 -160 600 -190 {}
N 160 -130 130 -130 {}
N 640 -130 670 -130 {}
N 200 -130 240 -130 {}
N 600 -130 560 -130 {}
N 200 -100 200 -70 {}
N 600 -100 600 -70 {}
N 200 -70 400 -70 {}
N 400 -70 600 -70 {}
N 400 -10 400 20 {}
N 400 20 400 50 {}
N 0 50 400 50 {}
N 360 -10 300 -10 {}
N -180 -170 -180 -200 {}
N -220 -140 -280 -140 {}
N -180 -140 -140 -140 {}
N -180 -110 -180 -80 {}
N -180 -80 -120 -80 {}
N -180 -20 -180 10 {}
N -180 40 -180 70 {}
N -180 70 -180 100 {}
N -220 40 -250 40 {}
N 980 -170 980 -200 {}
N 1020 -140 1080 -140 {}
N 980 -140 940 -140 {}
N 980 -110 980 -80 {}
N 980 -80 920 -80 {}
N 980 -20 980 10 {}
N 980 40 980 70 {}
N 980 70 980 100 {}
N 1020 40 1050 40 {}
N 1180 40 1240 40 {}
N 1280 10 1280 -20 {}
N 1280 40 1280 70 {}
N 1280 70 1280 100 {}
N 1340 40 1400 40 {}
N 1440 10 1440 -20 {}
N 1440 40 1440 70 {}
N 1440 70 1440 100 {}
C {devices/ipin.sym} 0 -280 0 0 {name=p_D lab=D}
C {devices/ipin.sym} 800 -280 2 0 {name=p_D_N lab=D_N}
C {devices/ipin.sym} -280 -140 0 0 {name=p_CK lab=CK}
C {devices/ipin.sym} 1080 -140 2 0 {name=p_CK_N lab=CK_N}
C {devices/opin.sym} 800 -340 0 0 {name=p_Q lab=Q}
C {devices/opin.sym} 0 -340 2 0 {name=p_Q_N lab=Q_N}
C {devices/ipin.sym} 300 -10 0 0 {name=p_VBN lab=VBN}
C {devices/iopin.sym} 0 -450 2 0 {name=p_VCC lab=VCC}
C {devices/iopin.sym} 0 50 2 0 {name=p_VEE lab=VEE}
C {sg13g2_pr/rppd.sym} 100 -400 0 1 {name=R1
w=3u
l=1.5u
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 700 -400 0 0 {name=R2
w=3u
l=1.5u
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 80 -280 0 0 {name=QD1
model=npn13G2
spiceprefix=X
Nx=2
}
C {sg13g2_pr/npn13G2.sym} 280 -280 0 0 {name=QH1
model=npn13G2
spiceprefix=X
Nx=2
}
C {sg13g2_pr/npn13G2.sym} 520 -280 0 1 {name=QH2
model=npn13G2
spiceprefix=X
Nx=2
}
C {sg13g2_pr/npn13G2.sym} 720 -280 0 1 {name=QD2
model=npn13G2
spiceprefix=X
Nx=2
}
C {sg13g2_pr/npn13G2.sym} 180 -130 0 0 {name=QC1
model=npn13G2
spiceprefix=X
Nx=2
}
C {sg13g2_pr/npn13G2.sym} 620 -130 0 1 {name=QC2
model=npn13G2
spiceprefix=X
Nx=2
}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -10 0 0 {name=T
l=0.5u
w=128u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RT
w=4.5u
l=1u
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 400 -150 0 0 {name=REE
w=0.5u
l=3.5u
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} -200 -140 0 0 {name=QF1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1000 -140 0 1 {name=QF2
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} -180 -50 0 1 {name=RF1
w=1u
l=5u
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 980 -50 0 0 {name=RF2
w=1u
l=5u
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 40 0 0 {name=F1
l=0.5u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 40 0 1 {name=F2
l=0.5u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -280 0 1 {name=l1 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 340 -280 0 1 {name=l2 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 460 -280 0 0 {name=l3 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 660 -280 0 0 {name=l4 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l5 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 580 -280 0 1 {name=l6 sig_type=std_logic lab=Q_N}
C {devices/lab_pin.sym} 700 -220 0 1 {name=l7 sig_type=std_logic lab=ED}
C {devices/lab_pin.sym} 600 -190 0 1 {name=l8 sig_type=std_logic lab=EH}
C {devices/lab_wire.sym} 150 -200 0 0 {name=l9 sig_type=std_logic lab=ED}
C {devices/lab_wire.sym} 400 -220 0 0 {name=l10 sig_type=std_logic lab=EH}
C {devices/lab_pin.sym} 130 -130 0 0 {name=l11 sig_type=std_logic lab=CKL}
C {devices/lab_pin.sym} 670 -130 0 1 {name=l12 sig_type=std_logic lab=CKL_N}
C {devices/lab_pin.sym} 240 -130 0 1 {name=l13 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 560 -130 0 0 {name=l14 sig_type=std_logic lab=VEE}
C {devices/lab_wire.sym} 300 -70 0 0 {name=l15 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} -180 -200 0 0 {name=l16 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} -140 -140 0 1 {name=l17 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} -120 -80 0 1 {name=l18 sig_type=std_logic lab=CKL}
C {devices/lab_wire.sym} -180 -5 3 0 {name=l19 sig_type=std_logic lab=FD1}
C {devices/lab_pin.sym} -180 100 0 0 {name=l20 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} -250 40 0 0 {name=l21 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 980 -200 0 1 {name=l22 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 940 -140 0 0 {name=l23 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 920 -80 0 0 {name=l24 sig_type=std_logic lab=CKL_N}
C {devices/lab_wire.sym} 980 -5 3 0 {name=l25 sig_type=std_logic lab=FD2}
C {devices/lab_pin.sym} 980 100 0 1 {name=l26 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 1050 40 0 1 {name=l27 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 40 0 0 {name=MC1
l=2.7u
w=20.7u
ng=2
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 40 0 0 {name=l28 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1280 -20 0 1 {name=l29 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 1280 100 0 1 {name=l30 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 40 0 0 {name=MC2
l=2u
w=9.4u
ng=2
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 40 0 0 {name=l31 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1440 -20 0 1 {name=l32 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 1440 100 0 1 {name=l33 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 400 -40 0 1 {name=l34 sig_type=std_logic lab=TD}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l35 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 520 30 0 0 {name=l36 sig_type=std_logic lab=TD}
C {devices/lab_pin.sym} 400 -180 0 0 {name=l37 sig_type=std_logic lab=EH}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l38 sig_type=std_logic lab=ED}
