v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Core mirror} -120 -320 0 0 0.4 0.4 {}
T {Bandgap core} -40 420 0 0 0.4 0.4 {}
T {Error amplifier} 610 120 0 0 0.4 0.4 {}
T {Start-up} 1040 120 0 0 0.4 0.4 {}
T {Output and decoupling} 1380 120 0 0 0.4 0.4 {}
N -120 -440 1420 -440 {}
N 100 -330 100 -440 {}
N 100 -300 100 -330 {}
N 300 -330 300 -440 {}
N 300 -300 300 -330 {}
N 140 -300 260 -300 {}
N 200 -300 200 -360 {}
N 100 -270 100 230 {}
N 60 260 60 200 {}
N 60 200 100 200 {}
N -40 230 -40 150 {}
N -40 150 100 150 {}
N 100 290 100 310 {}
N 100 260 160 260 {}
N -40 290 -40 310 {}
N 300 -270 300 300 {}
N 300 360 300 380 {}
N 300 -160 440 -160 {}
N 440 -160 440 140 {}
N 440 200 440 230 {}
N 400 260 400 215 {}
N 400 215 440 215 {}
N 440 290 440 310 {}
N 440 260 500 260 {}
N 750 -330 750 -440 {}
N 750 -300 750 -330 {}
N 750 -270 750 -220 {}
N 650 -220 850 -220 {}
N 650 -190 650 -220 {}
N 850 -190 850 -220 {}
N 650 -160 650 -190 {}
N 850 -160 850 -190 {}
N 650 -130 650 -10 {}
N 690 20 810 20 {}
N 690 20 690 -40 {}
N 690 -40 650 -40 {}
N 850 -130 850 -10 {}
N 650 20 650 50 {}
N 650 50 650 70 {}
N 850 20 850 50 {}
N 850 50 850 70 {}
N 1100 -330 1100 -440 {}
N 1100 -300 1100 -330 {}
N 1100 -140 1160 -140 {}
N 1100 0 1160 0 {}
N 1100 30 1100 50 {}
N 1100 -270 1100 -170 {}
N 1100 -110 1100 -30 {}
N 1240 -140 1240 -220 {}
N 1240 -220 1100 -220 {}
N 1280 -170 1280 -230 {}
N 1280 -140 1280 -110 {}
N 1280 -110 1280 -90 {}
N 1420 -330 1420 -440 {}
N 1420 -300 1420 -330 {}
N 1420 -270 1420 -10 {}
N 1460 20 1540 20 {}
N 1460 20 1460 -40 {}
N 1460 -40 1420 -40 {}
N 1420 -160 1500 -160 {}
N 1420 20 1420 50 {}
N 1420 50 1420 70 {}
N 1580 20 1580 50 {}
N 1580 50 1580 70 {}
N 1580 -10 1580 -40 {}
C {devices/opin.sym} 1500 -160 0 0 {name=p_VBN lab=VBN}
C {devices/iopin.sym} -120 -440 2 0 {name=p_VCC lab=VCC}
C {devices/iopin.sym} -120 440 2 0 {name=p_VEE lab=VEE}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -300 0 1 {name=P1
l=1u
w=2.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -300 0 0 {name=P2
l=1u
w=2.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=P3
l=1u
w=2.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/npn13G2.sym} 80 260 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 420 260 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=8
}
C {sg13g2_pr/rppd.sym} 440 170 0 0 {name=RP
w=0.5u
l=5.5u
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -40 260 0 1 {name=RC1
w=0.5u
l=35u
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 300 330 0 1 {name=RC2
w=0.5u
l=35u
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_pmos.sym} 730 -300 0 0 {name=P4
l=5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 -160 0 0 {name=P5
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 870 -160 0 1 {name=P6
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 670 20 0 1 {name=N1
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 830 20 0 0 {name=N2
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -300 0 0 {name=P8
l=5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -140 0 0 {name=N3
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/npn13G2.sym} 1080 0 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=2
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -140 0 0 {name=N4
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 20 0 1 {name=M6
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 20 0 0 {name=MC
l=5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -360 0 1 {name=l1 sig_type=std_logic lab=PG}
C {devices/lab_wire.sym} 40 150 0 0 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 100 310 0 0 {name=l3 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 160 260 0 1 {name=l4 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} -40 310 0 1 {name=l5 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 300 380 0 1 {name=l6 sig_type=std_logic lab=VEE}
C {devices/lab_wire.sym} 380 -160 0 0 {name=l7 sig_type=std_logic lab=B}
C {devices/lab_wire.sym} 425 215 0 0 {name=l8 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 440 310 0 0 {name=l9 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 500 260 0 1 {name=l10 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 710 -300 0 0 {name=l11 sig_type=std_logic lab=VEE}
C {devices/lab_wire.sym} 810 -220 0 0 {name=l12 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 610 -160 0 0 {name=l13 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 890 -160 0 1 {name=l14 sig_type=std_logic lab=A}
C {devices/lab_wire.sym} 650 -80 0 0 {name=l15 sig_type=std_logic lab=D1}
C {devices/lab_wire.sym} 850 -80 0 0 {name=l16 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 650 70 0 1 {name=l17 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 850 70 0 1 {name=l18 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 1060 -300 0 0 {name=l19 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 1060 -140 0 0 {name=l20 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 1160 -140 0 1 {name=l21 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l22 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l23 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 1100 50 0 1 {name=l24 sig_type=std_logic lab=VEE}
C {devices/lab_wire.sym} 1100 -70 0 0 {name=l25 sig_type=std_logic lab=C3}
C {devices/lab_wire.sym} 1170 -220 0 0 {name=l26 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1280 -230 0 1 {name=l27 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1280 -90 0 1 {name=l28 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l29 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l30 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 1580 70 0 1 {name=l31 sig_type=std_logic lab=VEE}
C {devices/lab_pin.sym} 1580 -40 0 1 {name=l32 sig_type=std_logic lab=VEE}
