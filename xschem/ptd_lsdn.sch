v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ptd_lsdn: a at VDDA level in, y = a at VDDD level out.} -400 -300 0 0 0.3 0.3 {}
T {The first inverter is thick-oxide (sg13_hv) on VDDD, so only hv gates see VDDA: with a = VDDA its PMOS} -400 -280 0 0 0.3 0.3 {}
T {gate sits above its source (off), with a = 0 it pulls z to VDDD. The lv inverter then restores polarity} -400 -260 0 0 0.3 0.3 {}
T {and drive at VDDD level; its gate sees at most VDDD. Static current: leakage only in both states.} -400 -240 0 0 0.3 0.3 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -680 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -400 -660 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -640 0 0 {name=p4 lab=a}
C {opin.sym} -400 -620 0 0 {name=p5 lab=y}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MHp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=z}
C {lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=VDDD}
T {hv PMOS on VDDD: gate takes VDDA;} -60 50 0 0 0.2 0.2 {}
T {wide, as Vsg is only 1.08 V at ss_cold} -60 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MHn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l10 sig_type=std_logic lab=z}
C {lab_pin.sym} 280 0 0 0 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 30 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {hv NMOS: gate takes VDDA} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MLp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l14 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=z}
C {lab_pin.sym} 620 30 0 1 {name=l16 sig_type=std_logic lab=y}
C {lab_pin.sym} 620 0 0 1 {name=l17 sig_type=std_logic lab=VDDD}
T {lv output inverter on VDDD:} 540 50 0 0 0.2 0.2 {}
T {drives the logic's input} 540 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MLn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l18 sig_type=std_logic lab=y}
C {lab_pin.sym} 880 0 0 0 {name=l19 sig_type=std_logic lab=z}
C {lab_pin.sym} 920 30 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l21 sig_type=std_logic lab=VSS}
