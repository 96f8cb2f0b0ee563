v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 140 {}
B 5 97.5 7.5 102.5 12.5 {name=VDDA dir=inout}
L 4 80 10 100 10 {}
T {VDDA} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=VSS dir=inout}
L 4 80 30 100 30 {}
T {VSS} 75 24 0 1 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=en_h dir=in}
L 4 -100 10 -80 10 {}
T {en_h} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=g dir=in}
L 4 -100 30 -80 30 {}
T {g} -75 24 0 0 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=vddsw dir=inout}
L 4 80 50 100 50 {}
T {vddsw} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=por_n dir=out}
L 4 80 70 100 70 {}
T {por_n} 75 64 0 1 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 145 0 0 0.2 0.2 {hcenter=true}
