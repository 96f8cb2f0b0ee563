v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -520 -700 100 -700 {}
N 100 -700 200 -700 {}
N 200 -700 300 -700 {}
N 300 -700 400 -700 {}
N 400 -700 600 -700 {}
N 600 -700 720 -700 {}
N 720 -700 900 -700 {}
N 900 -700 1000 -700 {}
N 1000 -700 1400 -700 {}
N -520 100 500 100 {}
N 500 100 900 100 {}
N 900 100 1250 100 {}
N 1250 100 1400 100 {}
N 320 -420 360 -420 {}
N 640 -420 660 -420 {}
N 660 -420 660 -300 {}
N 660 -300 700 -300 {}
N 400 -420 450 -420 {}
N 600 -420 550 -420 {}
N 400 -700 400 -630 {}
N 600 -700 600 -630 {}
N 400 -630 380 -630 {}
N 380 -630 380 -600 {}
N 400 -600 380 -600 {}
N 600 -630 620 -630 {}
N 620 -630 620 -600 {}
N 600 -600 620 -600 {}
N 440 -600 500 -600 {}
N 500 -600 560 -600 {}
N 500 -600 500 -540 {}
N 400 -570 400 -540 {}
N 400 -540 500 -540 {}
N 400 -540 400 -450 {}
N 600 -570 600 -510 {}
N 600 -510 600 -450 {}
N 400 -390 400 -360 {}
N 600 -390 600 -360 {}
N 400 -360 500 -360 {}
N 500 -360 600 -360 {}
N 500 -360 500 -310 {}
N 320 -280 460 -280 {}
N 500 -280 580 -280 {}
N 500 -250 500 -220 {}
N 500 -220 500 -190 {}
N 500 -130 500 100 {}
N 500 -130 520 -130 {}
N 520 -130 520 -160 {}
N 500 -160 520 -160 {}
N -520 -160 460 -160 {}
N 900 -700 900 -630 {}
N 900 -630 920 -630 {}
N 920 -630 920 -600 {}
N 900 -600 920 -600 {}
N 600 -510 720 -510 {}
N 720 -510 820 -510 {}
N 820 -510 820 -600 {}
N 820 -600 860 -600 {}
N 900 -570 900 -510 {}
N 900 -510 900 -470 {}
N 900 -410 900 -380 {}
N 900 -380 900 -350 {}
N 900 -290 900 100 {}
N 900 -290 920 -290 {}
N 920 -290 920 -320 {}
N 900 -320 920 -320 {}
N 900 -440 940 -440 {}
N 940 -440 940 -290 {}
N 940 -290 920 -290 {}
N 720 -700 720 -630 {}
N 720 -630 700 -630 {}
N 700 -630 700 -600 {}
N 720 -600 700 -600 {}
N 720 -570 720 -510 {}
N 1000 -700 1000 -630 {}
N 1000 -630 980 -630 {}
N 980 -630 980 -600 {}
N 1000 -600 980 -600 {}
N 1000 -570 1000 -510 {}
N 1400 -700 1400 -630 {}
N 1400 -630 1420 -630 {}
N 1420 -630 1420 -600 {}
N 1400 -600 1420 -600 {}
N 1400 -570 1400 -500 {}
N 1400 -500 1400 -430 {}
N 1400 -500 1550 -500 {}
N 1360 -600 1320 -600 {}
N 1320 -600 1320 -510 {}
N 1320 -510 1320 -400 {}
N 1320 -400 1360 -400 {}
N 1400 -370 1400 100 {}
N 1400 -370 1420 -370 {}
N 1420 -370 1420 -400 {}
N 1400 -400 1420 -400 {}
N 900 -510 1000 -510 {}
N 1000 -510 1250 -510 {}
N 1250 -510 1320 -510 {}
N 1250 -510 1250 -470 {}
N 1250 -410 1250 100 {}
N 300 -700 300 -630 {}
N 300 -630 320 -630 {}
N 320 -630 320 -600 {}
N 300 -600 320 -600 {}
N 300 -570 300 -540 {}
N 300 -540 400 -540 {}
N 200 -700 200 -420 {}
N 200 -420 220 -420 {}
N 220 -420 220 -390 {}
N 200 -390 220 -390 {}
N 200 -360 200 -360 {}
N 200 -360 400 -360 {}
N 100 -700 100 -280 {}
N 100 -280 120 -280 {}
N 120 -280 120 -250 {}
N 100 -250 120 -250 {}
N 100 -220 100 -220 {}
N 100 -220 500 -220 {}
N 740 -440 720 -440 {}
N 720 -440 720 -410 {}
N 740 -410 720 -410 {}
N 740 -380 740 -380 {}
N 740 -380 900 -380 {}
T {ptd_comp: o_n low when inp > inn; aon = 0 cuts both bias currents and holds o_n low.} -520 -1000 0 0 0.3 0.3 {}
T {5T OTA (NMOS pair on a 1-unit vbn tail, PMOS mirror) -> PMOS common-source stage on a 1-unit vbn load -> long inverter.} -520 -975 0 0 0.3 0.3 {}
T {inp drives the mirror's output side: inp > inn pulls x low, M5 pulls y high, o_n goes low.} -520 -950 0 0 0.3 0.3 {}
T {The PMOS stage is there because the OTA's low level of x follows the higher input (x >= max(inp,inn) - Vgs):} -520 -925 0 0 0.3 0.3 {}
T {with out at VREF + 1 V that is above mid-rail, so an inverter at x alone would misread; M5 (2x M3, so 1 uA at balance} -520 -900 0 0 0.3 0.3 {}
T {against the 1 uA load) turns on fully for any x below balance and gives y rail to rail at every input level.} -520 -875 0 0 0.3 0.3 {}
T {Current taken: 2 units of I_B (about 2 uA at tt) from VDDA when on; leakage only when off, with every node at a rail} -520 -850 0 0 0.3 0.3 {}
T {(MPx, MPy, MPn1, MPt, MPts, MPys).} -520 -825 0 0 0.3 0.3 {}
C {iopin.sym} -520 -700 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -520 100 0 0 {name=p2 lab=VSS}
C {ipin.sym} 700 -300 0 1 {name=p3 lab=inp}
C {ipin.sym} 320 -420 0 0 {name=p4 lab=inn}
C {ipin.sym} 320 -280 0 0 {name=p5 lab=vbn}
C {ipin.sym} -520 -160 0 0 {name=p6 lab=aon}
C {opin.sym} 1550 -500 0 0 {name=p7 lab=o_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -420 0 0 {name=M1 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -420 0 1 {name=M2 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 450 -420 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 550 -420 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {M1, M2, input pair: 16 um2 each for offset (3 sigma well inside} -510 -480 0 0 0.2 0.2 {}
T {20 mV); weak inversion at 0.5 uA, high gm/I. M2: inp on the} -510 -465 0 0 0.2 0.2 {}
T {mirror's output side, inp > inn pulls x low} -510 -450 0 0 0.2 0.2 {}
T {ng=2: drawn as two 4u fingers a side in A B B A order (layout/ptd_comp.tcl)} -510 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -600 0 1 {name=M3 l=8u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -600 0 0 {name=M4 l=8u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M3: mirror diode: long, low gm} 330 -765 0 0 0.2 0.2 {}
T {so its mismatch adds little} 330 -750 0 0 0.2 0.2 {}
T {M4: mirror output, same as M3} 330 -730 0 0 0.2 0.2 {}
T {ng=2 (M3, M4): two 1u fingers a side, A B B A} 330 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -280 0 0 {name=MT l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -160 0 0 {name=MTs l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -280 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {MT, tail: one vbn unit, I_B} 600 -250 0 0 0.2 0.2 {}
T {MTs, tail switch: aon = 0 cuts the tail} 560 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -600 0 0 {name=M5 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -440 0 0 {name=M6 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -320 0 0 {name=M6s l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -440 0 0 {name=l4 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 -320 0 0 {name=l5 sig_type=std_logic lab=aon}
T {M5, gain stage: 2x M3 at the same Vsg,} 760 -765 0 0 0.2 0.2 {}
T {so 1 uA at balance = load: no systematic offset} 760 -750 0 0 0.2 0.2 {}
T {M6, gain-stage load: one vbn unit, I_B} 960 -470 0 0 0.2 0.2 {}
T {M6s, load switch: aon = 0 cuts it} 960 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -600 0 1 {name=MPx l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -600 0 1 {name=MPy l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -600 0 1 {name=l6 sig_type=std_logic lab=aon}
T {MPx, aon = 0: x to VDDA, M5 off} 560 -730 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -600 0 1 {name=l7 sig_type=std_logic lab=aon}
T {MPy, aon = 0: y to VDDA,} 1080 -580 0 0 0.2 0.2 {}
T {so o_n is held low} 1080 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -600 0 0 {name=MIp l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -400 0 0 {name=MIn l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MIp, MIn, long inverter: y crosses} 1470 -640 0 0 0.2 0.2 {}
T {mid-rail only at balance; l = 20u keeps} 1470 -625 0 0 0.2 0.2 {}
T {that crowbar below 2 uA at ff_hot} 1470 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 -440 0 0 {name=Cy model=cparasitic C=5f spiceprefix=X}
T {Cy: short internal wire, estimate} 1260 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -600 0 0 {name=MPn1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -600 0 0 {name=l8 sig_type=std_logic lab=aon}
T {MPn1, aon = 0: n1 to VDDA, else only M1 leakage} -510 -615 0 0 0.2 0.2 {}
T {holds the mirror diode} -510 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -390 0 0 {name=MPt l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -390 0 0 {name=l9 sig_type=std_logic lab=aon}
T {MPt, aon = 0: tail node to VDDA (M1, M2 off with} -510 -395 0 0 0.2 0.2 {}
T {Vgs < 0), else held by leakage} -510 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -250 0 0 {name=MPts l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -250 0 0 {name=l10 sig_type=std_logic lab=aon}
T {MPts, aon = 0: ts to VDDA, between two off} -510 -255 0 0 0.2 0.2 {}
T {switches (MT, MTs) otherwise} -510 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -410 0 1 {name=MPys l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -440 0 0 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 780 -410 0 1 {name=l12 sig_type=std_logic lab=aon}
T {MPys, aon = 0: ys to VDDA, between M6} 960 -390 0 0 0.2 0.2 {}
T {and M6s, both off; smallest device} 960 -375 0 0 0.2 0.2 {}
C {lab_wire.sym} 400 -540 0 0 {name=l13 sig_type=std_logic lab=n1}
C {lab_wire.sym} 720 -510 0 0 {name=l14 sig_type=std_logic lab=x}
C {lab_wire.sym} 1250 -510 0 0 {name=l15 sig_type=std_logic lab=y}
C {lab_wire.sym} 500 -360 0 0 {name=l16 sig_type=std_logic lab=t}
C {lab_wire.sym} 500 -220 0 0 {name=l17 sig_type=std_logic lab=ts}
C {lab_wire.sym} 900 -380 0 0 {name=l18 sig_type=std_logic lab=ys}
