v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -80 90 -80 {}
L 4 -90 80 90 80 {}
L 4 -90 -80 -90 80 {}
L 4 90 -80 90 80 {}
L 4 -110 -50 -90 -50 {}
L 4 -110 -30 -90 -30 {}
L 4 90 -50 110 -50 {}
L 4 90 -30 110 -30 {}
L 4 90 -10 110 -10 {}
L 4 90 10 110 10 {}
L 4 -110 50 -90 50 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -112.5 -52.5 -107.5 -47.5 {name=CK dir=in}
B 5 -112.5 -32.5 -107.5 -27.5 {name=CK_N dir=in}
B 5 107.5 -52.5 112.5 -47.5 {name=I dir=out}
B 5 107.5 -32.5 112.5 -27.5 {name=I_N dir=out}
B 5 107.5 -12.5 112.5 -7.5 {name=Q dir=out}
B 5 107.5 7.5 112.5 12.5 {name=Q_N dir=out}
B 5 -112.5 47.5 -107.5 52.5 {name=VBN dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VCC dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VEE dir=inout}
T {CK} -85 -56.5 0 0 0.2 0.2 {}
T {CK_N} -85 -36.5 0 0 0.2 0.2 {}
T {I} 85 -56.5 0 1 0.2 0.2 {}
T {I_N} 85 -36.5 0 1 0.2 0.2 {}
T {Q} 85 -16.5 0 1 0.2 0.2 {}
T {Q_N} 85 3.5 0 1 0.2 0.2 {}
T {VBN} -85 43.5 0 0 0.2 0.2 {}
T {VCC} 0 -77 0 0 0.2 0.2 {hcenter=true}
T {VEE} 0 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 22 0 0 0.25 0.25 {hcenter=true}
T {@name} -90 -97 0 0 0.2 0.2 {}
