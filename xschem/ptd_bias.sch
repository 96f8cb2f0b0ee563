v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptd_bias: self-biased beta multiplier with start-up} -1550 -720 0 0 0.4 0.4 {}
T {M1-M4 with RB set I_B = n Ut ln8 / RB; M5-M15 copy I_B (gates on vbc) into the five bias lines.
The start-up chain pulls x high while vbn is low, and Msi then pulls vbc down until the loop runs.
Mc1-Mc7, beside the node each one shorts: power-down clamps, on when aon = 0 (Mc8 on vgs, Mc9-Mc11 on the start-up chain).} -1550 -670 0 0 0.2 0.2 {}
T {aon inverter} -1490 -490 0 0 0.2 0.2 {}
T {start-up pull-up, 4 x 0.3u/50u
in series: 0.15 uA} -1140 -520 0 0 0.2 0.2 {}
T {PMOS unit 2u/4u: I_B} -760 -490 0 0 0.2 0.2 {}
T {M4: loop diode, kept free of the DAC gates} -430 -230 0 0 0.2 0.2 {}
T {injector: pulls vbc low
until x falls} -920 -70 0 0 0.2 0.2 {}
T {K = 8: I_B = n Ut ln8 / RB,
1.0 uA at tt} -230 60 0 0 0.2 0.2 {}
T {RB = 2 units of rhigh, same unit
as RL and Rw (63 k)} -230 190 0 0 0.2 0.2 {}
T {x low when aon = 0} -1330 470 0 0 0.2 0.2 {}
T {sense: 4 I_B pulls x low
once vbn is up} -1080 470 0 0 0.2 0.2 {}
T {M1: beta multiplier, weak inversion;
hv type as the pair so n cancels in S} -800 470 0 0 0.2 0.2 {}
T {vbn diode, the NMOS unit} 40 470 0 0 0.2 0.2 {}
T {l = 8u: vcn leaves 0.25-0.45 V
across the NMOS unit} 490 470 0 0 0.2 0.2 {}
T {l = 8u: vcp leaves 0.28-0.63 V
across the PMOS unit} 940 -520 0 0 0.2 0.2 {}
T {I_B/4 for the vg replica} 1390 -490 0 0 0.2 0.2 {}
T {M12: pair replica at the pair density (200u/1u at I_B)
M13: tail headroom: pair sources near 0.7-0.8 V} 1340 470 0 0 0.2 0.2 {}
T {vbp diode, two PMOS units at 2 I_B:
the unit's VGS, apart from the loop} 1840 -520 0 0 0.2 0.2 {}
T {2 I_B into the vbp diode: slews the DAC gates
and wiring (11 pF) in start-up} 1780 520 0 0 0.2 0.2 {}
T {wire loads, bias lines to the core and window} 2300 100 0 0 0.2 0.2 {}
N -1550 -440 3000 -440 {lab=VDDA}
N -1550 440 3000 440 {lab=VSS}
N -1400 -440 -1400 -370 {lab=VDDA}
N -1400 -340 -1400 -370 {lab=VDDA}
N -1400 -310 -1400 -270 {lab=aonn}
N -1400 -270 -1400 -230 {lab=aonn}
N -1400 -200 -1400 -170 {lab=VSS}
N -1400 -170 -1400 440 {lab=VSS}
N -1440 -340 -1440 -270 {lab=aon}
N -1440 -270 -1440 -200 {lab=aon}
N -1520 -270 -1440 -270 {lab=aon}
N -1400 -270 -1120 -270 {lab=aonn}
N -1050 -440 -1050 -400 {lab=VDDA}
N -1050 -370 -1050 -400 {lab=VDDA}
N -1050 -340 -1050 -300 {lab=su1}
N -1050 -240 -1050 -200 {lab=su2}
N -1050 -140 -1050 -100 {lab=su3}
N -1090 -370 -1120 -370 {lab=aonn}
N -1090 -270 -1120 -270 {lab=aonn}
N -1090 -170 -1120 -170 {lab=aonn}
N -1090 -70 -1120 -70 {lab=aonn}
N -1120 -370 -1120 -270 {lab=aonn}
N -1120 -270 -1120 -170 {lab=aonn}
N -1120 -170 -1120 -70 {lab=aonn}
N -1050 -270 -960 -270 {lab=VDDA}
N -1050 -170 -960 -170 {lab=VDDA}
N -1050 -70 -960 -70 {lab=VDDA}
N -960 -440 -960 -270 {lab=VDDA}
N -960 -270 -960 -170 {lab=VDDA}
N -960 -170 -960 -70 {lab=VDDA}
N -1050 -40 -1050 100 {lab=x}
N -1050 100 -1050 220 {lab=x}
N -1050 220 -1050 310 {lab=x}
N -1240 220 -1050 220 {lab=x}
N -1240 220 -1240 310 {lab=x}
N -1050 100 -890 100 {lab=x}
N -1240 340 -1240 370 {lab=VSS}
N -1240 370 -1240 440 {lab=VSS}
N -1280 340 -1300 340 {lab=aonn}
N -1050 340 -1050 370 {lab=VSS}
N -1050 370 -1050 440 {lab=VSS}
N -1010 340 -990 340 {lab=vbn}
N -850 70 -850 20 {lab=vbc}
N -850 100 -850 130 {lab=VSS}
N -850 130 -850 440 {lab=VSS}
N -650 -440 -650 -370 {lab=VDDA}
N -650 -340 -650 -370 {lab=VDDA}
N -450 -440 -450 -370 {lab=VDDA}
N -450 -340 -450 -370 {lab=VDDA}
N -610 -340 -550 -340 {lab=vbc}
N -550 -340 -490 -340 {lab=vbc}
N -550 -340 -550 -250 {lab=vbc}
N -550 -250 -450 -250 {lab=vbc}
N -450 -310 -450 -250 {lab=vbc}
N -450 -250 -450 70 {lab=vbc}
N -250 -440 -250 -370 {lab=VDDA}
N -250 -340 -250 -370 {lab=VDDA}
N -250 -310 -250 -250 {lab=vbc}
N -250 -250 -450 -250 {lab=vbc}
N -210 -340 -190 -340 {lab=aon}
N -650 -310 -650 20 {lab=n1}
N -650 20 -650 70 {lab=n1}
N -610 100 -550 100 {lab=n1}
N -550 100 -490 100 {lab=n1}
N -550 100 -550 20 {lab=n1}
N -550 20 -650 20 {lab=n1}
N -760 310 -760 20 {lab=n1}
N -760 20 -650 20 {lab=n1}
N -760 340 -760 370 {lab=VSS}
N -760 370 -760 440 {lab=VSS}
N -720 340 -710 340 {lab=aonn}
N -650 100 -650 130 {lab=VSS}
N -650 130 -650 440 {lab=VSS}
N -450 100 -400 100 {lab=VSS}
N -450 130 -450 160 {lab=rs}
N -450 220 -450 250 {lab=rb}
N -450 310 -450 440 {lab=VSS}
N 100 -440 100 -370 {lab=VDDA}
N 100 -340 100 -370 {lab=VDDA}
N 60 -340 30 -340 {lab=vbc}
N 100 -310 100 0 {lab=vbn}
N 100 0 100 260 {lab=vbn}
N 100 260 100 310 {lab=vbn}
N 100 0 160 0 {lab=vbn}
N 60 340 60 260 {lab=vbn}
N 60 260 100 260 {lab=vbn}
N 100 340 100 370 {lab=VSS}
N 100 370 100 440 {lab=VSS}
N 300 310 300 260 {lab=vbn}
N 300 260 100 260 {lab=vbn}
N 300 340 300 370 {lab=VSS}
N 300 370 300 440 {lab=VSS}
N 340 340 360 340 {lab=aonn}
N 550 -440 550 -370 {lab=VDDA}
N 550 -340 550 -370 {lab=VDDA}
N 510 -340 480 -340 {lab=vbc}
N 550 -310 550 0 {lab=vcn}
N 550 0 550 260 {lab=vcn}
N 550 260 550 310 {lab=vcn}
N 550 0 610 0 {lab=vcn}
N 510 340 510 260 {lab=vcn}
N 510 260 550 260 {lab=vcn}
N 550 340 550 370 {lab=VSS}
N 550 370 550 440 {lab=VSS}
N 750 310 750 260 {lab=vcn}
N 750 260 550 260 {lab=vcn}
N 750 340 750 370 {lab=VSS}
N 750 370 750 440 {lab=VSS}
N 790 340 810 340 {lab=aonn}
N 1000 -440 1000 -370 {lab=VDDA}
N 1000 -340 1000 -370 {lab=VDDA}
N 960 -340 960 -250 {lab=vcp}
N 960 -250 1000 -250 {lab=vcp}
N 1000 -310 1000 -250 {lab=vcp}
N 1000 -250 1000 0 {lab=vcp}
N 1000 0 1000 310 {lab=vcp}
N 1000 0 1060 0 {lab=vcp}
N 1200 -440 1200 -370 {lab=VDDA}
N 1200 -340 1200 -370 {lab=VDDA}
N 1200 -310 1200 -250 {lab=vcp}
N 1200 -250 1000 -250 {lab=vcp}
N 1240 -340 1260 -340 {lab=aon}
N 960 340 930 340 {lab=vbn}
N 1000 340 1000 370 {lab=VSS}
N 1000 370 1000 440 {lab=VSS}
N 1450 -440 1450 -370 {lab=VDDA}
N 1450 -340 1450 -370 {lab=VDDA}
N 1410 -340 1380 -340 {lab=vbc}
N 1450 -310 1450 0 {lab=vg}
N 1450 0 1450 60 {lab=vg}
N 1450 60 1450 120 {lab=vg}
N 1450 120 1450 170 {lab=vg}
N 1450 0 1510 0 {lab=vg}
N 1410 200 1410 120 {lab=vg}
N 1410 120 1450 120 {lab=vg}
N 1450 200 1510 200 {lab=VSS}
N 1450 230 1450 270 {lab=vgs}
N 1450 270 1450 310 {lab=vgs}
N 1410 340 1410 270 {lab=vgs}
N 1410 270 1450 270 {lab=vgs}
N 1450 340 1450 370 {lab=VSS}
N 1450 370 1450 440 {lab=VSS}
N 1650 310 1650 60 {lab=vg}
N 1650 60 1450 60 {lab=vg}
N 1650 340 1650 370 {lab=VSS}
N 1650 370 1650 440 {lab=VSS}
N 1690 340 1710 340 {lab=aonn}
N 1900 -440 1900 -370 {lab=VDDA}
N 1900 -340 1900 -370 {lab=VDDA}
N 1860 -340 1860 -250 {lab=vbp}
N 1860 -250 1900 -250 {lab=vbp}
N 1900 -310 1900 -250 {lab=vbp}
N 1900 -250 1900 0 {lab=vbp}
N 1900 0 1900 310 {lab=vbp}
N 1900 0 1960 0 {lab=vbp}
N 2100 -440 2100 -370 {lab=VDDA}
N 2100 -340 2100 -370 {lab=VDDA}
N 2100 -310 2100 -250 {lab=vbp}
N 2100 -250 1900 -250 {lab=vbp}
N 2140 -340 2160 -340 {lab=aon}
N 1860 340 1830 340 {lab=vbn}
N 1900 340 1900 370 {lab=VSS}
N 1900 370 1900 440 {lab=VSS}
N 2350 200 2350 270 {lab=vbp}
N 2350 330 2350 440 {lab=VSS}
N 2500 200 2500 270 {lab=vcp}
N 2500 330 2500 440 {lab=VSS}
N 2650 200 2650 270 {lab=vbn}
N 2650 330 2650 440 {lab=VSS}
N 2800 200 2800 270 {lab=vcn}
N 2800 330 2800 440 {lab=VSS}
N 2950 200 2950 270 {lab=vg}
N 2950 330 2950 440 {lab=VSS}
C {iopin.sym} -1550 -440 2 0 {name=p1 lab=VDDA}
C {iopin.sym} -1550 440 2 0 {name=p2 lab=VSS}
C {ipin.sym} -1520 -270 0 0 {name=p3 lab=aon}
C {opin.sym} 1510 0 0 0 {name=p4 lab=vg}
C {opin.sym} 160 0 0 0 {name=p5 lab=vbn}
C {opin.sym} 1960 0 0 0 {name=p6 lab=vbp}
C {opin.sym} 610 0 0 0 {name=p7 lab=vcn}
C {opin.sym} 1060 0 0 0 {name=p8 lab=vcp}
C {lab_pin.sym} -1200 -270 0 0 {name=l1 sig_type=std_logic lab=aonn}
C {lab_pin.sym} -1050 -320 0 0 {name=l2 sig_type=std_logic lab=su1}
C {lab_pin.sym} -1050 -220 0 0 {name=l3 sig_type=std_logic lab=su2}
C {lab_pin.sym} -1050 -120 0 0 {name=l4 sig_type=std_logic lab=su3}
C {lab_pin.sym} -1050 160 0 0 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} -1300 340 0 0 {name=l6 sig_type=std_logic lab=aonn}
C {lab_pin.sym} -990 340 2 0 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -850 20 0 0 {name=l8 sig_type=std_logic lab=vbc}
C {lab_pin.sym} -190 -340 2 0 {name=l9 sig_type=std_logic lab=aon}
C {lab_pin.sym} -650 -100 0 0 {name=l10 sig_type=std_logic lab=n1}
C {lab_pin.sym} -450 -100 2 0 {name=l11 sig_type=std_logic lab=vbc}
C {lab_pin.sym} -710 340 2 0 {name=l12 sig_type=std_logic lab=aonn}
C {lab_pin.sym} -400 100 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -450 145 0 0 {name=l14 sig_type=std_logic lab=rs}
C {lab_pin.sym} -450 235 0 0 {name=l15 sig_type=std_logic lab=rb}
C {lab_pin.sym} 30 -340 0 0 {name=l16 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 360 340 2 0 {name=l17 sig_type=std_logic lab=aonn}
C {lab_pin.sym} 480 -340 0 0 {name=l18 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 810 340 2 0 {name=l19 sig_type=std_logic lab=aonn}
C {lab_pin.sym} 1260 -340 2 0 {name=l20 sig_type=std_logic lab=aon}
C {lab_pin.sym} 930 340 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1380 -340 0 0 {name=l22 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1510 200 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1450 250 2 0 {name=l24 sig_type=std_logic lab=vgs}
C {lab_pin.sym} 1710 340 2 0 {name=l25 sig_type=std_logic lab=aonn}
C {lab_pin.sym} 2160 -340 2 0 {name=l26 sig_type=std_logic lab=aon}
C {lab_pin.sym} 1830 340 0 0 {name=l27 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2350 200 0 0 {name=l28 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2500 200 0 0 {name=l29 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2650 200 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2800 200 0 0 {name=l31 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2950 200 0 0 {name=l32 sig_type=std_logic lab=vg}
C {sg13g2_pr/sg13_hv_pmos.sym} -1420 -340 0 0 {name=Minvp
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1420 -200 0 0 {name=Minvn
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -1070 -370 0 0 {name=Msu1
l=50u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -1070 -270 0 0 {name=Msu2
l=50u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -1070 -170 0 0 {name=Msu3
l=50u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -1070 -70 0 0 {name=Msu4
l=50u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1260 340 0 0 {name=Msc
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1030 340 0 1 {name=Mss
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -870 100 0 0 {name=Msi
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -630 -340 0 1 {name=M3
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -470 -340 0 0 {name=M4
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -230 -340 0 1 {name=Mc7
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -740 340 0 1 {name=Mc6
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -630 100 0 1 {name=M1
l=1u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -470 100 0 0 {name=M2
l=1u
w=80u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} -450 190 0 0 {name=RB1
w=0.5e-6
l=10.5e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=31.4k
}
C {sg13g2_pr/rhigh.sym} -450 280 0 0 {name=RB2
w=0.5e-6
l=10.5e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=31.4k
}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -340 0 0 {name=M5
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 340 0 0 {name=M6
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 340 0 1 {name=Mc3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 530 -340 0 0 {name=M7
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 530 340 0 0 {name=M8
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 770 340 0 1 {name=Mc4
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -340 0 0 {name=M10
l=8u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -340 0 1 {name=Mc2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 340 0 0 {name=M9
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1430 -340 0 0 {name=M11
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1430 200 0 0 {name=M12
l=1u
w=50u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1430 340 0 0 {name=M13
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1670 340 0 1 {name=Mc5
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -340 0 0 {name=M15
l=4u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 -340 0 1 {name=Mc1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 340 0 0 {name=M14
l=4u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 2350 300 0 0 {name=Cvbp
model=cparasitic
C=50f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 2500 300 0 0 {name=Cvcp
model=cparasitic
C=50f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 2650 300 0 0 {name=Cvbn
model=cparasitic
C=50f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 2800 300 0 0 {name=Cvcn
model=cparasitic
C=50f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 2950 300 0 0 {name=Cvg
model=cparasitic
C=50f
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -860 -350 0 1 {name=Mc9 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1050 -320 -880 -320 {lab=su1}
N -880 -380 -960 -380 {lab=VDDA}
N -880 -350 -880 -380 {lab=VDDA}
N -840 -350 -820 -350 {lab=aon}
C {sg13g2_pr/sg13_hv_pmos.sym} -860 -250 0 1 {name=Mc10 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1050 -220 -880 -220 {lab=su2}
N -880 -280 -960 -280 {lab=VDDA}
N -880 -250 -880 -280 {lab=VDDA}
N -840 -250 -820 -250 {lab=aon}
C {sg13g2_pr/sg13_hv_pmos.sym} -860 -150 0 1 {name=Mc11 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1050 -120 -880 -120 {lab=su3}
N -880 -180 -960 -180 {lab=VDDA}
N -880 -150 -880 -180 {lab=VDDA}
N -840 -150 -820 -150 {lab=aon}
C {lab_pin.sym} -820 -350 2 0 {name=l33 sig_type=std_logic lab=aon}
C {lab_pin.sym} -820 -250 2 0 {name=l34 sig_type=std_logic lab=aon}
C {lab_pin.sym} -820 -150 2 0 {name=l35 sig_type=std_logic lab=aon}
T {Mc9-Mc11: aon = 0: su1-su3 to VDDA;} -800 -310 0 0 0.2 0.2 {}
T {between off PMOS they were held by leakage;} -800 -295 0 0 0.2 0.2 {}
T {Msu4 then holds VDDA off x. 0.5u/0.5u} -800 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1570 340 0 1 {name=Mc8 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1450 270 1550 270 {lab=vgs}
N 1550 270 1550 310 {lab=vgs}
N 1550 340 1550 370 {lab=VSS}
N 1550 370 1550 440 {lab=VSS}
N 1590 340 1610 340 {lab=aonn}
C {lab_pin.sym} 1610 340 2 0 {name=l36 sig_type=std_logic lab=aonn}
T {Mc8: aon = 0: vgs to VSS; with vg at 0} 1480 600 0 0 0.2 0.2 {}
T {and no current in M13 it was held by leakage} 1480 615 0 0 0.2 0.2 {}
