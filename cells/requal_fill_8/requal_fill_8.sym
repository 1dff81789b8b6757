v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -40 90 -40 {}
L 4 -90 40 90 40 {}
L 4 -90 -40 -90 40 {}
L 4 90 -40 90 40 {}
L 4 -110 20 -90 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VCC dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VEE dir=inout}
B 5 -112.5 17.5 -107.5 22.5 {name=VBN dir=in}
T {VCC} 0 -37 0 0 0.2 0.2 {hcenter=true}
T {VEE} 0 24 0 0 0.2 0.2 {hcenter=true}
T {VBN} -85 13.5 0 0 0.2 0.2 {}
T {@symname} 0 -18 0 0 0.25 0.25 {hcenter=true}
T {@name} -90 -57 0 0 0.2 0.2 {}
