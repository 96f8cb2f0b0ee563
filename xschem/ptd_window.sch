v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ptd_window: vhi = VREF + d, vlo = VREF - d, d = I*Rw.} -400 -300 0 0 0.3 0.3 {}
T {I is one bias unit (I_B, about 1 uA at tt) from a vbp source into vhi and a matched vbn sink out of vlo;} -400 -280 0 0 0.3 0.3 {}
T {Rw is 2.5 units of the rhigh unit (w=0.5u l=10.5u) shared with RB and RL, so d = I_B*Rw tracks n*Ut*ln(K)*Rw/RB} -400 -260 0 0 0.3 0.3 {}
T {(proportional to absolute temperature, free of the rhigh spread): Rw = 1.25 RB, about 87 mV at tt.} -400 -240 0 0 0.3 0.3 {}
T {Current taken: I_B from VDDA (about 1 uA at tt). aon = 0 opens both switches: no current, vhi = vlo = VREF; MPo and MNo hold the switches' inner nodes at the rails.} -400 -220 0 0 0.3 0.3 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -680 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -660 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -640 0 0 {name=p4 lab=vbn}
C {ipin.sym} -400 -620 0 0 {name=p5 lab=vbp}
C {opin.sym} -400 -600 0 0 {name=p6 lab=vhi}
C {opin.sym} -400 -580 0 0 {name=p7 lab=vlo}
C {ipin.sym} -400 -560 0 0 {name=p8 lab=aon}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPsw l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=aonb}
C {lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=nsp}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {switch: on when aon = 1;} -60 50 0 0 0.2 0.2 {}
T {Ron ~ 1 kOhm, negligible in series with a source} -60 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPs l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 sig_type=std_logic lab=nsp}
C {lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 30 0 1 {name=l15 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 320 0 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {bias unit on vbp: I_B into vhi;} 240 50 0 0 0.2 0.2 {}
T {same w, l as the bias's PMOS unit} 240 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNs l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 30 0 1 {name=l19 sig_type=std_logic lab=nsn}
C {lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {bias unit on vbn: I_B out of vlo;} 540 50 0 0 0.2 0.2 {}
T {matched to MPs so VREF takes only the mismatch} 540 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MNsw l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l21 sig_type=std_logic lab=nsn}
C {lab_pin.sym} 880 0 0 0 {name=l22 sig_type=std_logic lab=aon}
C {lab_pin.sym} 920 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {switch: on when aon = 1} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPi l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=aon}
C {lab_pin.sym} 1220 30 0 1 {name=l27 sig_type=std_logic lab=aonb}
C {lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {aon inverter: drives MPsw and MNo} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MNi l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l29 sig_type=std_logic lab=aonb}
C {lab_pin.sym} 1480 0 0 0 {name=l30 sig_type=std_logic lab=aon}
C {lab_pin.sym} 1520 30 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 250 0 0 {name=Rt1 w=0.5e-6 l=10.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 1 {name=l33 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 0 280 0 1 {name=l34 sig_type=std_logic lab=t1}
T {Rw top: rhigh unit} -60 300 0 0 0.2 0.2 {}
T {w=0.5u l=10.5u} -60 315 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 250 0 0 {name=Rt2 w=0.5e-6 l=10.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 220 0 1 {name=l35 sig_type=std_logic lab=t1}
C {lab_pin.sym} 300 280 0 1 {name=l36 sig_type=std_logic lab=t2}
C {sg13g2_pr/rhigh.sym} 600 250 0 0 {name=Rt3 w=0.5e-6 l=10.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 220 0 1 {name=l81 sig_type=std_logic lab=t2}
C {lab_pin.sym} 600 280 0 1 {name=l82 sig_type=std_logic lab=VREF}
C {sg13g2_pr/rhigh.sym} 900 250 0 0 {name=Rt4 w=0.5e-6 l=10.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 220 0 1 {name=l83 sig_type=std_logic lab=t2}
C {lab_pin.sym} 900 280 0 1 {name=l84 sig_type=std_logic lab=VREF}
T {Rt3 and Rt4 in parallel: half a unit, so Rw = 2.5 units and 2d holds one LSB's step} 540 300 0 0 0.2 0.2 {}
T {with the comparators' error at ss_cold, where the DAC unit's current is largest against I_B} 540 315 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 500 0 0 {name=Rb1 w=0.5e-6 l=10.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 1 {name=l45 sig_type=std_logic lab=b2}
C {sg13g2_pr/rhigh.sym} 600 500 0 0 {name=Rb3 w=0.5e-6 l=10.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 470 0 1 {name=l85 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 600 530 0 1 {name=l86 sig_type=std_logic lab=b2}
C {sg13g2_pr/rhigh.sym} 900 500 0 0 {name=Rb4 w=0.5e-6 l=10.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 470 0 1 {name=l87 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 900 530 0 1 {name=l88 sig_type=std_logic lab=b2}
T {Rb3 and Rb4 in parallel, as Rt3 and Rt4} 540 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 530 0 1 {name=l46 sig_type=std_logic lab=b1}
T {Rw bottom: same unit} -60 550 0 0 0.2 0.2 {}
T {and count as the top} -60 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 500 0 0 {name=Rb2 w=0.5e-6 l=10.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 470 0 1 {name=l47 sig_type=std_logic lab=b1}
C {lab_pin.sym} 300 530 0 1 {name=l48 sig_type=std_logic lab=vlo}
C {sg13g2_pr/cap_cpara.sym} 0 750 0 0 {name=Chi model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 720 0 1 {name=l57 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 0 780 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {wire to comparator hi, estimate} -60 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 750 0 0 {name=Clo model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 720 0 1 {name=l59 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 300 780 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {wire to comparator lo, estimate} 240 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 750 0 0 {name=MPo l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l89 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 750 0 0 {name=l90 sig_type=std_logic lab=aon}
C {lab_pin.sym} 620 780 0 1 {name=l91 sig_type=std_logic lab=nsp}
C {lab_pin.sym} 620 750 0 1 {name=l92 sig_type=std_logic lab=VDDA}
T {aon = 0: nsp to VDDA; between MPsw} 540 800 0 0 0.2 0.2 {}
T {and MPs, both off, it floated} 540 815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 750 0 0 {name=MNo l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l93 sig_type=std_logic lab=nsn}
C {lab_pin.sym} 880 750 0 0 {name=l94 sig_type=std_logic lab=aonb}
C {lab_pin.sym} 920 780 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 750 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {aon = 0: nsn to VSS; between MNs} 840 800 0 0 0.2 0.2 {}
T {and MNsw, both off, it floated} 840 815 0 0 0.2 0.2 {}
