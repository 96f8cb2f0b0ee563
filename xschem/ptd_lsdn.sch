v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -200 -300 -140 -300 {}
N -200 -200 120 -200 {}
N -200 0 80 0 {}
N -200 200 120 200 {}
N 80 -100 80 0 {}
N 80 0 80 100 {}
N 120 -200 120 -130 {}
N 120 -200 400 -200 {}
N 120 -130 140 -130 {}
N 120 -100 140 -100 {}
N 120 -70 120 0 {}
N 120 0 120 70 {}
N 120 0 200 0 {}
N 120 100 140 100 {}
N 120 130 120 200 {}
N 120 130 140 130 {}
N 120 200 400 200 {}
N 140 -130 140 -100 {}
N 140 100 140 130 {}
N 200 0 360 0 {}
N 360 -100 360 0 {}
N 360 0 360 100 {}
N 400 -200 400 -130 {}
N 400 -200 440 -200 {}
N 400 -130 420 -130 {}
N 400 -100 420 -100 {}
N 400 -70 400 0 {}
N 400 0 400 70 {}
N 400 0 520 0 {}
N 400 100 420 100 {}
N 400 130 400 200 {}
N 400 130 420 130 {}
N 400 200 440 200 {}
N 420 -130 420 -100 {}
N 420 100 420 130 {}
C {iopin.sym} -200 -300 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -200 200 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p3 lab=a}
C {opin.sym} 520 0 0 0 {name=p4 lab=y}
T {ptd_lsdn: a at VDDA level in, y = a at the level of its VDDD port out (vddsw in use).} -380 -380 0 0 0.3 0.3 {}
T {The first inverter is thick-oxide, so only hv gates see VDDA; the lv inverter restores drive.} -380 -358 0 0 0.3 0.3 {}
T {With its supply at 0 the input a is a gate only: no path from a = VDDA into the dead rail.} -380 -336 0 0 0.3 0.3 {}
C {lab_pin.sym} -140 -300 0 1 {name=l1 sig_type=std_logic lab=VDDA}
T {VDDA: no device; kept for the shifters' common port list} -130 -290 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=MHp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hv PMOS on VDDD, gate takes VDDA:} 145 -112 0 0 0.18 0.18 {}
T {wide, Vsg only 1.08 V at ss_cold} 145 -98 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MHn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv NMOS, gate takes VDDA} 160 100 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -100 0 0 {name=MLp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lv output inverter:} 425 -112 0 0 0.18 0.18 {}
T {drives a logic input} 425 -98 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 100 0 0 {name=MLn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 0 0 1 {name=l2 sig_type=std_logic lab=z}
