v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -60 2 0 {name=p_VCC lab=VCC}
C {devices/iopin.sym} 0 60 2 0 {name=p_VEE lab=VEE}
C {devices/ipin.sym} 0 0 0 0 {name=p_VBN lab=VBN}
