v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -100 -700 100 -700 {}
N 100 -700 600 -700 {}
N 600 -700 800 -700 {}
N -100 500 100 500 {}
N 100 500 600 500 {}
N 600 500 800 500 {}
N 800 500 1400 500 {}
N 600 -700 600 -630 {}
N 600 -630 620 -630 {}
N 620 -630 620 -600 {}
N 600 -600 620 -600 {}
N 560 -600 520 -600 {}
N 600 -570 600 -540 {}
N 600 -540 600 -510 {}
N 600 -480 720 -480 {}
N 460 -480 560 -480 {}
N 600 -540 700 -540 {}
N 700 -540 800 -540 {}
N 600 280 720 280 {}
N 460 280 560 280 {}
N 600 230 600 250 {}
N 600 310 600 340 {}
N 600 340 600 370 {}
N 600 430 600 500 {}
N 600 400 620 400 {}
N 620 400 620 430 {}
N 600 430 620 430 {}
N 560 400 520 400 {}
N 100 -700 100 -630 {}
N 100 -630 120 -630 {}
N 120 -630 120 -600 {}
N 100 -600 120 -600 {}
N 100 -570 100 -540 {}
N 100 -540 100 -510 {}
N 100 -450 100 500 {}
N 100 -480 120 -480 {}
N 120 -480 120 -450 {}
N 100 -450 120 -450 {}
N 100 -540 200 -540 {}
N 60 -600 20 -600 {}
N 20 -600 20 -540 {}
N 20 -540 20 -480 {}
N 20 -480 60 -480 {}
N -100 -540 20 -540 {}
N 600 -450 600 -430 {}
N 600 -430 1400 -430 {}
N 1400 -430 1550 -430 {}
N 600 -430 600 -410 {}
N 600 -350 600 -310 {}
N 600 -250 600 -230 {}
N 600 -230 600 -210 {}
N 600 -230 440 -230 {}
N 440 -230 440 -210 {}
N 600 -150 600 -130 {}
N 440 -150 440 -130 {}
N 440 -130 600 -130 {}
N 600 -130 600 -100 {}
N 260 -100 440 -100 {}
N 440 -100 600 -100 {}
N 600 -100 600 -70 {}
N 600 -70 600 -50 {}
N 600 -70 440 -70 {}
N 440 -70 440 -50 {}
N 600 10 600 30 {}
N 440 10 440 30 {}
N 440 30 600 30 {}
N 600 30 600 50 {}
N 600 110 600 150 {}
N 600 210 600 230 {}
N 600 230 1400 230 {}
N 1400 230 1550 230 {}
N 1400 -430 1400 -390 {}
N 1400 230 1400 270 {}
N 1400 330 1400 500 {}
N 800 -700 800 -630 {}
N 800 -630 780 -630 {}
N 780 -630 780 -600 {}
N 800 -600 780 -600 {}
N 800 -570 800 -540 {}
N 840 -600 880 -600 {}
N 600 340 700 340 {}
N 700 340 800 340 {}
N 800 340 800 370 {}
N 800 430 800 500 {}
N 800 400 780 400 {}
N 780 400 780 430 {}
N 800 430 780 430 {}
N 840 400 880 400 {}
T {ptd_window: vhi = VREF + d, vlo = VREF - d, d = I*Rw.} -100 -850 0 0 0.3 0.3 {}
T {I is one bias unit (I_B, about 1 uA at tt) from a vbp source into vhi and a matched vbn sink out of vlo;} -100 -830 0 0 0.3 0.3 {}
T {Rw is 2.5 units of the rhigh unit (w=0.5u l=10.5u) shared with RB and RL, so d = I_B*Rw tracks n*Ut*ln(K)*Rw/RB} -100 -810 0 0 0.3 0.3 {}
T {(proportional to absolute temperature, free of the rhigh spread): Rw = 1.25 RB, about 87 mV at tt.} -100 -790 0 0 0.3 0.3 {}
T {Current taken: I_B from VDDA (about 1 uA at tt). aon = 0 opens both switches: no current, vhi = vlo = VREF;} -100 -770 0 0 0.3 0.3 {}
T {MPo and MNo hold the switches' inner nodes at the rails.} -100 -750 0 0 0.3 0.3 {}
C {iopin.sym} -100 -700 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -100 500 0 0 {name=p2 lab=VSS}
C {iopin.sym} 260 -100 0 0 {name=p3 lab=VREF}
C {ipin.sym} 460 280 0 0 {name=p4 lab=vbn}
C {ipin.sym} 460 -480 0 0 {name=p5 lab=vbp}
C {opin.sym} 1550 -430 0 0 {name=p6 lab=vhi}
C {opin.sym} 1550 230 0 0 {name=p7 lab=vlo}
C {ipin.sym} -100 -540 0 0 {name=p8 lab=aon}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -600 0 0 {name=MPsw l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -600 0 0 {name=l1 sig_type=std_logic lab=aonb}
T {switch: on when aon = 1;} 300 -660 0 0 0.2 0.2 {}
T {Ron ~ 1 kOhm, negligible} 300 -645 0 0 0.2 0.2 {}
T {in series with a source} 300 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -480 0 0 {name=MPs l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -480 0 1 {name=l2 sig_type=std_logic lab=VDDA}
T {bias unit on vbp: I_B into vhi;} 800 -500 0 0 0.2 0.2 {}
T {same w, l as the bias's PMOS unit} 800 -485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 280 0 0 {name=MNs l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 280 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {bias unit on vbn: I_B out of vlo;} 800 260 0 0 0.2 0.2 {}
T {matched to MPs so VREF takes only the mismatch} 800 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 400 0 0 {name=MNsw l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 400 0 0 {name=l4 sig_type=std_logic lab=aon}
T {switch: on when aon = 1} 330 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -600 0 0 {name=MPi l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {aon inverter: drives MPsw and MNo} -60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -480 0 0 {name=MNi l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -540 0 1 {name=l5 sig_type=std_logic lab=aonb}
C {sg13g2_pr/rhigh.sym} 600 -380 0 0 {name=Rt1 w=0.5e-6 l=10.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {Rw top: rhigh unit} 250 -390 0 0 0.2 0.2 {}
T {w=0.5u l=10.5u} 250 -375 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 -280 0 0 {name=Rt2 w=0.5e-6 l=10.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 600 -180 0 0 {name=Rt3 w=0.5e-6 l=10.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {Rt4} 455 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 440 -180 0 0 {name=Rt4 w=0.5e-6 l=10.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
T {Rt3 and Rt4 in parallel: half a unit,} 180 -230 0 0 0.2 0.2 {}
T {so Rw = 2.5 units and 2d holds} 180 -215 0 0 0.2 0.2 {}
T {one LSB's step with the comparators'} 180 -200 0 0 0.2 0.2 {}
T {error at ss_cold, where the DAC unit's} 180 -185 0 0 0.2 0.2 {}
T {current is largest against I_B} 180 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 80 0 0 {name=Rb1 w=0.5e-6 l=10.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 600 -20 0 0 {name=Rb3 w=0.5e-6 l=10.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {Rb4} 455 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 440 -20 0 0 {name=Rb4 w=0.5e-6 l=10.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
T {Rb3 and Rb4 in parallel,} 250 0 0 0 0.2 0.2 {}
T {as Rt3 and Rt4} 250 15 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 180 0 0 {name=Rb2 w=0.5e-6 l=10.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {Rw bottom: same unit} 250 110 0 0 0.2 0.2 {}
T {and count as the top} 250 125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 -360 0 0 {name=Chi model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1400 -330 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {wire to comparator hi, estimate} 1470 -375 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 300 0 0 {name=Clo model=cparasitic C=20f spiceprefix=X}
T {wire to comparator lo, estimate} 1470 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -600 0 1 {name=MPo l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -600 0 1 {name=l7 sig_type=std_logic lab=aon}
T {aon = 0: nsp to VDDA; between MPsw} 960 -630 0 0 0.2 0.2 {}
T {and MPs, both off, it floated} 960 -615 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 400 0 1 {name=MNo l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 400 0 1 {name=l8 sig_type=std_logic lab=aonb}
T {aon = 0: nsn to VSS; between MNs} 960 380 0 0 0.2 0.2 {}
T {and MNsw, both off, it floated} 960 395 0 0 0.2 0.2 {}
C {lab_wire.sym} 700 -540 0 0 {name=l9 sig_type=std_logic lab=nsp}
C {lab_wire.sym} 700 340 0 0 {name=l10 sig_type=std_logic lab=nsn}
C {lab_wire.sym} 600 -310 0 0 {name=l11 sig_type=std_logic lab=t1}
C {lab_wire.sym} 600 -230 0 0 {name=l12 sig_type=std_logic lab=t2}
C {lab_wire.sym} 600 30 0 0 {name=l13 sig_type=std_logic lab=b2}
C {lab_wire.sym} 600 150 0 0 {name=l14 sig_type=std_logic lab=b1}
