v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 60 {}
B 5 97.5 7.5 102.5 12.5 {name=VSS dir=inout}
L 4 80 10 100 10 {}
T {VSS} 75 4 0 1 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=hold_h dir=in}
L 4 -100 10 -80 10 {}
T {hold_h} -75 4 0 0 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=y dir=inout}
L 4 80 30 100 30 {}
T {y} 75 24 0 1 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
