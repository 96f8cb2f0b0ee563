v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -200 -200 20 -200 {}
N -200 0 -20 0 {}
N -200 300 20 300 {}
N -20 -100 -20 0 {}
N -20 0 -20 100 {}
N 20 -200 20 -130 {}
N 20 -130 40 -130 {}
N 20 -100 40 -100 {}
N 20 -70 20 0 {}
N 20 0 20 70 {}
N 20 0 80 0 {}
N 20 100 40 100 {}
N 20 130 20 300 {}
N 20 130 40 130 {}
N 20 300 420 300 {}
N 40 -130 40 -100 {}
N 40 100 40 130 {}
N 250 -300 280 -300 {}
N 260 -230 260 -200 {}
N 260 -230 280 -230 {}
N 260 -200 280 -200 {}
N 280 -300 280 -230 {}
N 280 -300 350 -300 {}
N 280 -170 280 -80 {}
N 280 -80 420 -80 {}
N 320 -260 320 -200 {}
N 320 -260 350 -260 {}
N 350 -300 350 -260 {}
N 350 -300 420 -300 {}
N 400 -230 400 -200 {}
N 400 -230 420 -230 {}
N 400 -200 420 -200 {}
N 420 -300 420 -230 {}
N 420 -300 720 -300 {}
N 420 -170 420 -110 {}
N 420 -110 420 -80 {}
N 420 -110 680 -110 {}
N 420 -80 420 -20 {}
N 420 -20 420 50 {}
N 420 80 440 80 {}
N 420 110 420 125 {}
N 420 125 420 140 {}
N 420 170 440 170 {}
N 420 200 420 300 {}
N 420 200 440 200 {}
N 420 300 720 300 {}
N 440 170 440 200 {}
N 460 -200 460 -140 {}
N 460 -140 720 -140 {}
N 680 -200 680 -110 {}
N 720 -300 720 -230 {}
N 720 -300 1220 -300 {}
N 720 -230 740 -230 {}
N 720 -200 740 -200 {}
N 720 -170 720 -140 {}
N 720 -140 720 -20 {}
N 720 -20 720 30 {}
N 720 30 720 70 {}
N 720 30 880 30 {}
N 720 100 740 100 {}
N 720 130 720 300 {}
N 720 130 740 130 {}
N 720 300 880 300 {}
N 740 -230 740 -200 {}
N 740 100 740 130 {}
N 880 30 880 70 {}
N 880 30 1040 30 {}
N 880 100 900 100 {}
N 880 130 880 300 {}
N 880 130 900 130 {}
N 880 300 1040 300 {}
N 900 100 900 130 {}
N 1040 30 1040 70 {}
N 1040 100 1060 100 {}
N 1040 130 1040 300 {}
N 1040 130 1060 130 {}
N 1040 300 1220 300 {}
N 1060 100 1060 130 {}
N 1100 0 1180 0 {}
N 1180 -100 1180 0 {}
N 1180 0 1180 100 {}
N 1220 -300 1220 -130 {}
N 1220 -300 1420 -300 {}
N 1220 -130 1240 -130 {}
N 1220 -100 1240 -100 {}
N 1220 -70 1220 0 {}
N 1220 0 1220 70 {}
N 1220 0 1260 0 {}
N 1220 100 1240 100 {}
N 1220 130 1220 300 {}
N 1220 130 1240 130 {}
N 1220 300 1420 300 {}
N 1240 -130 1240 -100 {}
N 1240 100 1240 130 {}
N 1380 -100 1380 0 {}
N 1380 0 1380 100 {}
N 1420 -300 1420 -130 {}
N 1420 -300 1720 -300 {}
N 1420 -130 1440 -130 {}
N 1420 -100 1440 -100 {}
N 1420 -70 1420 0 {}
N 1420 0 1420 70 {}
N 1420 0 1520 0 {}
N 1420 100 1440 100 {}
N 1420 130 1420 300 {}
N 1420 130 1440 130 {}
N 1420 300 1720 300 {}
N 1440 -130 1440 -100 {}
N 1440 100 1440 130 {}
N 1720 -300 1720 -170 {}
N 1720 -300 1760 -300 {}
N 1720 -170 1740 -170 {}
N 1720 -140 1740 -140 {}
N 1720 -110 1760 -110 {}
N 1720 110 1760 110 {}
N 1720 140 1740 140 {}
N 1720 170 1720 300 {}
N 1720 170 1740 170 {}
N 1720 300 1760 300 {}
N 1740 -170 1740 -140 {}
N 1740 140 1740 170 {}
N 1760 -300 1760 -110 {}
N 1760 110 1760 300 {}
N 1760 300 2000 300 {}
N 2000 120 2000 170 {}
N 2000 230 2000 300 {}
N 2000 300 2120 300 {}
N 2120 120 2120 170 {}
N 2120 230 2120 300 {}
N 2120 300 2240 300 {}
N 2240 120 2240 170 {}
N 2240 230 2240 300 {}
C {iopin.sym} 250 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -200 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -200 300 0 0 {name=p3 lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p4 lab=a}
C {ipin.sym} 1100 0 0 0 {name=p5 lab=alive_h}
C {opin.sym} 1520 0 0 0 {name=p6 lab=y}
T {ptd_lsup: a at the level of its VDDD port in (VDDD for pins, vddsw for the logic), y = a at VDDA} -380 -520 0 0 0.3 0.3 {}
T {level out while alive_h is high. Thin-oxide devices see only VDDD. MN1 (a) and MN2 (ab) set the} -380 -498 0 0 0.3 0.3 {}
T {latch against the weak cross-coupled MP1/MP2; MN3 makes yi the inverse of yb, so with a = ab = 0} -380 -476 0 0 0.3 0.3 {}
T {(VDDD absent) the latch has one state, yb high and y low: CYb and CYi steer it on a VDDA ramp and} -380 -454 0 0 0.3 0.3 {}
T {MPL's leakage holds it at DC. alive_h low opens MN1's path (MNa) and pulls yi low (MNf): y goes low} -380 -432 0 0 0.3 0.3 {}
T {at once and stays low while the input rail collapses. Static current: leakage only.} -380 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MIp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input inverter on VDDD:} 45 -112 0 0 0.18 0.18 {}
T {ab = not a} 45 -98 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MIn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 1 {name=l1 sig_type=std_logic lab=ab}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 1 {name=MPL l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {off-leak pull-up, 2x MN1's leak:} 255 -212 0 1 0.18 0.18 {}
T {yb high without VDDD (1.5 nA, ff_hot)} 255 -198 0 1 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -200 0 1 {name=MP1 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MP1, MP2: l = 4u, weak, so MN1} 380 -280 0 1 0.18 0.18 {}
T {wins at VDDA 3.6 V, VDDD 1.08 V} 380 -266 0 1 0.18 0.18 {}
C {lab_pin.sym} 420 -20 0 0 {name=l2 sig_type=std_logic lab=yb}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 80 0 0 {name=MNa l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {alive_h: gate at VDDA,} 300 50 0 1 0.18 0.18 {}
T {wide, keeps MN1's drive} 300 64 0 1 0.18 0.18 {}
C {lab_pin.sym} 380 80 0 0 {name=l3 sig_type=std_logic lab=alive_h}
C {lab_pin.sym} 440 80 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 170 0 0 {name=MN1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gate of only 1.08 V (ss_cold):} 300 200 0 1 0.18 0.18 {}
T {wide, short, beats MP1} 300 214 0 1 0.18 0.18 {}
C {lab_pin.sym} 380 170 0 0 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 420 125 0 1 {name=l6 sig_type=std_logic lab=ns}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -200 0 0 {name=MP2 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -20 0 1 {name=l7 sig_type=std_logic lab=yi}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=MN2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l8 sig_type=std_logic lab=ab}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 100 0 0 {name=MN3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 100 0 0 {name=l9 sig_type=std_logic lab=yb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 100 0 0 {name=MNf l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 100 0 0 {name=l10 sig_type=std_logic lab=alive_n}
T {MN2: as MN1, from ab} 620 200 0 0 0.18 0.18 {}
T {MN3: yi = not yb, one state without VDDD} 620 214 0 0 0.18 0.18 {}
T {MNf: alive_h low forces yi low, y low} 620 228 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -100 0 0 {name=MAp l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {alive_h inverter:} 1245 -112 0 0 0.18 0.18 {}
T {long, low leakage} 1245 -98 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MAn l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 0 0 1 {name=l11 sig_type=std_logic lab=alive_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -100 0 0 {name=MOp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {y = not yb = a:} 1445 -112 0 0 0.18 0.18 {}
T {drives a few hv gates} 1445 -98 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=MOn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l12 sig_type=std_logic lab=yb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -140 0 0 {name=CYb l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {yb to VDDA: yb rises} 1745 -152 0 0 0.18 0.18 {}
T {with the VDDA ramp} 1745 -138 0 0 0.18 0.18 {}
C {lab_pin.sym} 1680 -140 0 0 {name=l13 sig_type=std_logic lab=yb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 140 0 0 {name=CYi l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {yi to VSS: yi stays} 1745 128 0 0 0.18 0.18 {}
T {low on the VDDA ramp} 1745 142 0 0 0.18 0.18 {}
C {lab_pin.sym} 1680 140 0 0 {name=l14 sig_type=std_logic lab=yi}
C {sg13g2_pr/cap_cpara.sym} 2000 200 0 0 {name=Cwb model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 120 0 1 {name=l15 sig_type=std_logic lab=yb}
C {sg13g2_pr/cap_cpara.sym} 2120 200 0 0 {name=Cwi model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2120 120 0 1 {name=l16 sig_type=std_logic lab=yi}
C {sg13g2_pr/cap_cpara.sym} 2240 200 0 0 {name=Cwy model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2240 120 0 1 {name=l17 sig_type=std_logic lab=y}
T {estimated wire loads: latch nodes 5 fF, y 10 fF to the block it drives.} 1960 340 0 0 0.18 0.18 {}
T {Without them the latch's flip had no capacitance to integrate and a whole-circuit} 1960 354 0 0 0.18 0.18 {}
T {run stopped on 'timestep too small'.} 1960 368 0 0 0.18 0.18 {}
