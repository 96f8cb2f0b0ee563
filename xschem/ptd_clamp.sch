v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -200 0 40 0 {}
N -200 140 80 140 {}
N 80 -140 80 -30 {}
N 80 -140 200 -140 {}
N 80 0 100 0 {}
N 80 30 80 140 {}
N 80 30 100 30 {}
N 100 0 100 30 {}
C {iopin.sym} -200 140 0 0 {name=p3 lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p1 lab=hold_h}
C {iopin.sym} 200 -140 0 0 {name=p2 lab=y}
T {ptd_clamp: holds an output pin y low while hold_h (VDDA level) is high, that is} -380 -380 0 0 0.3 0.3 {}
T {while the logic rail vddsw is off. A pin only needs holding against leakage, so the clamp is weak.} -380 -358 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 0 0 0 {name=MCL l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv, gate at VDDA. Long: sinks only 4 uA, so} 105 -12 0 0 0.18 0.18 {}
T {19 pins driven high while the rail wakes} 105 2 0 0 0.18 0.18 {}
T {(hold_h still high) load the header little;} 105 16 0 0 0.18 0.18 {}
T {off leakage under 1 pA at ff_hot} 105 30 0 0 0.18 0.18 {}
