v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -80 80 80 {}
B 5 97.5 -62.5 102.5 -57.5 {name=VDDA dir=inout}
L 4 80 -60 100 -60 {}
T {VDDA} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VSS dir=inout}
L 4 80 -40 100 -40 {}
T {VSS} 75 -46 0 1 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
L 4 -100 -20 -80 -20 {}
T {inp} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=in}
L 4 -100 0 -80 0 {}
T {inn} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vbn dir=in}
L 4 -100 20 -80 20 {}
T {vbn} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=aon dir=in}
L 4 -100 40 -80 40 {}
T {aon} -75 34 0 0 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=o_n dir=out}
L 4 80 60 100 60 {}
T {o_n} 75 54 0 1 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
