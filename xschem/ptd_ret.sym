v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 280 {}
B 5 97.5 7.5 102.5 12.5 {name=VDDA dir=inout}
L 4 80 10 100 10 {}
T {VDDA} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=VSS dir=inout}
L 4 80 30 100 30 {}
T {VSS} 75 24 0 1 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=d7 dir=in}
L 4 -100 10 -80 10 {}
T {d7} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=d6 dir=in}
L 4 -100 30 -80 30 {}
T {d6} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=d5 dir=in}
L 4 -100 50 -80 50 {}
T {d5} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=d4 dir=in}
L 4 -100 70 -80 70 {}
T {d4} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=d3 dir=in}
L 4 -100 90 -80 90 {}
T {d3} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=d2 dir=in}
L 4 -100 110 -80 110 {}
T {d2} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=d1 dir=in}
L 4 -100 130 -80 130 {}
T {d1} -75 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=d0 dir=in}
L 4 -100 150 -80 150 {}
T {d0} -75 144 0 0 0.2 0.2 {}
B 5 -102.5 167.5 -97.5 172.5 {name=we dir=in}
L 4 -100 170 -80 170 {}
T {we} -75 164 0 0 0.2 0.2 {}
B 5 -102.5 187.5 -97.5 192.5 {name=v0d dir=in}
L 4 -100 190 -80 190 {}
T {v0d} -75 184 0 0 0.2 0.2 {}
B 5 -102.5 207.5 -97.5 212.5 {name=v0we dir=in}
L 4 -100 210 -80 210 {}
T {v0we} -75 204 0 0 0.2 0.2 {}
B 5 -102.5 227.5 -97.5 232.5 {name=clr_h dir=in}
L 4 -100 230 -80 230 {}
T {clr_h} -75 224 0 0 0.2 0.2 {}
B 5 -102.5 247.5 -97.5 252.5 {name=alive_h dir=in}
L 4 -100 250 -80 250 {}
T {alive_h} -75 244 0 0 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=q7 dir=out}
L 4 80 50 100 50 {}
T {q7} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=q6 dir=out}
L 4 80 70 100 70 {}
T {q6} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=q5 dir=out}
L 4 80 90 100 90 {}
T {q5} 75 84 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=q4 dir=out}
L 4 80 110 100 110 {}
T {q4} 75 104 0 1 0.2 0.2 {}
B 5 97.5 127.5 102.5 132.5 {name=q3 dir=out}
L 4 80 130 100 130 {}
T {q3} 75 124 0 1 0.2 0.2 {}
B 5 97.5 147.5 102.5 152.5 {name=q2 dir=out}
L 4 80 150 100 150 {}
T {q2} 75 144 0 1 0.2 0.2 {}
B 5 97.5 167.5 102.5 172.5 {name=q1 dir=out}
L 4 80 170 100 170 {}
T {q1} 75 164 0 1 0.2 0.2 {}
B 5 97.5 187.5 102.5 192.5 {name=q0 dir=out}
L 4 80 190 100 190 {}
T {q0} 75 184 0 1 0.2 0.2 {}
B 5 97.5 207.5 102.5 212.5 {name=v0q dir=out}
L 4 80 210 100 210 {}
T {v0q} 75 204 0 1 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 285 0 0 0.2 0.2 {hcenter=true}
