v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -200 -600 20 -600 {}
N -200 0 -20 0 {}
N -200 300 20 300 {}
N -20 -100 -20 0 {}
N -20 0 -20 100 {}
N 20 -600 20 -130 {}
N 20 -600 2120 -600 {}
N 20 -130 40 -130 {}
N 20 -100 40 -100 {}
N 20 -70 20 0 {}
N 20 0 20 70 {}
N 20 0 120 0 {}
N 20 100 40 100 {}
N 20 130 20 300 {}
N 20 130 40 130 {}
N 20 300 420 300 {}
N 40 -130 40 -100 {}
N 40 100 40 130 {}
N 120 0 300 0 {}
N 200 -450 420 -450 {}
N 300 -380 300 0 {}
N 300 -380 380 -380 {}
N 300 0 300 150 {}
N 300 150 380 150 {}
N 420 -450 420 -410 {}
N 420 -410 440 -410 {}
N 420 -380 440 -380 {}
N 420 -350 420 -300 {}
N 420 -300 420 120 {}
N 420 -300 480 -300 {}
N 420 150 440 150 {}
N 420 180 420 300 {}
N 420 180 440 180 {}
N 420 300 560 300 {}
N 440 -410 440 -380 {}
N 440 150 440 180 {}
N 480 -300 480 -240 {}
N 480 -300 560 -300 {}
N 560 -300 560 70 {}
N 560 130 560 300 {}
N 560 300 720 300 {}
N 720 300 880 300 {}
N 880 300 1020 300 {}
N 1020 300 1220 300 {}
N 1220 300 1470 300 {}
N 1470 300 1670 300 {}
N 1670 300 2120 300 {}
N 2120 -600 2120 -480 {}
N 2120 -600 2300 -600 {}
N 2120 -480 2140 -480 {}
N 2120 -450 2140 -450 {}
N 2120 -420 2120 -370 {}
N 2120 -370 2120 -260 {}
N 2120 -370 2300 -370 {}
N 2120 -260 2120 -200 {}
N 2120 -260 2500 -260 {}
N 2120 -200 2120 30 {}
N 2120 30 2120 70 {}
N 2120 30 2300 30 {}
N 2120 100 2140 100 {}
N 2120 130 2120 145 {}
N 2120 145 2120 160 {}
N 2120 190 2140 190 {}
N 2120 220 2120 300 {}
N 2120 220 2140 220 {}
N 2120 300 2300 300 {}
N 2140 -480 2140 -450 {}
N 2140 190 2140 220 {}
N 2300 -600 2300 -480 {}
N 2300 -600 2620 -600 {}
N 2300 -480 2320 -480 {}
N 2300 -450 2320 -450 {}
N 2300 -420 2300 -370 {}
N 2300 30 2300 70 {}
N 2300 100 2320 100 {}
N 2300 130 2300 300 {}
N 2300 130 2320 130 {}
N 2300 300 2620 300 {}
N 2320 -480 2320 -450 {}
N 2320 100 2320 130 {}
N 2500 -460 2500 -260 {}
N 2500 -460 2580 -460 {}
N 2500 -260 2500 100 {}
N 2500 100 2580 100 {}
N 2620 -600 2620 -490 {}
N 2620 -600 3020 -600 {}
N 2620 -490 2640 -490 {}
N 2620 -460 2640 -460 {}
N 2620 -430 2620 -410 {}
N 2620 -410 2620 -390 {}
N 2620 -360 2640 -360 {}
N 2620 -330 2620 -20 {}
N 2620 -20 2620 30 {}
N 2620 -20 2700 -20 {}
N 2620 30 2620 70 {}
N 2620 30 2780 30 {}
N 2620 100 2640 100 {}
N 2620 130 2620 300 {}
N 2620 130 2640 130 {}
N 2620 300 2780 300 {}
N 2640 -490 2640 -460 {}
N 2640 100 2640 130 {}
N 2700 -20 2900 -20 {}
N 2780 30 2780 70 {}
N 2780 100 2800 100 {}
N 2780 130 2780 300 {}
N 2780 130 2800 130 {}
N 2780 300 3020 300 {}
N 2800 100 2800 130 {}
N 2900 -20 2900 0 {}
N 2900 0 2980 0 {}
N 2980 -100 2980 0 {}
N 2980 0 2980 100 {}
N 3020 -600 3020 -130 {}
N 3020 -600 3100 -600 {}
N 3020 -130 3040 -130 {}
N 3020 -100 3040 -100 {}
N 3020 -70 3020 0 {}
N 3020 0 3020 70 {}
N 3020 0 3150 0 {}
N 3020 100 3040 100 {}
N 3020 130 3020 300 {}
N 3020 130 3040 130 {}
N 3020 300 3300 300 {}
N 3040 -130 3040 -100 {}
N 3040 100 3040 130 {}
N 3300 120 3300 170 {}
N 3300 230 3300 300 {}
N 3300 300 3420 300 {}
N 3420 120 3420 170 {}
N 3420 230 3420 300 {}
N 3420 300 3540 300 {}
N 3540 120 3540 170 {}
N 3540 230 3540 300 {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 200 -450 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -200 300 0 0 {name=p3 lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p4 lab=en_h}
C {iopin.sym} 480 -240 0 0 {name=p5 lab=vddsw}
C {opin.sym} 1800 0 0 0 {name=p6 lab=por_n}
C {opin.sym} 2900 -20 0 0 {name=p7 lab=alive_h}
C {opin.sym} 3150 0 0 0 {name=p8 lab=hold_h}
T {ptd_lgate: hv PMOS header VDDD -> vddsw for the gated logic, driven by en_h (EN up-shifted, no clock).} -380 -900 0 0 0.3 0.3 {}
T {en_h low: g = VDDA, header off with its gate 2.1 V above its source, MC clamps vddsw to VSS, alive_h low.} -380 -878 0 0 0.3 0.3 {}
T {en_h high: the header charges vddsw; the rail detector ptd_det (a bandgap of its own on VDDA, on only while en_h is high)} -380 -856 0 0 0.3 0.3 {}
T {compares vddsw with 1.00 V and, once its reference has settled and vddsw is above that, latches and releases por_n} -380 -834 0 0 0.3 0.3 {}
T {on vddsw through a Schmitt trigger (sub-ns edge).} -380 -812 0 0 0.3 0.3 {}
T {por_n then sets the VDDA latch q_b, and alive_h = en_h AND q_b low rises after por_n; en_h low drops alive_h} -380 -790 0 0 0.3 0.3 {}
T {through the NOR at once. hold_h = not alive_h drives the output-pin clamps. Power-down: leakage only.} -380 -768 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MGp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gate driver: g = not en_h,} 45 -112 0 0 0.18 0.18 {}
T {at VDDA level; 1u charges} 45 -98 0 0 0.18 0.18 {}
T {the header's gate in 20 ns} 45 -84 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MGn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 0 0 1 {name=l1 sig_type=std_logic lab=g}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -380 0 0 {name=MH l=0.45u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {header 100u: 2.9-5.2 mV average drop} 445 -392 0 0 0.18 0.18 {}
T {with the search's 20 uA (lgate bench)} 445 -378 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 150 0 0 {name=MC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {off clamp: vddsw to VSS} 445 138 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 560 100 0 0 {name=CD model=cap_cmim w=90e-6 l=90e-6 m=1 spiceprefix=X}
T {12 pF: the search's 0.2 pC a clock} 585 88 0 0 0.18 0.18 {}
T {edge droops vddsw < 20 mV} 585 102 0 0 0.18 0.18 {}
C {lab_pin.sym} 480 -300 0 1 {name=l2 sig_type=std_logic lab=vddsw}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -450 0 0 {name=MPr l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reset: q_b high while en_h is low} 2040 -530 0 1 0.18 0.18 {}
C {lab_pin.sym} 2080 -450 0 0 {name=l12 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 2120 -200 0 0 {name=l13 sig_type=std_logic lab=q_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 -450 0 0 {name=MPk l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak keeper} 2325 -462 0 0 0.18 0.18 {}
T {(l = 4u)} 2325 -448 0 0 0.18 0.18 {}
C {lab_pin.sym} 2260 -450 0 0 {name=l14 sig_type=std_logic lab=alive_h}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 100 0 0 {name=MNs l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {set: por_n at vddsw level,} 2040 70 0 1 0.18 0.18 {}
T {sized as the shifter's MN1} 2040 84 0 1 0.18 0.18 {}
C {lab_pin.sym} 2080 100 0 0 {name=l15 sig_type=std_logic lab=por_n}
C {lab_pin.sym} 2140 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 190 0 0 {name=MNe l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {only while en_h is high} 2040 220 0 1 0.18 0.18 {}
C {lab_pin.sym} 2080 190 0 0 {name=l17 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 2120 145 0 1 {name=l18 sig_type=std_logic lab=sx}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 100 0 0 {name=MNk l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeper} 2325 88 0 0 0.18 0.18 {}
C {lab_pin.sym} 2260 100 0 0 {name=l19 sig_type=std_logic lab=alive_h}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -460 0 0 {name=MPn1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {alive_h = NOR(q_b, g):} 2645 -472 0 0 0.18 0.18 {}
T {g drops it at once with en_h} 2645 -458 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -360 0 0 {name=MPn2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -360 0 0 {name=l20 sig_type=std_logic lab=g}
C {lab_pin.sym} 2640 -360 0 1 {name=l21 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2620 -410 0 1 {name=l22 sig_type=std_logic lab=pn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 100 0 0 {name=MNn1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 100 0 0 {name=MNn2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 100 0 0 {name=l23 sig_type=std_logic lab=g}
C {lab_pin.sym} 2700 -20 0 1 {name=l24 sig_type=std_logic lab=alive_h}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -100 0 0 {name=MHp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hold_h = not alive_h:} 3045 -112 0 0 0.18 0.18 {}
T {19 clamp gates} 3045 -98 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 100 0 0 {name=MHn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3300 200 0 0 {name=Cwa model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 3300 120 0 1 {name=l25 sig_type=std_logic lab=alive_h}
C {sg13g2_pr/cap_cpara.sym} 3420 200 0 0 {name=Cwh model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 3420 120 0 1 {name=l26 sig_type=std_logic lab=hold_h}
C {sg13g2_pr/cap_cpara.sym} 3540 200 0 0 {name=Cwp model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 3540 120 0 1 {name=l27 sig_type=std_logic lab=por_n}
T {estimated wire loads: alive_h and hold_h run to every logic-fed shifter} 3260 340 0 0 0.18 0.18 {}
T {and pin clamp (100 fF each), por_n to the logic's reset pins (50 fF)} 3260 354 0 0 0.18 0.18 {}
C {ptd_det.sym} 1200 -100 0 0 {name=xdet}
C {lab_pin.sym} 1300 -90 0 1 {name=l29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1300 -70 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 -90 0 0 {name=l31 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 1100 -70 0 0 {name=l32 sig_type=std_logic lab=g}
C {lab_pin.sym} 1300 -50 0 1 {name=l33 sig_type=std_logic lab=vddsw}
C {lab_pin.sym} 1300 -30 0 1 {name=l34 sig_type=std_logic lab=por_n}
T {rail detector: por_n rises with vddsw above 1.00 V,} 1100 80 0 0 0.18 0.18 {}
T {0.3-2.1 us after en_h; 1.4-5.7 uA from VDDA awake,} 1100 94 0 0 0.18 0.18 {}
T {leakage only in power-down} 1100 108 0 0 0.18 0.18 {}
