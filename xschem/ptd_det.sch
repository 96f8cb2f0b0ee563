v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=en_h}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=g}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vddsw}
C {opin.sym} -400 -400 0 0 {name=p6 lab=por_n}
T {ptd_det: rail detector of ptd_lgate. por_n rises once vddsw is above 1.00 V, a threshold of its own on VDDA.} -400 -1000 0 0 0.3 0.3 {}
T {Bandgap: PTAT core of pnpMPA 1:8 (Q1, Q8a-h) with R1; MP3 copies twice its current into R2 and Q3, so vbg = VEB3 + 2 I R2 (1.03 V),} -400 -978 0 0 0.3 0.3 {}
T {loaded by the divider Ra/Rb (1/32 of it) to vth = 1.00 V. All of it runs only while en_h is high: MPoff and MNoff hold the core off,} -400 -956 0 0 0.3 0.3 {}
T {no current in power-down. Start-up: ks, charged to VDDA in power-down, turns MSU on at the wake until the core carries current (n1 up).} -400 -934 0 0 0.3 0.3 {}
T {Comparator: hv PMOS pair, vddsw against vth. Timer: a copy of the core current into Ct (reset by g and ks) sets rdy after the reference} -400 -912 0 0 0.3 0.3 {}
T {has come up (vth approaches 1.00 V from above). Latch lat: set low by cmp AND rdy, kept by rel, cleared by en_h low; rel goes} -400 -890 0 0 0.3 0.3 {}
T {MBc holds por_n low from VDDA until the release, so a low vddsw cannot lift it.} -400 -846 0 0 0.3 0.3 {}
T {to vddsw through the hv inverter MDp/MDn (no lv gate sees VDDA), a Schmitt trigger and a driver: por_n rises in under 1 ns;} -400 -868 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -700 0 0 {name=MP1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -730 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -700 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {mirror 2u/10u, 0.4 uA at tt} 45 -712 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -700 0 0 {name=MP2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -670 0 1 {name=l5 sig_type=std_logic lab=pg}
C {lab_pin.sym} 230 -700 0 0 {name=l6 sig_type=std_logic lab=pg}
C {lab_pin.sym} 270 -730 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 270 -700 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {diode; 20 um2 a mirror device} 295 -712 0 0 0.18 0.18 {}
T {for MP3's match to it} 295 -698 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -550 0 0 {name=MN1 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -580 0 1 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 -550 0 0 {name=l10 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 -520 0 1 {name=l11 sig_type=std_logic lab=ea}
C {lab_pin.sym} 20 -550 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {8u/8u: the pair's offset adds to} 45 -562 0 0 0.18 0.18 {}
T {VT ln(8) = 54 mV and is scaled up with it} 45 -548 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 -550 0 0 {name=MN2 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -580 0 1 {name=l13 sig_type=std_logic lab=pg}
C {lab_pin.sym} 230 -550 0 0 {name=l14 sig_type=std_logic lab=n1}
C {lab_pin.sym} 270 -520 0 1 {name=l15 sig_type=std_logic lab=rb}
C {lab_pin.sym} 270 -550 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/pnpMPA.sym} 0 -400 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 20 -430 0 1 {name=l17 sig_type=std_logic lab=ea}
C {lab_pin.sym} -20 -400 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -370 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {1 unit} 45 -412 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 250 -430 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 -460 0 1 {name=l20 sig_type=std_logic lab=rb}
C {lab_pin.sym} 250 -400 0 1 {name=l21 sig_type=std_logic lab=eb}
T {R1: 1 unit of 40u (110k):} 275 -442 0 0 0.18 0.18 {}
T {I = VT ln8 / R1} 275 -428 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 250 -300 0 0 {name=Q8a model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 270 -330 0 1 {name=l22 sig_type=std_logic lab=eb}
C {lab_pin.sym} 230 -300 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 -270 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/pnpMPA.sym} 370 -300 0 0 {name=Q8b model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 390 -330 0 1 {name=l25 sig_type=std_logic lab=eb}
C {lab_pin.sym} 350 -300 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 390 -270 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/pnpMPA.sym} 490 -300 0 0 {name=Q8c model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 510 -330 0 1 {name=l28 sig_type=std_logic lab=eb}
C {lab_pin.sym} 470 -300 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 510 -270 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/pnpMPA.sym} 610 -300 0 0 {name=Q8d model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 630 -330 0 1 {name=l31 sig_type=std_logic lab=eb}
C {lab_pin.sym} 590 -300 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 630 -270 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/pnpMPA.sym} 730 -300 0 0 {name=Q8e model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 750 -330 0 1 {name=l34 sig_type=std_logic lab=eb}
C {lab_pin.sym} 710 -300 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 750 -270 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/pnpMPA.sym} 850 -300 0 0 {name=Q8f model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 870 -330 0 1 {name=l37 sig_type=std_logic lab=eb}
C {lab_pin.sym} 830 -300 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 -270 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/pnpMPA.sym} 970 -300 0 0 {name=Q8g model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 990 -330 0 1 {name=l40 sig_type=std_logic lab=eb}
C {lab_pin.sym} 950 -300 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 990 -270 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/pnpMPA.sym} 1090 -300 0 0 {name=Q8h model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 1110 -330 0 1 {name=l43 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1070 -300 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1110 -270 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {8 units, one device each (own mismatch)} 250 -240 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=MPoff l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l46 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 -180 0 0 {name=l47 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 20 -210 0 1 {name=l48 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -180 0 1 {name=l49 sig_type=std_logic lab=VDDA}
T {off: pg to VDDA} 45 -192 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 -180 0 0 {name=MNoff l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -210 0 1 {name=l50 sig_type=std_logic lab=n1}
C {lab_pin.sym} 230 -180 0 0 {name=l51 sig_type=std_logic lab=g}
C {lab_pin.sym} 270 -150 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 -180 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {off: n1 to VSS} 295 -192 0 0 0.18 0.18 {}
T {emitters held at VSS in power-down by MNea, MNeb and MNe3} 500 -192 0 0 0.18 0.18 {}
T {(with the decoupling and wire loads, right of the sheet)} 500 -178 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MKr l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l62 sig_type=std_logic lab=ks}
C {lab_pin.sym} -20 0 0 0 {name=l63 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 20 -30 0 1 {name=l64 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l65 sig_type=std_logic lab=VDDA}
T {ks to VDDA in power-down} 45 -12 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 0 0 0 {name=MKn l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l66 sig_type=std_logic lab=ks}
C {lab_pin.sym} 230 0 0 0 {name=l67 sig_type=std_logic lab=n1}
C {lab_pin.sym} 270 30 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 0 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {drops ks once the} 295 -12 0 0 0.18 0.18 {}
T {core carries current} 295 2 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MSU l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l70 sig_type=std_logic lab=pg}
C {lab_pin.sym} 480 0 0 0 {name=l71 sig_type=std_logic lab=ks}
C {lab_pin.sym} 520 30 0 1 {name=l72 sig_type=std_logic lab=su}
C {lab_pin.sym} 520 0 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {kick: 10u long, enough to carry the core past} 545 -12 0 0 0.18 0.18 {}
T {its point: vth comes from above (safe side)} 545 2 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 0 0 0 {name=MSE l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l74 sig_type=std_logic lab=su}
C {lab_pin.sym} 730 0 0 0 {name=l75 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 770 30 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 0 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {only while en_h is high} 795 -12 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -700 0 0 {name=MP3 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -670 0 1 {name=l78 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 1280 -700 0 0 {name=l79 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1320 -730 0 1 {name=l80 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1320 -700 0 1 {name=l81 sig_type=std_logic lab=VDDA}
T {2 I into R2, Q3 and the divider} 1345 -712 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1300 -590 0 0 {name=R2a w=0.5e-6 l=37.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -620 0 1 {name=l82 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 1300 -560 0 1 {name=l83 sig_type=std_logic lab=r2_1}
C {sg13g2_pr/rhigh.sym} 1300 -510 0 0 {name=R2b w=0.5e-6 l=37.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -540 0 1 {name=l84 sig_type=std_logic lab=r2_1}
C {lab_pin.sym} 1300 -480 0 1 {name=l85 sig_type=std_logic lab=r2_2}
C {sg13g2_pr/rhigh.sym} 1300 -430 0 0 {name=R2c w=0.5e-6 l=37.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -460 0 1 {name=l86 sig_type=std_logic lab=r2_2}
C {lab_pin.sym} 1300 -400 0 1 {name=l87 sig_type=std_logic lab=r2_3}
C {sg13g2_pr/rhigh.sym} 1300 -350 0 0 {name=R2d w=0.5e-6 l=37.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -380 0 1 {name=l88 sig_type=std_logic lab=r2_3}
C {lab_pin.sym} 1300 -320 0 1 {name=l89 sig_type=std_logic lab=e3}
T {R2: 4 segments of 37.5u (R2/R1 = 3.75 sets the} 1325 -640 0 0 0.18 0.18 {}
T {PTAT share: vbg 1.02 V, flat to 0.1 mV/K)} 1325 -626 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 1300 -220 0 0 {name=Q3 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
C {lab_pin.sym} 1320 -250 0 1 {name=l90 sig_type=std_logic lab=e3}
C {lab_pin.sym} 1280 -220 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -190 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {1 unit} 1345 -232 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1600 -590 0 0 {name=Ra w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -620 0 1 {name=l93 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 1600 -560 0 1 {name=l94 sig_type=std_logic lab=vth}
T {Ra 1 unit, Rb 31 units in series:} 1625 -602 0 0 0.18 0.18 {}
T {vth = 31/32 vbg = 1.00 V at tt} 1625 -588 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1750 -500 0 0 {name=Rb0 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 -530 0 1 {name=l95 sig_type=std_logic lab=vth}
C {lab_pin.sym} 1750 -470 0 1 {name=l96 sig_type=std_logic lab=rd1}
C {sg13g2_pr/rhigh.sym} 1840 -500 0 0 {name=Rb1 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 -530 0 1 {name=l97 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 1840 -470 0 1 {name=l98 sig_type=std_logic lab=rd2}
C {sg13g2_pr/rhigh.sym} 1930 -500 0 0 {name=Rb2 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1930 -530 0 1 {name=l99 sig_type=std_logic lab=rd2}
C {lab_pin.sym} 1930 -470 0 1 {name=l100 sig_type=std_logic lab=rd3}
C {sg13g2_pr/rhigh.sym} 2020 -500 0 0 {name=Rb3 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 -530 0 1 {name=l101 sig_type=std_logic lab=rd3}
C {lab_pin.sym} 2020 -470 0 1 {name=l102 sig_type=std_logic lab=rd4}
C {sg13g2_pr/rhigh.sym} 2110 -500 0 0 {name=Rb4 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2110 -530 0 1 {name=l103 sig_type=std_logic lab=rd4}
C {lab_pin.sym} 2110 -470 0 1 {name=l104 sig_type=std_logic lab=rd5}
C {sg13g2_pr/rhigh.sym} 2200 -500 0 0 {name=Rb5 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -530 0 1 {name=l105 sig_type=std_logic lab=rd5}
C {lab_pin.sym} 2200 -470 0 1 {name=l106 sig_type=std_logic lab=rd6}
C {sg13g2_pr/rhigh.sym} 2290 -500 0 0 {name=Rb6 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2290 -530 0 1 {name=l107 sig_type=std_logic lab=rd6}
C {lab_pin.sym} 2290 -470 0 1 {name=l108 sig_type=std_logic lab=rd7}
C {sg13g2_pr/rhigh.sym} 2380 -500 0 0 {name=Rb7 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 -530 0 1 {name=l109 sig_type=std_logic lab=rd7}
C {lab_pin.sym} 2380 -470 0 1 {name=l110 sig_type=std_logic lab=rd8}
C {sg13g2_pr/rhigh.sym} 1750 -420 0 0 {name=Rb8 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 -450 0 1 {name=l111 sig_type=std_logic lab=rd8}
C {lab_pin.sym} 1750 -390 0 1 {name=l112 sig_type=std_logic lab=rd9}
C {sg13g2_pr/rhigh.sym} 1840 -420 0 0 {name=Rb9 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 -450 0 1 {name=l113 sig_type=std_logic lab=rd9}
C {lab_pin.sym} 1840 -390 0 1 {name=l114 sig_type=std_logic lab=rd10}
C {sg13g2_pr/rhigh.sym} 1930 -420 0 0 {name=Rb10 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1930 -450 0 1 {name=l115 sig_type=std_logic lab=rd10}
C {lab_pin.sym} 1930 -390 0 1 {name=l116 sig_type=std_logic lab=rd11}
C {sg13g2_pr/rhigh.sym} 2020 -420 0 0 {name=Rb11 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 -450 0 1 {name=l117 sig_type=std_logic lab=rd11}
C {lab_pin.sym} 2020 -390 0 1 {name=l118 sig_type=std_logic lab=rd12}
C {sg13g2_pr/rhigh.sym} 2110 -420 0 0 {name=Rb12 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2110 -450 0 1 {name=l119 sig_type=std_logic lab=rd12}
C {lab_pin.sym} 2110 -390 0 1 {name=l120 sig_type=std_logic lab=rd13}
C {sg13g2_pr/rhigh.sym} 2200 -420 0 0 {name=Rb13 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -450 0 1 {name=l121 sig_type=std_logic lab=rd13}
C {lab_pin.sym} 2200 -390 0 1 {name=l122 sig_type=std_logic lab=rd14}
C {sg13g2_pr/rhigh.sym} 2290 -420 0 0 {name=Rb14 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2290 -450 0 1 {name=l123 sig_type=std_logic lab=rd14}
C {lab_pin.sym} 2290 -390 0 1 {name=l124 sig_type=std_logic lab=rd15}
C {sg13g2_pr/rhigh.sym} 2380 -420 0 0 {name=Rb15 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 -450 0 1 {name=l125 sig_type=std_logic lab=rd15}
C {lab_pin.sym} 2380 -390 0 1 {name=l126 sig_type=std_logic lab=rd16}
C {sg13g2_pr/rhigh.sym} 1750 -340 0 0 {name=Rb16 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 -370 0 1 {name=l127 sig_type=std_logic lab=rd16}
C {lab_pin.sym} 1750 -310 0 1 {name=l128 sig_type=std_logic lab=rd17}
C {sg13g2_pr/rhigh.sym} 1840 -340 0 0 {name=Rb17 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 -370 0 1 {name=l129 sig_type=std_logic lab=rd17}
C {lab_pin.sym} 1840 -310 0 1 {name=l130 sig_type=std_logic lab=rd18}
C {sg13g2_pr/rhigh.sym} 1930 -340 0 0 {name=Rb18 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1930 -370 0 1 {name=l131 sig_type=std_logic lab=rd18}
C {lab_pin.sym} 1930 -310 0 1 {name=l132 sig_type=std_logic lab=rd19}
C {sg13g2_pr/rhigh.sym} 2020 -340 0 0 {name=Rb19 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 -370 0 1 {name=l133 sig_type=std_logic lab=rd19}
C {lab_pin.sym} 2020 -310 0 1 {name=l134 sig_type=std_logic lab=rd20}
C {sg13g2_pr/rhigh.sym} 2110 -340 0 0 {name=Rb20 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2110 -370 0 1 {name=l135 sig_type=std_logic lab=rd20}
C {lab_pin.sym} 2110 -310 0 1 {name=l136 sig_type=std_logic lab=rd21}
C {sg13g2_pr/rhigh.sym} 2200 -340 0 0 {name=Rb21 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -370 0 1 {name=l137 sig_type=std_logic lab=rd21}
C {lab_pin.sym} 2200 -310 0 1 {name=l138 sig_type=std_logic lab=rd22}
C {sg13g2_pr/rhigh.sym} 2290 -340 0 0 {name=Rb22 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2290 -370 0 1 {name=l139 sig_type=std_logic lab=rd22}
C {lab_pin.sym} 2290 -310 0 1 {name=l140 sig_type=std_logic lab=rd23}
C {sg13g2_pr/rhigh.sym} 2380 -340 0 0 {name=Rb23 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 -370 0 1 {name=l141 sig_type=std_logic lab=rd23}
C {lab_pin.sym} 2380 -310 0 1 {name=l142 sig_type=std_logic lab=rd24}
C {sg13g2_pr/rhigh.sym} 1750 -260 0 0 {name=Rb24 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 -290 0 1 {name=l143 sig_type=std_logic lab=rd24}
C {lab_pin.sym} 1750 -230 0 1 {name=l144 sig_type=std_logic lab=rd25}
C {sg13g2_pr/rhigh.sym} 1840 -260 0 0 {name=Rb25 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 -290 0 1 {name=l145 sig_type=std_logic lab=rd25}
C {lab_pin.sym} 1840 -230 0 1 {name=l146 sig_type=std_logic lab=rd26}
C {sg13g2_pr/rhigh.sym} 1930 -260 0 0 {name=Rb26 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1930 -290 0 1 {name=l147 sig_type=std_logic lab=rd26}
C {lab_pin.sym} 1930 -230 0 1 {name=l148 sig_type=std_logic lab=rd27}
C {sg13g2_pr/rhigh.sym} 2020 -260 0 0 {name=Rb27 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 -290 0 1 {name=l149 sig_type=std_logic lab=rd27}
C {lab_pin.sym} 2020 -230 0 1 {name=l150 sig_type=std_logic lab=rd28}
C {sg13g2_pr/rhigh.sym} 2110 -260 0 0 {name=Rb28 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2110 -290 0 1 {name=l151 sig_type=std_logic lab=rd28}
C {lab_pin.sym} 2110 -230 0 1 {name=l152 sig_type=std_logic lab=rd29}
C {sg13g2_pr/rhigh.sym} 2200 -260 0 0 {name=Rb29 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -290 0 1 {name=l153 sig_type=std_logic lab=rd29}
C {lab_pin.sym} 2200 -230 0 1 {name=l154 sig_type=std_logic lab=rd30}
C {sg13g2_pr/rhigh.sym} 2290 -260 0 0 {name=Rb30 w=0.5e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2290 -290 0 1 {name=l155 sig_type=std_logic lab=rd30}
C {lab_pin.sym} 2290 -230 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 100 0 0 {name=MPt l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 130 0 1 {name=l157 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1280 100 0 0 {name=l158 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1320 70 0 1 {name=l159 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1320 100 0 1 {name=l160 sig_type=std_logic lab=VDDA}
T {tail: I} 1345 88 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=MPa l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 280 0 1 {name=l161 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1180 250 0 0 {name=l162 sig_type=std_logic lab=vddsw}
C {lab_pin.sym} 1220 220 0 1 {name=l163 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1220 250 0 1 {name=l164 sig_type=std_logic lab=VDDA}
T {pair 4u/2u: offset} 1245 238 0 0 0.18 0.18 {}
T {a few mV} 1245 252 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 250 0 0 {name=MPb l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 280 0 1 {name=l165 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1430 250 0 0 {name=l166 sig_type=std_logic lab=vth}
C {lab_pin.sym} 1470 220 0 1 {name=l167 sig_type=std_logic lab=tl}
C {lab_pin.sym} 1470 250 0 1 {name=l168 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MNa l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l169 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1180 400 0 0 {name=l170 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1220 430 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {load mirror} 1245 388 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 400 0 0 {name=MNb l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 370 0 1 {name=l173 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1430 400 0 0 {name=l174 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1470 430 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1470 400 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 100 0 0 {name=MPc l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 130 0 1 {name=l177 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1680 100 0 0 {name=l178 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 1720 70 0 1 {name=l179 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1720 100 0 1 {name=l180 sig_type=std_logic lab=VDDA}
T {second stage pull-up from pb2, not pg:} 1745 88 0 0 0.18 0.18 {}
T {o2's swing stays off the reference} 1745 102 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2450 100 0 0 {name=MP6 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 130 0 1 {name=l181 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 2430 100 0 0 {name=l182 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 2470 70 0 1 {name=l183 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2470 100 0 1 {name=l184 sig_type=std_logic lab=VDDA}
T {pb2 diode} 2495 88 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2450 400 0 0 {name=MN6 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 370 0 1 {name=l185 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 2430 400 0 0 {name=l186 sig_type=std_logic lab=oa}
C {lab_pin.sym} 2470 430 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2470 400 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {copies MNa: MPc pulls up while} 2495 388 0 0 0.18 0.18 {}
T {vddsw is below vth, lets go above} 2495 402 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 400 0 0 {name=MNoa l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=l189 sig_type=std_logic lab=oa}
C {lab_pin.sym} 2680 400 0 0 {name=l190 sig_type=std_logic lab=g}
C {lab_pin.sym} 2720 430 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 400 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {oa low in power-down: MN6 off} 2745 388 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 400 0 0 {name=MNc l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 1 {name=l193 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1680 400 0 0 {name=l194 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1720 430 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 400 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {o2 low: vddsw above vth} 1745 388 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1950 520 0 0 {name=MNob l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 490 0 1 {name=l197 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1930 520 0 0 {name=l198 sig_type=std_logic lab=g}
C {lab_pin.sym} 1970 550 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1970 520 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {ob low in power-down: MNc off} 1995 508 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 100 0 0 {name=MPo2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 130 0 1 {name=l201 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1930 100 0 0 {name=l202 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 1970 70 0 1 {name=l203 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1970 100 0 1 {name=l204 sig_type=std_logic lab=VDDA}
T {o2 high in power-down:} 1995 88 0 0 0.18 0.18 {}
T {cmp low until the comparator decides} 1995 102 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 250 0 0 {name=MCp l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 280 0 1 {name=l205 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2180 250 0 0 {name=l206 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2220 220 0 1 {name=l207 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2220 250 0 1 {name=l208 sig_type=std_logic lab=VDDA}
T {cmp = not o2} 2245 238 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 400 0 0 {name=MCn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l209 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2180 400 0 0 {name=l210 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2220 430 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 400 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPtm l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l213 sig_type=std_logic lab=tm}
C {lab_pin.sym} -20 600 0 0 {name=l214 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 570 0 1 {name=l215 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 600 0 1 {name=l216 sig_type=std_logic lab=VDDA}
T {timer: I/2 into Ct} 45 588 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 730 0 0 {name=Ct model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 700 0 1 {name=l217 sig_type=std_logic lab=tm}
C {lab_pin.sym} 0 760 0 1 {name=l218 sig_type=std_logic lab=VSS}
T {Ct 7u x 7u (75 fF): rdy 0.2-0.4 us} 25 718 0 0 0.18 0.18 {}
T {after the start-up kick ends} 25 732 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 730 0 0 {name=MNtr l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 700 0 1 {name=l219 sig_type=std_logic lab=tm}
C {lab_pin.sym} 230 730 0 0 {name=l220 sig_type=std_logic lab=g}
C {lab_pin.sym} 270 760 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 730 0 1 {name=l222 sig_type=std_logic lab=VSS}
T {reset while en_h is low} 295 718 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 730 0 0 {name=MNtk l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 700 0 1 {name=l223 sig_type=std_logic lab=tm}
C {lab_pin.sym} 480 730 0 0 {name=l224 sig_type=std_logic lab=ks}
C {lab_pin.sym} 520 760 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 730 0 1 {name=l226 sig_type=std_logic lab=VSS}
T {and during the kick} 545 718 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 600 0 0 {name=MT1p l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 630 0 1 {name=l227 sig_type=std_logic lab=tmb}
C {lab_pin.sym} 730 600 0 0 {name=l228 sig_type=std_logic lab=tm}
C {lab_pin.sym} 770 570 0 1 {name=l229 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 770 600 0 1 {name=l230 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 730 0 0 {name=MT1n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 700 0 1 {name=l231 sig_type=std_logic lab=tmb}
C {lab_pin.sym} 730 730 0 0 {name=l232 sig_type=std_logic lab=tm}
C {lab_pin.sym} 770 760 0 1 {name=l233 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 730 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 600 0 0 {name=MT2p l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 970 630 0 1 {name=l235 sig_type=std_logic lab=rdy}
C {lab_pin.sym} 930 600 0 0 {name=l236 sig_type=std_logic lab=tmb}
C {lab_pin.sym} 970 570 0 1 {name=l237 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 970 600 0 1 {name=l238 sig_type=std_logic lab=VDDA}
T {rdy = tm above mid-rail} 995 588 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 730 0 0 {name=MT2n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 970 700 0 1 {name=l239 sig_type=std_logic lab=rdy}
C {lab_pin.sym} 930 730 0 0 {name=l240 sig_type=std_logic lab=tmb}
C {lab_pin.sym} 970 760 0 1 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 970 730 0 1 {name=l242 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 600 0 0 {name=MLr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l243 sig_type=std_logic lab=lat}
C {lab_pin.sym} 1280 600 0 0 {name=l244 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 1320 570 0 1 {name=l245 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1320 600 0 1 {name=l246 sig_type=std_logic lab=VDDA}
T {clear: lat high while en_h is low} 1345 588 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 600 0 0 {name=MLk l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 630 0 1 {name=l247 sig_type=std_logic lab=lat}
C {lab_pin.sym} 1530 600 0 0 {name=l248 sig_type=std_logic lab=rel}
C {lab_pin.sym} 1570 570 0 1 {name=l249 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1570 600 0 1 {name=l250 sig_type=std_logic lab=VDDA}
T {weak keeper (l = 4u)} 1595 588 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 730 0 0 {name=MLc l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 700 0 1 {name=l251 sig_type=std_logic lab=lat}
C {lab_pin.sym} 1280 730 0 0 {name=l252 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1320 760 0 1 {name=l253 sig_type=std_logic lab=lx}
C {lab_pin.sym} 1320 730 0 1 {name=l254 sig_type=std_logic lab=VSS}
T {set: cmp AND rdy} 1345 718 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 830 0 0 {name=MLt l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 800 0 1 {name=l255 sig_type=std_logic lab=lx}
C {lab_pin.sym} 1280 830 0 0 {name=l256 sig_type=std_logic lab=rdy}
C {lab_pin.sym} 1320 860 0 1 {name=l257 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 830 0 1 {name=l258 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 930 0 0 {name=MLx l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 900 0 1 {name=l259 sig_type=std_logic lab=lx}
C {lab_pin.sym} 1530 930 0 0 {name=l260 sig_type=std_logic lab=g}
C {lab_pin.sym} 1570 960 0 1 {name=l261 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1570 930 0 1 {name=l262 sig_type=std_logic lab=VSS}
T {lx at VSS in power-down} 1595 918 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 730 0 0 {name=MLn l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 700 0 1 {name=l263 sig_type=std_logic lab=lat}
C {lab_pin.sym} 1530 730 0 0 {name=l264 sig_type=std_logic lab=rel}
C {lab_pin.sym} 1570 760 0 1 {name=l265 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1570 730 0 1 {name=l266 sig_type=std_logic lab=VSS}
T {keeper: holds lat low} 1595 718 0 0 0.18 0.18 {}
T {until en_h falls} 1595 732 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 600 0 0 {name=MRp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l267 sig_type=std_logic lab=rel}
C {lab_pin.sym} 1780 600 0 0 {name=l268 sig_type=std_logic lab=lat}
C {lab_pin.sym} 1820 570 0 1 {name=l269 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 600 0 1 {name=l270 sig_type=std_logic lab=VDDA}
T {rel = not lat} 1845 588 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 730 0 0 {name=MRn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 700 0 1 {name=l271 sig_type=std_logic lab=rel}
C {lab_pin.sym} 1780 730 0 0 {name=l272 sig_type=std_logic lab=lat}
C {lab_pin.sym} 1820 760 0 1 {name=l273 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 730 0 1 {name=l274 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=MDp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l275 sig_type=std_logic lab=z}
C {lab_pin.sym} 2080 600 0 0 {name=l276 sig_type=std_logic lab=lat}
C {lab_pin.sym} 2120 570 0 1 {name=l277 sig_type=std_logic lab=vddsw}
C {lab_pin.sym} 2120 600 0 1 {name=l278 sig_type=std_logic lab=vddsw}
T {hv inverter on vddsw (as ptd_lsdn): z = not lat;} 2145 588 0 0 0.18 0.18 {}
T {MDn holds z low from VDDA at any vddsw} 2145 602 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 730 0 0 {name=MDn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 700 0 1 {name=l279 sig_type=std_logic lab=z}
C {lab_pin.sym} 2080 730 0 0 {name=l280 sig_type=std_logic lab=lat}
C {lab_pin.sym} 2120 760 0 1 {name=l281 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 730 0 1 {name=l282 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 500 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 530 0 1 {name=l283 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2530 500 0 0 {name=l284 sig_type=std_logic lab=z}
C {lab_pin.sym} 2570 470 0 1 {name=l285 sig_type=std_logic lab=vddsw}
C {lab_pin.sym} 2570 500 0 1 {name=l286 sig_type=std_logic lab=vddsw}
T {Schmitt trigger on vddsw: z -> sb} 2595 488 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 600 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 630 0 1 {name=l287 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2530 600 0 0 {name=l288 sig_type=std_logic lab=z}
C {lab_pin.sym} 2570 570 0 1 {name=l289 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2570 600 0 1 {name=l290 sig_type=std_logic lab=vddsw}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 730 0 0 {name=MS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 700 0 1 {name=l291 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2530 730 0 0 {name=l292 sig_type=std_logic lab=z}
C {lab_pin.sym} 2570 760 0 1 {name=l293 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2570 730 0 1 {name=l294 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 830 0 0 {name=MS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 800 0 1 {name=l295 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2530 830 0 0 {name=l296 sig_type=std_logic lab=z}
C {lab_pin.sym} 2570 860 0 1 {name=l297 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2570 830 0 1 {name=l298 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 500 0 0 {name=MS5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 530 0 1 {name=l299 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2780 500 0 0 {name=l300 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2820 470 0 1 {name=l301 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 500 0 1 {name=l302 sig_type=std_logic lab=vddsw}
T {feedback: hysteresis} 2845 488 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 830 0 0 {name=MS6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 800 0 1 {name=l303 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2780 830 0 0 {name=l304 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2820 860 0 1 {name=l305 sig_type=std_logic lab=vddsw}
C {lab_pin.sym} 2820 830 0 1 {name=l306 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3050 600 0 0 {name=MBp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3070 630 0 1 {name=l307 sig_type=std_logic lab=por_n}
C {lab_pin.sym} 3030 600 0 0 {name=l308 sig_type=std_logic lab=sb}
C {lab_pin.sym} 3070 570 0 1 {name=l309 sig_type=std_logic lab=vddsw}
C {lab_pin.sym} 3070 600 0 1 {name=l310 sig_type=std_logic lab=vddsw}
T {por_n driver: < 1 ns 10-90 %} 3095 588 0 0 0.18 0.18 {}
T {into the logic's reset pins} 3095 602 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3050 730 0 0 {name=MBn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3070 700 0 1 {name=l311 sig_type=std_logic lab=por_n}
C {lab_pin.sym} 3030 730 0 0 {name=l312 sig_type=std_logic lab=sb}
C {lab_pin.sym} 3070 760 0 1 {name=l313 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3070 730 0 1 {name=l314 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 730 0 0 {name=MBc l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 700 0 1 {name=l315 sig_type=std_logic lab=por_n}
C {lab_pin.sym} 3280 730 0 0 {name=l316 sig_type=std_logic lab=lat}
C {lab_pin.sym} 3320 760 0 1 {name=l317 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 730 0 1 {name=l318 sig_type=std_logic lab=VSS}
T {por_n clamp from VDDA while lat is} 3345 718 0 0 0.18 0.18 {}
T {high, whatever level vddsw has} 3345 732 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1550 1020 0 0 {name=Cl model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1550 990 0 1 {name=l319 sig_type=std_logic lab=lat}
C {lab_pin.sym} 1550 1050 0 1 {name=l320 sig_type=std_logic lab=VSS}
T {Cl 8u x 8u (96 fF), Cr 4u x 4u (24 fF), Ccm 4u x 4u:} 1575 1008 0 0 0.18 0.18 {}
T {cmp, lat and rdy move in a few ns, edges the simulator resolves} 1575 1022 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1020 0 0 {name=Cr model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 990 0 1 {name=l321 sig_type=std_logic lab=rdy}
C {lab_pin.sym} 1100 1050 0 1 {name=l322 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 -300 0 0 {name=Cwv model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3600 -330 0 1 {name=l323 sig_type=std_logic lab=vth}
C {lab_pin.sym} 3600 -270 0 1 {name=l324 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3700 -300 0 0 {name=Cwz model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3700 -330 0 1 {name=l325 sig_type=std_logic lab=z}
C {lab_pin.sym} 3700 -270 0 1 {name=l326 sig_type=std_logic lab=VSS}
T {estimated wire loads} 3560 -240 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3250 -300 0 0 {name=Cea model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3250 -330 0 1 {name=l401 sig_type=std_logic lab=ea}
C {lab_pin.sym} 3250 -270 0 1 {name=l402 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3370 -300 0 0 {name=Ceb model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3370 -330 0 1 {name=l403 sig_type=std_logic lab=eb}
C {lab_pin.sym} 3370 -270 0 1 {name=l404 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3490 -300 0 0 {name=Ce3 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3490 -330 0 1 {name=l405 sig_type=std_logic lab=e3}
C {lab_pin.sym} 3490 -270 0 1 {name=l406 sig_type=std_logic lab=VSS}
T {Cea, Ceb, Ce3 6u x 6u (54 fF): the emitters steady} 3200 -240 0 0 0.18 0.18 {}
T {through the latch's and por_n's fast edges} 3200 -226 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3610 -300 0 0 {name=Ccm model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3610 -330 0 1 {name=l407 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 3610 -270 0 1 {name=l408 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 -100 0 0 {name=Cwn1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3200 -130 0 1 {name=l601 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3200 -70 0 1 {name=l602 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3300 -100 0 0 {name=Cwpg model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3300 -130 0 1 {name=l603 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3300 -70 0 1 {name=l604 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3400 -100 0 0 {name=Cwrb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3400 -130 0 1 {name=l605 sig_type=std_logic lab=rb}
C {lab_pin.sym} 3400 -70 0 1 {name=l606 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3500 -100 0 0 {name=Cwks model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3500 -130 0 1 {name=l607 sig_type=std_logic lab=ks}
C {lab_pin.sym} 3500 -70 0 1 {name=l608 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 -100 0 0 {name=Cwsu model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3600 -130 0 1 {name=l609 sig_type=std_logic lab=su}
C {lab_pin.sym} 3600 -70 0 1 {name=l610 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3700 -100 0 0 {name=Cwvbg model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3700 -130 0 1 {name=l611 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 3700 -70 0 1 {name=l612 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3800 -100 0 0 {name=Cwtl model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3800 -130 0 1 {name=l613 sig_type=std_logic lab=tl}
C {lab_pin.sym} 3800 -70 0 1 {name=l614 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3900 -100 0 0 {name=Cwoa model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3900 -130 0 1 {name=l615 sig_type=std_logic lab=oa}
C {lab_pin.sym} 3900 -70 0 1 {name=l616 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4000 -100 0 0 {name=Cwob model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4000 -130 0 1 {name=l617 sig_type=std_logic lab=ob}
C {lab_pin.sym} 4000 -70 0 1 {name=l618 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4100 -100 0 0 {name=Cwpb2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4100 -130 0 1 {name=l619 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 4100 -70 0 1 {name=l620 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4200 -100 0 0 {name=Cwo2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4200 -130 0 1 {name=l621 sig_type=std_logic lab=o2}
C {lab_pin.sym} 4200 -70 0 1 {name=l622 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4300 -100 0 0 {name=Cwtmb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4300 -130 0 1 {name=l623 sig_type=std_logic lab=tmb}
C {lab_pin.sym} 4300 -70 0 1 {name=l624 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4400 -100 0 0 {name=Cwrel model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4400 -130 0 1 {name=l625 sig_type=std_logic lab=rel}
C {lab_pin.sym} 4400 -70 0 1 {name=l626 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4500 -100 0 0 {name=Cwlx model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4500 -130 0 1 {name=l627 sig_type=std_logic lab=lx}
C {lab_pin.sym} 4500 -70 0 1 {name=l628 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4600 -100 0 0 {name=Cwsp model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4600 -130 0 1 {name=l629 sig_type=std_logic lab=sp}
C {lab_pin.sym} 4600 -70 0 1 {name=l630 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4700 -100 0 0 {name=Cwsn model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4700 -130 0 1 {name=l631 sig_type=std_logic lab=sn}
C {lab_pin.sym} 4700 -70 0 1 {name=l632 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4800 -100 0 0 {name=Cwsb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4800 -130 0 1 {name=l633 sig_type=std_logic lab=sb}
C {lab_pin.sym} 4800 -70 0 1 {name=l634 sig_type=std_logic lab=VSS}
T {estimated wire loads: 2 fF on each node of the reference, comparator, timer, latch and Schmitt trigger that has no capacitor} 3200 -40 0 0 0.18 0.18 {}
T {of its own (10 to 20 um of metal 1 each)} 3200 -26 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3200 120 0 0 {name=Cdpg model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 90 0 1 {name=l701 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3200 150 0 1 {name=l702 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 3320 120 0 0 {name=Cdn1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3320 90 0 1 {name=l703 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3320 150 0 1 {name=l704 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3440 120 0 0 {name=Cdvth model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3440 90 0 1 {name=l705 sig_type=std_logic lab=vth}
C {lab_pin.sym} 3440 150 0 1 {name=l706 sig_type=std_logic lab=VSS}
T {Cdpg, Cdn1 8u x 8u (100 fF), Cdvth 12u x 12u (220 fF): the bias lines and the threshold decoupled, so the comparator's} 3200 180 0 0 0.18 0.18 {}
T {swing does not kick them back through MPt's and MPb's gate capacitance (vth: about 45 ns behind the divider)} 3200 194 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 360 0 0 {name=MNea l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 330 0 1 {name=l721 sig_type=std_logic lab=ea}
C {lab_pin.sym} 3180 360 0 0 {name=l722 sig_type=std_logic lab=g}
C {lab_pin.sym} 3220 390 0 1 {name=l723 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 360 0 1 {name=l724 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3450 360 0 0 {name=MNeb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 330 0 1 {name=l725 sig_type=std_logic lab=eb}
C {lab_pin.sym} 3430 360 0 0 {name=l726 sig_type=std_logic lab=g}
C {lab_pin.sym} 3470 390 0 1 {name=l727 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3470 360 0 1 {name=l728 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 360 0 0 {name=MNe3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 330 0 1 {name=l729 sig_type=std_logic lab=e3}
C {lab_pin.sym} 3680 360 0 0 {name=l730 sig_type=std_logic lab=g}
C {lab_pin.sym} 3720 390 0 1 {name=l731 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720 360 0 1 {name=l732 sig_type=std_logic lab=VSS}
T {MNea, MNeb, MNe3: each emitter to VSS while g is high (power-down), so that no node of the reference floats in a DC} 3200 420 0 0 0.18 0.18 {}
T {operating point: with e3 held only by its diode and R2, the shifters bench's op failed at ss MOS, bcs passives, -40 C} 3200 434 0 0 0.18 0.18 {}
