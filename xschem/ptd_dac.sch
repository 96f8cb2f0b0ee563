v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptd_dac: 7-bit binary-weighted cascoded PMOS source} -550 -880 0 0 0.4 0.4 {}
T {Bit k: 2^k units of ptd_dacunit (unit 0.5u/20u = I_B/20 (60 nA), one device each) in parallel into ck, one cascode of 2^k x 1u/1u,
then steered to iout (bk = 1) or to the dump (bk = 0). Every bit's column is drawn the same way; bit 6 on the left, bit 0 on the right.
Mpu0-Mpu6 off: cascode sources to VDDA; Mdo0-Mdo6 off: steering nodes d0-d6 to VSS through aon's own inverter (Mai), so that no node
rests on leakage in power-down (the dump PMOS alone leaves dk near |Vtp|, held by subthreshold current).} -550 -830 0 0 0.2 0.2 {}
T {off: vbp to VDDA} -390 -560 0 0 0.2 0.2 {}
T {bit 6: 64 units} -60 -650 0 0 0.2 0.2 {}
T {bit 5: 32 units} 390 -650 0 0 0.2 0.2 {}
T {bit 4: 16 units} 840 -650 0 0 0.2 0.2 {}
T {bit 3: 8 units} 1290 -650 0 0 0.2 0.2 {}
T {bit 2: 4 units} 1740 -650 0 0 0.2 0.2 {}
T {bit 1: 2 units} 2190 -650 0 0 0.2 0.2 {}
T {bit 0: 1 unit} 2640 -650 0 0 0.2 0.2 {}
T {bit 6 cascode,
64 x 1u/1u} 130 -360 0 0 0.2 0.2 {}
T {bit 5 cascode,
32 x 1u/1u} 580 -360 0 0 0.2 0.2 {}
T {bit 4 cascode,
16 x 1u/1u} 1030 -360 0 0 0.2 0.2 {}
T {bit 3 cascode,
8 x 1u/1u} 1480 -360 0 0 0.2 0.2 {}
T {bit 2 cascode,
4 x 1u/1u} 1930 -360 0 0 0.2 0.2 {}
T {bit 1 cascode,
2 x 1u/1u} 2380 -360 0 0 0.2 0.2 {}
T {bit 0 cascode,
1 x 1u/1u} 2830 -360 0 0 0.2 0.2 {}
T {to iout} -170 -90 0 0 0.2 0.2 {}
T {to dump} 150 -150 0 0 0.2 0.2 {}
T {bit 6 inverter} 80 100 0 0 0.2 0.2 {}
T {bit 5 inverter} 530 100 0 0 0.2 0.2 {}
T {bit 4 inverter} 980 100 0 0 0.2 0.2 {}
T {bit 3 inverter} 1430 100 0 0 0.2 0.2 {}
T {bit 2 inverter} 1880 100 0 0 0.2 0.2 {}
T {bit 1 inverter} 2330 100 0 0 0.2 0.2 {}
T {bit 0 inverter} 2780 100 0 0 0.2 0.2 {}
N -550 -600 3000 -600 {lab=VDDA}
N -550 240 3000 240 {lab=VSS}
N -100 -100 3000 -100 {lab=iout}
N -400 -600 -400 -530 {lab=VDDA}
N -400 -500 -400 -530 {lab=VDDA}
N -400 -470 -400 -440 {lab=vbp}
N -550 -440 -400 -440 {lab=vbp}
N -440 -500 -460 -500 {lab=aon}
N 0 -600 0 -540 {lab=VDDA}
N -40 -500 -60 -500 {lab=vbp}
N 200 -600 200 -530 {lab=VDDA}
N 200 -500 200 -530 {lab=VDDA}
N 200 -470 200 -420 {lab=c6}
N 200 -420 0 -420 {lab=c6}
N 240 -500 260 -500 {lab=aon}
N 0 -460 0 -420 {lab=c6}
N 0 -420 0 -370 {lab=c6}
N 0 -340 60 -340 {lab=VDDA}
N -40 -340 -60 -340 {lab=vcp}
N 0 -310 0 -260 {lab=d6}
N -100 -260 0 -260 {lab=d6}
N 0 -260 100 -260 {lab=d6}
N -100 -260 -100 -230 {lab=d6}
N 100 -260 100 -230 {lab=d6}
N -100 -200 0 -200 {lab=VDDA}
N 0 -200 100 -200 {lab=VDDA}
N 0 -200 0 -130 {lab=VDDA}
N -140 -200 -160 -200 {lab=bn6}
N 140 -200 160 -200 {lab=b6}
N -100 -170 -100 -100 {lab=iout}
N 100 -170 100 -130 {lab=VSS}
N 0 -30 0 -60 {lab=VDDA}
N 0 0 0 -30 {lab=VDDA}
N 0 30 0 60 {lab=bn6}
N 0 60 0 90 {lab=bn6}
N 0 60 60 60 {lab=bn6}
N -40 0 -40 60 {lab=b6}
N -40 60 -40 120 {lab=b6}
N -140 60 -40 60 {lab=b6}
N 0 120 0 150 {lab=VSS}
N 0 150 0 240 {lab=VSS}
N 450 -600 450 -540 {lab=VDDA}
N 410 -500 390 -500 {lab=vbp}
N 650 -600 650 -530 {lab=VDDA}
N 650 -500 650 -530 {lab=VDDA}
N 650 -470 650 -420 {lab=c5}
N 650 -420 450 -420 {lab=c5}
N 690 -500 710 -500 {lab=aon}
N 450 -460 450 -420 {lab=c5}
N 450 -420 450 -370 {lab=c5}
N 450 -340 510 -340 {lab=VDDA}
N 410 -340 390 -340 {lab=vcp}
N 450 -310 450 -260 {lab=d5}
N 350 -260 450 -260 {lab=d5}
N 450 -260 550 -260 {lab=d5}
N 350 -260 350 -230 {lab=d5}
N 550 -260 550 -230 {lab=d5}
N 350 -200 450 -200 {lab=VDDA}
N 450 -200 550 -200 {lab=VDDA}
N 450 -200 450 -130 {lab=VDDA}
N 310 -200 290 -200 {lab=bn5}
N 590 -200 610 -200 {lab=b5}
N 350 -170 350 -100 {lab=iout}
N 550 -170 550 -130 {lab=VSS}
N 450 -30 450 -60 {lab=VDDA}
N 450 0 450 -30 {lab=VDDA}
N 450 30 450 60 {lab=bn5}
N 450 60 450 90 {lab=bn5}
N 450 60 510 60 {lab=bn5}
N 410 0 410 60 {lab=b5}
N 410 60 410 120 {lab=b5}
N 310 60 410 60 {lab=b5}
N 450 120 450 150 {lab=VSS}
N 450 150 450 240 {lab=VSS}
N 900 -600 900 -540 {lab=VDDA}
N 860 -500 840 -500 {lab=vbp}
N 1100 -600 1100 -530 {lab=VDDA}
N 1100 -500 1100 -530 {lab=VDDA}
N 1100 -470 1100 -420 {lab=c4}
N 1100 -420 900 -420 {lab=c4}
N 1140 -500 1160 -500 {lab=aon}
N 900 -460 900 -420 {lab=c4}
N 900 -420 900 -370 {lab=c4}
N 900 -340 960 -340 {lab=VDDA}
N 860 -340 840 -340 {lab=vcp}
N 900 -310 900 -260 {lab=d4}
N 800 -260 900 -260 {lab=d4}
N 900 -260 1000 -260 {lab=d4}
N 800 -260 800 -230 {lab=d4}
N 1000 -260 1000 -230 {lab=d4}
N 800 -200 900 -200 {lab=VDDA}
N 900 -200 1000 -200 {lab=VDDA}
N 900 -200 900 -130 {lab=VDDA}
N 760 -200 740 -200 {lab=bn4}
N 1040 -200 1060 -200 {lab=b4}
N 800 -170 800 -100 {lab=iout}
N 1000 -170 1000 -130 {lab=VSS}
N 900 -30 900 -60 {lab=VDDA}
N 900 0 900 -30 {lab=VDDA}
N 900 30 900 60 {lab=bn4}
N 900 60 900 90 {lab=bn4}
N 900 60 960 60 {lab=bn4}
N 860 0 860 60 {lab=b4}
N 860 60 860 120 {lab=b4}
N 760 60 860 60 {lab=b4}
N 900 120 900 150 {lab=VSS}
N 900 150 900 240 {lab=VSS}
N 1350 -600 1350 -540 {lab=VDDA}
N 1310 -500 1290 -500 {lab=vbp}
N 1550 -600 1550 -530 {lab=VDDA}
N 1550 -500 1550 -530 {lab=VDDA}
N 1550 -470 1550 -420 {lab=c3}
N 1550 -420 1350 -420 {lab=c3}
N 1590 -500 1610 -500 {lab=aon}
N 1350 -460 1350 -420 {lab=c3}
N 1350 -420 1350 -370 {lab=c3}
N 1350 -340 1410 -340 {lab=VDDA}
N 1310 -340 1290 -340 {lab=vcp}
N 1350 -310 1350 -260 {lab=d3}
N 1250 -260 1350 -260 {lab=d3}
N 1350 -260 1450 -260 {lab=d3}
N 1250 -260 1250 -230 {lab=d3}
N 1450 -260 1450 -230 {lab=d3}
N 1250 -200 1350 -200 {lab=VDDA}
N 1350 -200 1450 -200 {lab=VDDA}
N 1350 -200 1350 -130 {lab=VDDA}
N 1210 -200 1190 -200 {lab=bn3}
N 1490 -200 1510 -200 {lab=b3}
N 1250 -170 1250 -100 {lab=iout}
N 1450 -170 1450 -130 {lab=VSS}
N 1350 -30 1350 -60 {lab=VDDA}
N 1350 0 1350 -30 {lab=VDDA}
N 1350 30 1350 60 {lab=bn3}
N 1350 60 1350 90 {lab=bn3}
N 1350 60 1410 60 {lab=bn3}
N 1310 0 1310 60 {lab=b3}
N 1310 60 1310 120 {lab=b3}
N 1210 60 1310 60 {lab=b3}
N 1350 120 1350 150 {lab=VSS}
N 1350 150 1350 240 {lab=VSS}
N 1800 -600 1800 -540 {lab=VDDA}
N 1760 -500 1740 -500 {lab=vbp}
N 2000 -600 2000 -530 {lab=VDDA}
N 2000 -500 2000 -530 {lab=VDDA}
N 2000 -470 2000 -420 {lab=c2}
N 2000 -420 1800 -420 {lab=c2}
N 2040 -500 2060 -500 {lab=aon}
N 1800 -460 1800 -420 {lab=c2}
N 1800 -420 1800 -370 {lab=c2}
N 1800 -340 1860 -340 {lab=VDDA}
N 1760 -340 1740 -340 {lab=vcp}
N 1800 -310 1800 -260 {lab=d2}
N 1700 -260 1800 -260 {lab=d2}
N 1800 -260 1900 -260 {lab=d2}
N 1700 -260 1700 -230 {lab=d2}
N 1900 -260 1900 -230 {lab=d2}
N 1700 -200 1800 -200 {lab=VDDA}
N 1800 -200 1900 -200 {lab=VDDA}
N 1800 -200 1800 -130 {lab=VDDA}
N 1660 -200 1640 -200 {lab=bn2}
N 1940 -200 1960 -200 {lab=b2}
N 1700 -170 1700 -100 {lab=iout}
N 1900 -170 1900 -130 {lab=VSS}
N 1800 -30 1800 -60 {lab=VDDA}
N 1800 0 1800 -30 {lab=VDDA}
N 1800 30 1800 60 {lab=bn2}
N 1800 60 1800 90 {lab=bn2}
N 1800 60 1860 60 {lab=bn2}
N 1760 0 1760 60 {lab=b2}
N 1760 60 1760 120 {lab=b2}
N 1660 60 1760 60 {lab=b2}
N 1800 120 1800 150 {lab=VSS}
N 1800 150 1800 240 {lab=VSS}
N 2250 -600 2250 -540 {lab=VDDA}
N 2210 -500 2190 -500 {lab=vbp}
N 2450 -600 2450 -530 {lab=VDDA}
N 2450 -500 2450 -530 {lab=VDDA}
N 2450 -470 2450 -420 {lab=c1}
N 2450 -420 2250 -420 {lab=c1}
N 2490 -500 2510 -500 {lab=aon}
N 2250 -460 2250 -420 {lab=c1}
N 2250 -420 2250 -370 {lab=c1}
N 2250 -340 2310 -340 {lab=VDDA}
N 2210 -340 2190 -340 {lab=vcp}
N 2250 -310 2250 -260 {lab=d1}
N 2150 -260 2250 -260 {lab=d1}
N 2250 -260 2350 -260 {lab=d1}
N 2150 -260 2150 -230 {lab=d1}
N 2350 -260 2350 -230 {lab=d1}
N 2150 -200 2250 -200 {lab=VDDA}
N 2250 -200 2350 -200 {lab=VDDA}
N 2250 -200 2250 -130 {lab=VDDA}
N 2110 -200 2090 -200 {lab=bn1}
N 2390 -200 2410 -200 {lab=b1}
N 2150 -170 2150 -100 {lab=iout}
N 2350 -170 2350 -130 {lab=VSS}
N 2250 -30 2250 -60 {lab=VDDA}
N 2250 0 2250 -30 {lab=VDDA}
N 2250 30 2250 60 {lab=bn1}
N 2250 60 2250 90 {lab=bn1}
N 2250 60 2310 60 {lab=bn1}
N 2210 0 2210 60 {lab=b1}
N 2210 60 2210 120 {lab=b1}
N 2110 60 2210 60 {lab=b1}
N 2250 120 2250 150 {lab=VSS}
N 2250 150 2250 240 {lab=VSS}
N 2700 -600 2700 -540 {lab=VDDA}
N 2660 -500 2640 -500 {lab=vbp}
N 2900 -600 2900 -530 {lab=VDDA}
N 2900 -500 2900 -530 {lab=VDDA}
N 2900 -470 2900 -420 {lab=c0}
N 2900 -420 2700 -420 {lab=c0}
N 2940 -500 2960 -500 {lab=aon}
N 2700 -460 2700 -420 {lab=c0}
N 2700 -420 2700 -370 {lab=c0}
N 2700 -340 2760 -340 {lab=VDDA}
N 2660 -340 2640 -340 {lab=vcp}
N 2700 -310 2700 -260 {lab=d0}
N 2600 -260 2700 -260 {lab=d0}
N 2700 -260 2800 -260 {lab=d0}
N 2600 -260 2600 -230 {lab=d0}
N 2800 -260 2800 -230 {lab=d0}
N 2600 -200 2700 -200 {lab=VDDA}
N 2700 -200 2800 -200 {lab=VDDA}
N 2700 -200 2700 -130 {lab=VDDA}
N 2560 -200 2540 -200 {lab=bn0}
N 2840 -200 2860 -200 {lab=b0}
N 2600 -170 2600 -100 {lab=iout}
N 2800 -170 2800 -130 {lab=VSS}
N 2700 -30 2700 -60 {lab=VDDA}
N 2700 0 2700 -30 {lab=VDDA}
N 2700 30 2700 60 {lab=bn0}
N 2700 60 2700 90 {lab=bn0}
N 2700 60 2760 60 {lab=bn0}
N 2660 0 2660 60 {lab=b0}
N 2660 60 2660 120 {lab=b0}
N 2560 60 2660 60 {lab=b0}
N 2700 120 2700 150 {lab=VSS}
N 2700 150 2700 240 {lab=VSS}
C {iopin.sym} -550 -600 2 0 {name=p1 lab=VDDA}
C {iopin.sym} -550 240 2 0 {name=p2 lab=VSS}
C {ipin.sym} -140 60 0 0 {name=p3 lab=b6}
C {ipin.sym} 310 60 0 0 {name=p4 lab=b5}
C {ipin.sym} 760 60 0 0 {name=p5 lab=b4}
C {ipin.sym} 1210 60 0 0 {name=p6 lab=b3}
C {ipin.sym} 1660 60 0 0 {name=p7 lab=b2}
C {ipin.sym} 2110 60 0 0 {name=p8 lab=b1}
C {ipin.sym} 2560 60 0 0 {name=p9 lab=b0}
C {iopin.sym} 3000 -100 0 0 {name=p10 lab=iout}
C {ipin.sym} -550 -440 0 0 {name=p11 lab=vbp}
C {ipin.sym} -550 -340 0 0 {name=p12 lab=vcp}
C {ipin.sym} -550 -260 0 0 {name=p13 lab=aon}
C {lab_pin.sym} -460 -500 0 0 {name=l0 sig_type=std_logic lab=aon}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -500 0 0 {name=Moff
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {ptd_dacunit.sym} 0 -500 0 0 {name=xu6[63:0]}
C {lab_pin.sym} -60 -500 0 0 {name=l6a sig_type=std_logic lab=vbp}
C {lab_pin.sym} 260 -500 2 0 {name=l6b sig_type=std_logic lab=aon}
C {lab_pin.sym} 0 -395 2 0 {name=l6c sig_type=std_logic lab=c6}
C {lab_pin.sym} 60 -340 2 0 {name=l6d sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -60 -340 0 0 {name=l6e sig_type=std_logic lab=vcp}
C {lab_pin.sym} 0 -285 2 0 {name=l6f sig_type=std_logic lab=d6}
C {lab_pin.sym} 0 -130 0 0 {name=l6g sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -160 -200 0 0 {name=l6h sig_type=std_logic lab=bn6}
C {lab_pin.sym} 160 -200 2 0 {name=l6i sig_type=std_logic lab=b6}
C {lab_pin.sym} 100 -130 2 0 {name=l6j sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -60 0 0 {name=l6k sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 60 60 2 0 {name=l6l sig_type=std_logic lab=bn6}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -500 0 1 {name=Mpu6
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -340 0 0 {name=Mc6
l=1u
w=64u
ng=64
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 -200 0 0 {name=Mso6
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -200 0 1 {name=Msd6
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 0 0 0 {name=Mip6
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 120 0 0 {name=Min6
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {ptd_dacunit.sym} 450 -500 0 0 {name=xu5[31:0]}
C {lab_pin.sym} 390 -500 0 0 {name=l5a sig_type=std_logic lab=vbp}
C {lab_pin.sym} 710 -500 2 0 {name=l5b sig_type=std_logic lab=aon}
C {lab_pin.sym} 450 -395 2 0 {name=l5c sig_type=std_logic lab=c5}
C {lab_pin.sym} 510 -340 2 0 {name=l5d sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 390 -340 0 0 {name=l5e sig_type=std_logic lab=vcp}
C {lab_pin.sym} 450 -285 2 0 {name=l5f sig_type=std_logic lab=d5}
C {lab_pin.sym} 450 -130 0 0 {name=l5g sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 290 -200 0 0 {name=l5h sig_type=std_logic lab=bn5}
C {lab_pin.sym} 610 -200 2 0 {name=l5i sig_type=std_logic lab=b5}
C {lab_pin.sym} 550 -130 2 0 {name=l5j sig_type=std_logic lab=VSS}
C {lab_pin.sym} 450 -60 0 0 {name=l5k sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 510 60 2 0 {name=l5l sig_type=std_logic lab=bn5}
C {sg13g2_pr/sg13_hv_pmos.sym} 670 -500 0 1 {name=Mpu5
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 430 -340 0 0 {name=Mc5
l=1u
w=32u
ng=32
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 330 -200 0 0 {name=Mso5
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 570 -200 0 1 {name=Msd5
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 430 0 0 0 {name=Mip5
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 430 120 0 0 {name=Min5
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {ptd_dacunit.sym} 900 -500 0 0 {name=xu4[15:0]}
C {lab_pin.sym} 840 -500 0 0 {name=l4a sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1160 -500 2 0 {name=l4b sig_type=std_logic lab=aon}
C {lab_pin.sym} 900 -395 2 0 {name=l4c sig_type=std_logic lab=c4}
C {lab_pin.sym} 960 -340 2 0 {name=l4d sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 840 -340 0 0 {name=l4e sig_type=std_logic lab=vcp}
C {lab_pin.sym} 900 -285 2 0 {name=l4f sig_type=std_logic lab=d4}
C {lab_pin.sym} 900 -130 0 0 {name=l4g sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 740 -200 0 0 {name=l4h sig_type=std_logic lab=bn4}
C {lab_pin.sym} 1060 -200 2 0 {name=l4i sig_type=std_logic lab=b4}
C {lab_pin.sym} 1000 -130 2 0 {name=l4j sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -60 0 0 {name=l4k sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 960 60 2 0 {name=l4l sig_type=std_logic lab=bn4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -500 0 1 {name=Mpu4
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -340 0 0 {name=Mc4
l=1u
w=16u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -200 0 0 {name=Mso4
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -200 0 1 {name=Msd4
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 0 0 0 {name=Mip4
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 120 0 0 {name=Min4
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {ptd_dacunit.sym} 1350 -500 0 0 {name=xu3[7:0]}
C {lab_pin.sym} 1290 -500 0 0 {name=l3a sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1610 -500 2 0 {name=l3b sig_type=std_logic lab=aon}
C {lab_pin.sym} 1350 -395 2 0 {name=l3c sig_type=std_logic lab=c3}
C {lab_pin.sym} 1410 -340 2 0 {name=l3d sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1290 -340 0 0 {name=l3e sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1350 -285 2 0 {name=l3f sig_type=std_logic lab=d3}
C {lab_pin.sym} 1350 -130 0 0 {name=l3g sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1190 -200 0 0 {name=l3h sig_type=std_logic lab=bn3}
C {lab_pin.sym} 1510 -200 2 0 {name=l3i sig_type=std_logic lab=b3}
C {lab_pin.sym} 1450 -130 2 0 {name=l3j sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1350 -60 0 0 {name=l3k sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1410 60 2 0 {name=l3l sig_type=std_logic lab=bn3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1570 -500 0 1 {name=Mpu3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1330 -340 0 0 {name=Mc3
l=1u
w=8u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1230 -200 0 0 {name=Mso3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1470 -200 0 1 {name=Msd3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1330 0 0 0 {name=Mip3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1330 120 0 0 {name=Min3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {ptd_dacunit.sym} 1800 -500 0 0 {name=xu2[3:0]}
C {lab_pin.sym} 1740 -500 0 0 {name=l2a sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2060 -500 2 0 {name=l2b sig_type=std_logic lab=aon}
C {lab_pin.sym} 1800 -395 2 0 {name=l2c sig_type=std_logic lab=c2}
C {lab_pin.sym} 1860 -340 2 0 {name=l2d sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1740 -340 0 0 {name=l2e sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1800 -285 2 0 {name=l2f sig_type=std_logic lab=d2}
C {lab_pin.sym} 1800 -130 0 0 {name=l2g sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1640 -200 0 0 {name=l2h sig_type=std_logic lab=bn2}
C {lab_pin.sym} 1960 -200 2 0 {name=l2i sig_type=std_logic lab=b2}
C {lab_pin.sym} 1900 -130 2 0 {name=l2j sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 -60 0 0 {name=l2k sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1860 60 2 0 {name=l2l sig_type=std_logic lab=bn2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 -500 0 1 {name=Mpu2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -340 0 0 {name=Mc2
l=1u
w=4u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -200 0 0 {name=Mso2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -200 0 1 {name=Msd2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 0 0 0 {name=Mip2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 120 0 0 {name=Min2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {ptd_dacunit.sym} 2250 -500 0 0 {name=xu1[1:0]}
C {lab_pin.sym} 2190 -500 0 0 {name=l1a sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2510 -500 2 0 {name=l1b sig_type=std_logic lab=aon}
C {lab_pin.sym} 2250 -395 2 0 {name=l1c sig_type=std_logic lab=c1}
C {lab_pin.sym} 2310 -340 2 0 {name=l1d sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2190 -340 0 0 {name=l1e sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2250 -285 2 0 {name=l1f sig_type=std_logic lab=d1}
C {lab_pin.sym} 2250 -130 0 0 {name=l1g sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2090 -200 0 0 {name=l1h sig_type=std_logic lab=bn1}
C {lab_pin.sym} 2410 -200 2 0 {name=l1i sig_type=std_logic lab=b1}
C {lab_pin.sym} 2350 -130 2 0 {name=l1j sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2250 -60 0 0 {name=l1k sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2310 60 2 0 {name=l1l sig_type=std_logic lab=bn1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2470 -500 0 1 {name=Mpu1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2230 -340 0 0 {name=Mc1
l=1u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2130 -200 0 0 {name=Mso1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2370 -200 0 1 {name=Msd1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2230 0 0 0 {name=Mip1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2230 120 0 0 {name=Min1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {ptd_dacunit.sym} 2700 -500 0 0 {name=xu0}
C {lab_pin.sym} 2640 -500 0 0 {name=l0a sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2960 -500 2 0 {name=l0b sig_type=std_logic lab=aon}
C {lab_pin.sym} 2700 -395 2 0 {name=l0c sig_type=std_logic lab=c0}
C {lab_pin.sym} 2760 -340 2 0 {name=l0d sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2640 -340 0 0 {name=l0e sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2700 -285 2 0 {name=l0f sig_type=std_logic lab=d0}
C {lab_pin.sym} 2700 -130 0 0 {name=l0g sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2540 -200 0 0 {name=l0h sig_type=std_logic lab=bn0}
C {lab_pin.sym} 2860 -200 2 0 {name=l0i sig_type=std_logic lab=b0}
C {lab_pin.sym} 2800 -130 2 0 {name=l0j sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2700 -60 0 0 {name=l0k sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2760 60 2 0 {name=l0l sig_type=std_logic lab=bn0}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 -500 0 1 {name=Mpu0
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 -340 0 0 {name=Mc0
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 -200 0 0 {name=Mso0
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 -200 0 1 {name=Msd0
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 0 0 0 {name=Mip0
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 120 0 0 {name=Min0
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 330 0 0 {name=Maip
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -380 300 2 0 {name=lai1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -380 330 2 0 {name=lai2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -380 360 2 0 {name=lai3 sig_type=std_logic lab=aonn}
C {lab_pin.sym} -420 330 0 0 {name=lai4 sig_type=std_logic lab=aon}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 470 0 0 {name=Main
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -380 440 2 0 {name=lai5 sig_type=std_logic lab=aonn}
C {lab_pin.sym} -380 470 2 0 {name=lai6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 500 2 0 {name=lai7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -420 470 0 0 {name=lai8 sig_type=std_logic lab=aon}
T {aon's inverter: aonn} -460 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 450 0 0 {name=Mdo0
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 420 2 0 {name=ldo0a sig_type=std_logic lab=d0}
C {lab_pin.sym} 2820 450 2 0 {name=ldo0b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 480 2 0 {name=ldo0c sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 450 0 0 {name=ldo0d sig_type=std_logic lab=aonn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2350 450 0 0 {name=Mdo1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2370 420 2 0 {name=ldo1a sig_type=std_logic lab=d1}
C {lab_pin.sym} 2370 450 2 0 {name=ldo1b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2370 480 2 0 {name=ldo1c sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2330 450 0 0 {name=ldo1d sig_type=std_logic lab=aonn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 450 0 0 {name=Mdo2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 420 2 0 {name=ldo2a sig_type=std_logic lab=d2}
C {lab_pin.sym} 1920 450 2 0 {name=ldo2b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 480 2 0 {name=ldo2c sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 450 0 0 {name=ldo2d sig_type=std_logic lab=aonn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 450 0 0 {name=Mdo3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1470 420 2 0 {name=ldo3a sig_type=std_logic lab=d3}
C {lab_pin.sym} 1470 450 2 0 {name=ldo3b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1470 480 2 0 {name=ldo3c sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1430 450 0 0 {name=ldo3d sig_type=std_logic lab=aonn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 450 0 0 {name=Mdo4
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 420 2 0 {name=ldo4a sig_type=std_logic lab=d4}
C {lab_pin.sym} 1020 450 2 0 {name=ldo4b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 480 2 0 {name=ldo4c sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 450 0 0 {name=ldo4d sig_type=std_logic lab=aonn}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 450 0 0 {name=Mdo5
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 570 420 2 0 {name=ldo5a sig_type=std_logic lab=d5}
C {lab_pin.sym} 570 450 2 0 {name=ldo5b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 570 480 2 0 {name=ldo5c sig_type=std_logic lab=VSS}
C {lab_pin.sym} 530 450 0 0 {name=ldo5d sig_type=std_logic lab=aonn}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 450 0 0 {name=Mdo6
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 420 2 0 {name=ldo6a sig_type=std_logic lab=d6}
C {lab_pin.sym} 120 450 2 0 {name=ldo6b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 480 2 0 {name=ldo6c sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 450 0 0 {name=ldo6d sig_type=std_logic lab=aonn}
T {off: dk to VSS while aon = 0} 100 520 0 0 0.2 0.2 {}
