v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -90 80 90 {}
B 5 97.5 -72.5 102.5 -67.5 {name=VDDA dir=inout}
L 4 80 -70 100 -70 {}
T {VDDA} 75 -76 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=VSS dir=inout}
L 4 80 -50 100 -50 {}
T {VSS} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=VREF dir=inout}
L 4 80 -30 100 -30 {}
T {VREF} 75 -36 0 1 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vbn dir=in}
L 4 -100 -10 -80 -10 {}
T {vbn} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vbp dir=in}
L 4 -100 10 -80 10 {}
T {vbp} -75 4 0 0 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=vhi dir=out}
L 4 80 30 100 30 {}
T {vhi} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=vlo dir=out}
L 4 80 50 100 50 {}
T {vlo} 75 44 0 1 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=aon dir=in}
L 4 -100 70 -80 70 {}
T {aon} -75 64 0 0 0.2 0.2 {}
T {@symname} 0 -110 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 95 0 0 0.2 0.2 {hcenter=true}
