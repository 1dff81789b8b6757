v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -60 90 -60 {}
L 4 -90 60 90 60 {}
L 4 -90 -60 -90 60 {}
L 4 90 -60 90 60 {}
L 4 -110 -30 -90 -30 {}
L 4 -110 -10 -90 -10 {}
L 4 90 -30 110 -30 {}
L 4 90 -10 110 -10 {}
L 4 -110 30 -90 30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -112.5 -32.5 -107.5 -27.5 {name=A dir=in}
B 5 -112.5 -12.5 -107.5 -7.5 {name=A_N dir=in}
B 5 107.5 -32.5 112.5 -27.5 {name=Y dir=out}
B 5 107.5 -12.5 112.5 -7.5 {name=Y_N dir=out}
B 5 -112.5 27.5 -107.5 32.5 {name=VBN dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VCC dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VEE dir=inout}
T {A} -85 -36.5 0 0 0.2 0.2 {}
T {A_N} -85 -16.5 0 0 0.2 0.2 {}
T {Y} 85 -36.5 0 1 0.2 0.2 {}
T {Y_N} 85 -16.5 0 1 0.2 0.2 {}
T {VBN} -85 23.5 0 0 0.2 0.2 {}
T {VCC} 0 -57 0 0 0.2 0.2 {hcenter=true}
T {VEE} 0 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 2 0 0 0.25 0.25 {hcenter=true}
T {@name} -90 -77 0 0 0.2 0.2 {}
