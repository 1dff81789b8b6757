v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Load} 620 -250 0 0 0.4 0.4 {}
T {Pair} 620 -120 0 0 0.4 0.4 {}
T {Degeneration} 620 -10 0 0 0.4 0.4 {}
T {Tail} 620 110 0 0 0.4 0.4 {}
T {Decoupling} 740 20 0 0 0.4 0.4 {}
N 0 -300 100 -300 {}
N 100 -300 400 -300 {}
N 100 -300 100 -260 {}
N 400 -300 400 -260 {}
N 100 -200 100 -170 {}
N 100 -170 100 -130 {}
N 400 -200 400 -170 {}
N 400 -170 400 -130 {}
N 0 -170 100 -170 {}
N 400 -170 500 -170 {}
N 0 -100 60 -100 {}
N 440 -100 500 -100 {}
N 100 -100 140 -100 {}
N 360 -100 400 -100 {}
N 100 -70 100 -40 {}
N 400 -70 400 -40 {}
N 100 -40 250 -40 {}
N 250 -40 400 -40 {}
N 250 -40 250 -20 {}
N 250 40 250 90 {}
N 0 120 210 120 {}
N 250 120 250 150 {}
N 250 150 250 200 {}
N 0 200 250 200 {}
N 720 150 780 150 {}
N 820 120 820 90 {}
N 820 150 820 180 {}
N 820 180 820 210 {}
N 880 150 940 150 {}
N 980 120 980 90 {}
N 980 150 980 180 {}
N 980 180 980 210 {}
N 1040 150 1100 150 {}
N 1140 120 1140 90 {}
N 1140 150 1140 180 {}
N 1140 180 1140 210 {}
C {devices/ipin.sym} 0 -100 0 0 {name=p_A lab=A}
C {devices/ipin.sym} 500 -100 2 0 {name=p_A_N lab=A_N}
C {devices/opin.sym} 500 -170 0 0 {name=p_Y lab=Y}
C {devices/opin.sym} 0 -170 2 0 {name=p_Y_N lab=Y_N}
C {devices/ipin.sym} 0 120 0 0 {name=p_VBN lab=VBN}
C {devices/iopin.sym} 0 -300 2 0 {name=p_VCC lab=VCC}
C {devices/iopin.sym} 0 200 2 0 {name=p_VEE lab=VEE}
C {sg13g2_pr/npn13G2.sym} 80 -100 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=2
}
C {sg13g2_pr/npn13G2.sym} 420 -100 0 1 {name=Q2
model=npn13G2
spiceprefix=X
Nx=2
}
C {sg13g2_pr/rppd.sym} 100 -230 0 1 {name=R1
w=3u
l=1.5u
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 400 -230 0 0 {name=R2
w=3u
l=1.5u
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 250 10 0 0 {name=RD
w=3u
l=3.2u
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 120 0 0 {name=T
l=0.5u
w=120u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -100 0 1 {name=l1 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 360 -100 0 0 {name=l2 sig_type=std_logic lab=VEE}
C {devices/lab_wire.sym} 180 -40 0 0 {name=l3 sig_type=std_logic lab=E}
C {devices/lab_wire.sym} 250 65 0 0 {name=l4 sig_type=std_logic lab=TD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MC1
l=2.8u
w=15.45u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 150 0 0 {name=l5 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 90 0 1 {name=l6 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 820 210 0 1 {name=l7 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 150 0 0 {name=MC2
l=3.4u
w=7.1u
ng=2
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 150 0 0 {name=l8 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 980 90 0 1 {name=l9 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 980 210 0 1 {name=l10 sig_type=std_logic lab=VEE}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 150 0 0 {name=MC3
l=2.8u
w=3.65u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 150 0 0 {name=l11 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1140 90 0 1 {name=l12 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 1140 210 0 1 {name=l13 sig_type=std_logic lab=VEE}
