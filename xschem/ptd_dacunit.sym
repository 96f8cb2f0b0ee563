v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -20 20 -20 {}
L 4 -20 20 20 20 {}
L 4 -20 -20 -20 20 {}
L 4 20 -20 20 20 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
L 4 -40 0 -20 0 {}
L 4 0 -12 0 12 {}
L 4 -5 5 0 12 {}
L 4 5 5 0 12 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDDA dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=vbp dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=d dir=inout}
T {VDDA} 4 -38 0 0 0.1 0.1 {layer=7}
T {vbp} -38 -10 0 0 0.1 0.1 {layer=7}
T {d} 4 28 0 0 0.1 0.1 {layer=7}
T {@name} 25 -35 0 0 0.2 0.2 {}
T {0.5u/20u} 25 -12 0 0 0.15 0.15 {}
T {@symname} 25 22 0 0 0.15 0.15 {}
