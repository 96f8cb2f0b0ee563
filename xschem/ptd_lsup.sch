v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ptd_lsup: a at VDDD level in, y = a at VDDA level out. Thin-oxide devices see only VDDD.} -400 -300 0 0 0.3 0.3 {}
T {Latch: MN1 (a) pulls yb low, MN2 (ab) pulls yi low; MP1/MP2 cross-coupled, kept weak (l = 4u) so the} -400 -280 0 0 0.3 0.3 {}
T {hv NMOS win at ss_cold with a gate of only 1.08 V. MN3 makes yi the inverse of yb, so the latch has} -400 -260 0 0 0.3 0.3 {}
T {one state while VDDD is absent (a = ab = 0): yb high, y low. The VDDA ramp couples yb up through CYb} -400 -240 0 0 0.3 0.3 {}
T {(PMOS gate to VDDA) while CYi holds yi low; MPL's off-leakage holds yb high for a slow ramp or at DC.} -400 -220 0 0 0.3 0.3 {}
T {So aon, heat and code bits default off without VDDD. Static current: leakage only in both states.} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -680 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -400 -660 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -640 0 0 {name=p4 lab=a}
C {opin.sym} -400 -620 0 0 {name=p5 lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=ab}
C {lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=VDDD}
T {input inverter on VDDD: ab = not a} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MIn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l10 sig_type=std_logic lab=ab}
C {lab_pin.sym} 280 0 0 0 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 30 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l14 sig_type=std_logic lab=yb}
C {lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=a}
C {lab_pin.sym} 620 30 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {pull-down at a gate of 1.08 V (ss_cold):} 540 50 0 0 0.2 0.2 {}
T {wide, short, beats MP1} 540 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l18 sig_type=std_logic lab=yi}
C {lab_pin.sym} 880 0 0 0 {name=l19 sig_type=std_logic lab=ab}
C {lab_pin.sym} 920 30 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {same as MN1, from ab} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP1 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l22 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1180 0 0 0 {name=l23 sig_type=std_logic lab=yi}
C {lab_pin.sym} 1220 30 0 1 {name=l24 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1220 0 0 1 {name=l25 sig_type=std_logic lab=VDDA}
T {cross-coupled pull-up: weak so MN1} 1140 50 0 0 0.2 0.2 {}
T {wins at VDDA 3.6 V, VDDD 1.08 V} 1140 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MP2 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l26 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 0 0 0 {name=l27 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1520 30 0 1 {name=l28 sig_type=std_logic lab=yi}
C {lab_pin.sym} 1520 0 0 1 {name=l29 sig_type=std_logic lab=VDDA}
T {as MP1} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MN3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l30 sig_type=std_logic lab=yi}
C {lab_pin.sym} -20 250 0 0 {name=l31 sig_type=std_logic lab=yb}
C {lab_pin.sym} 20 280 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {yi = not yb: one latch state} -60 300 0 0 0.2 0.2 {}
T {without VDDD (yb high, y low)} -60 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=MPL l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 280 250 0 0 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 280 0 1 {name=l36 sig_type=std_logic lab=yb}
C {lab_pin.sym} 320 250 0 1 {name=l37 sig_type=std_logic lab=VDDA}
T {off-leakage pull-up on yb: 2x the off-leakage of MN1, so yb rises} 240 300 0 0 0.2 0.2 {}
T {when VDDD is absent; about 1.5 nA at ff_hot} 240 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 250 0 0 {name=CYb l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l38 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 250 0 0 {name=l39 sig_type=std_logic lab=yb}
C {lab_pin.sym} 620 280 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 250 0 1 {name=l41 sig_type=std_logic lab=VDDA}
T {MOS cap yb to VDDA: yb rises} 540 300 0 0 0.2 0.2 {}
T {with the VDDA ramp} 540 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 250 0 0 {name=CYi l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 250 0 0 {name=l43 sig_type=std_logic lab=yi}
C {lab_pin.sym} 920 280 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 250 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {MOS cap yi to VSS: yi stays low} 840 300 0 0 0.2 0.2 {}
T {on the VDDA ramp} 840 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=MOp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l46 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1180 250 0 0 {name=l47 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1220 280 0 1 {name=l48 sig_type=std_logic lab=y}
C {lab_pin.sym} 1220 250 0 1 {name=l49 sig_type=std_logic lab=VDDA}
T {output inverter: y = not yb = a;} 1140 300 0 0 0.2 0.2 {}
T {drives a few hv gates} 1140 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 250 0 0 {name=MOn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l50 sig_type=std_logic lab=y}
C {lab_pin.sym} 1480 250 0 0 {name=l51 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1520 280 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 250 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=Cwb model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=lw1 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1800 30 0 1 {name=lw2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=Cwi model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=lw3 sig_type=std_logic lab=yi}
C {lab_pin.sym} 2000 30 0 1 {name=lw4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 0 0 0 {name=Cwy model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 1 {name=lw5 sig_type=std_logic lab=y}
C {lab_pin.sym} 2200 30 0 1 {name=lw6 sig_type=std_logic lab=VSS}
T {estimated wire loads: latch nodes 5 fF each, y 10 fF to the block it drives.} 1780 80 0 0 0.2 0.2 {}
T {Without them the latch's flip had no capacitance to integrate and a whole-circuit run stopped on 'timestep too small'.} 1780 100 0 0 0.2 0.2 {}
