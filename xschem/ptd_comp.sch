v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ptd_comp: o_n low when inp > inn; aon = 0 cuts both bias currents and holds o_n low.} -400 -300 0 0 0.3 0.3 {}
T {5T OTA (NMOS pair on a 1-unit vbn tail, PMOS mirror) -> PMOS common-source stage on a 1-unit vbn load -> long inverter.} -400 -280 0 0 0.3 0.3 {}
T {inp drives the mirror's output side: inp > inn pulls x low, M5 pulls y high, o_n goes low.} -400 -260 0 0 0.3 0.3 {}
T {The PMOS stage is there because the OTA's low level of x follows the higher input (x >= max(inp,inn) - Vgs):} -400 -240 0 0 0.3 0.3 {}
T {with out at VREF + 1 V that is above mid-rail, so an inverter at x alone would misread; M5 (2x M3, so 1 uA at balance} -400 -220 0 0 0.3 0.3 {}
T {against the 1 uA load) turns on fully for any x below balance and gives y rail to rail at every input level.} -400 -200 0 0 0.3 0.3 {}
T {Current taken: 2 units of I_B (about 2 uA at tt) from VDDA when on; leakage only when off, with every node at a rail (MPx, MPy, MPn1, MPt, MPts, MPys).} -400 -180 0 0 0.3 0.3 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -680 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -660 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -640 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -620 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=aon}
C {opin.sym} -400 -580 0 0 {name=p7 lab=o_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=t}
C {lab_pin.sym} 20 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {input pair: 16 um2 each for offset} -60 50 0 0 0.2 0.2 {}
T {(3 sigma well inside 20 mV); weak inversion} -60 65 0 0 0.2 0.2 {}
T {at 0.5 uA, high gm/I} -60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l12 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 0 0 0 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 30 0 1 {name=l14 sig_type=std_logic lab=t}
C {lab_pin.sym} 320 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {inp on the mirror's output side:} 240 50 0 0 0.2 0.2 {}
T {inp > inn pulls x low} 240 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M3 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 0 0 0 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 620 30 0 1 {name=l18 sig_type=std_logic lab=n1}
C {lab_pin.sym} 620 0 0 1 {name=l19 sig_type=std_logic lab=VDDA}
T {mirror diode: long, low gm} 540 50 0 0 0.2 0.2 {}
T {so its mismatch adds little} 540 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M4 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 0 0 0 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 920 30 0 1 {name=l22 sig_type=std_logic lab=x}
C {lab_pin.sym} 920 0 0 1 {name=l23 sig_type=std_logic lab=VDDA}
T {mirror output, same as M3} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MT l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l24 sig_type=std_logic lab=t}
C {lab_pin.sym} 1180 0 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 30 0 1 {name=l26 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1220 0 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {tail: one vbn unit, I_B} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MTs l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l28 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1480 0 0 0 {name=l29 sig_type=std_logic lab=aon}
C {lab_pin.sym} 1520 30 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {tail switch: aon = 0 cuts the tail} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=M5 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 250 0 0 {name=l33 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 280 0 1 {name=l34 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 250 0 1 {name=l35 sig_type=std_logic lab=VDDA}
T {gain stage: 2x M3 at the same Vsg,} -60 300 0 0 0.2 0.2 {}
T {so 1 uA at balance = load: no systematic offset} -60 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=M6 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l36 sig_type=std_logic lab=y}
C {lab_pin.sym} 280 250 0 0 {name=l37 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 280 0 1 {name=l38 sig_type=std_logic lab=ys}
C {lab_pin.sym} 320 250 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {gain-stage load: one vbn unit, I_B} 240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=M6s l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l40 sig_type=std_logic lab=ys}
C {lab_pin.sym} 580 250 0 0 {name=l41 sig_type=std_logic lab=aon}
C {lab_pin.sym} 620 280 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 250 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {load switch: aon = 0 cuts it} 540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 250 0 0 {name=MPx l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l44 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 250 0 0 {name=l45 sig_type=std_logic lab=aon}
C {lab_pin.sym} 920 280 0 1 {name=l46 sig_type=std_logic lab=x}
C {lab_pin.sym} 920 250 0 1 {name=l47 sig_type=std_logic lab=VDDA}
T {aon = 0: x to VDDA, M5 off} 840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=MPy l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l48 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1180 250 0 0 {name=l49 sig_type=std_logic lab=aon}
C {lab_pin.sym} 1220 280 0 1 {name=l50 sig_type=std_logic lab=y}
C {lab_pin.sym} 1220 250 0 1 {name=l51 sig_type=std_logic lab=VDDA}
T {aon = 0: y to VDDA, so o_n is held low} 1140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=MIp l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l52 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 250 0 0 {name=l53 sig_type=std_logic lab=y}
C {lab_pin.sym} 1520 280 0 1 {name=l54 sig_type=std_logic lab=o_n}
C {lab_pin.sym} 1520 250 0 1 {name=l55 sig_type=std_logic lab=VDDA}
T {long inverter: y crosses mid-rail only} 1440 300 0 0 0.2 0.2 {}
T {at balance; l = 20u keeps that crowbar} 1440 315 0 0 0.2 0.2 {}
T {below 2 uA at ff_hot} 1440 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MIn l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l56 sig_type=std_logic lab=o_n}
C {lab_pin.sym} -20 500 0 0 {name=l57 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 530 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {long inverter, NMOS half} -60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 500 0 0 {name=Cy model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 470 0 1 {name=l60 sig_type=std_logic lab=y}
C {lab_pin.sym} 300 530 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {short internal wire, estimate} 240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=MPn1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l62 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 500 0 0 {name=l63 sig_type=std_logic lab=aon}
C {lab_pin.sym} 620 530 0 1 {name=l64 sig_type=std_logic lab=n1}
C {lab_pin.sym} 620 500 0 1 {name=l65 sig_type=std_logic lab=VDDA}
T {aon = 0: n1 to VDDA, else only} 540 550 0 0 0.2 0.2 {}
T {M1 leakage holds the mirror diode} 540 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 500 0 0 {name=MPt l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l66 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 880 500 0 0 {name=l67 sig_type=std_logic lab=aon}
C {lab_pin.sym} 920 530 0 1 {name=l68 sig_type=std_logic lab=t}
C {lab_pin.sym} 920 500 0 1 {name=l69 sig_type=std_logic lab=VDDA}
T {aon = 0: tail node to VDDA (M1, M2} 840 550 0 0 0.2 0.2 {}
T {off with Vgs < 0), else held by leakage} 840 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=MPts l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l70 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1180 500 0 0 {name=l71 sig_type=std_logic lab=aon}
C {lab_pin.sym} 1220 530 0 1 {name=l72 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1220 500 0 1 {name=l73 sig_type=std_logic lab=VDDA}
T {aon = 0: ts to VDDA, between two} 1140 550 0 0 0.2 0.2 {}
T {off switches (MT, MTs) otherwise} 1140 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 500 0 0 {name=MPys l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l74 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1480 500 0 0 {name=l75 sig_type=std_logic lab=aon}
C {lab_pin.sym} 1520 530 0 1 {name=l76 sig_type=std_logic lab=ys}
C {lab_pin.sym} 1520 500 0 1 {name=l77 sig_type=std_logic lab=VDDA}
T {aon = 0: ys to VDDA, between M6} 1440 550 0 0 0.2 0.2 {}
T {and M6s, both off; smallest device} 1440 565 0 0 0.2 0.2 {}
