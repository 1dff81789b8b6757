v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 -70 40 70 40 {}
L 4 -70 -40 -70 40 {}
L 4 70 -40 70 40 {}
L 4 70 0 90 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 87.5 -2.5 92.5 2.5 {name=VBN dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VCC dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VEE dir=inout}
T {VBN} 65 -6.5 0 1 0.2 0.2 {}
T {VCC} 0 -37 0 0 0.2 0.2 {hcenter=true}
T {VEE} 0 24 0 0 0.2 0.2 {hcenter=true}
T {@symname} -64 -10 0 0 0.25 0.25 {}
T {@name} -70 -57 0 0 0.2 0.2 {}
