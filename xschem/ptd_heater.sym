v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -40 80 40 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VDDA dir=inout}
L 4 80 -20 100 -20 {}
T {VDDA} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VSS dir=inout}
L 4 80 0 100 0 {}
T {VSS} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=in}
L 4 -100 20 -80 20 {}
T {en} -75 14 0 0 0.2 0.2 {}
T {@symname} 0 -60 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
