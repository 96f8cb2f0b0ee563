v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptd_mirror: Iout = 6 (Ihot - Iref) into RL} -1000 -640 0 0 0.4 0.4 {}
T {Mref's current, copied 6 times into sref and turned by the NMOS mirror, is taken from out;
Mhot's current, copied 6 times, is pushed into out. The difference flows in RL to VREF.
All cascodes are wide-swing: each input diode goes to its cascode's drain.} -1000 -590 0 0 0.2 0.2 {}
T {Mref side input} -700 -470 0 0 0.2 0.2 {}
T {Km = 6 copy into sref} -400 -470 0 0 0.2 0.2 {}
T {Km = 6 copy into out} -100 -470 0 0 0.2 0.2 {}
T {Mhot side input,
one PMOS unit} 240 -480 0 0 0.2 0.2 {}
T {Mk1, Mk2 off:
inputs to VDDA} 560 -480 0 0 0.2 0.2 {}
T {wide-swing
cascodes} 410 -230 0 0 0.2 0.2 {}
T {NMOS mirror input, 6 units;
DAC pos adds here} -420 430 0 0 0.2 0.2 {}
T {1:1 sink from out} -60 430 0 0 0.2 0.2 {}
T {wire load of out
to both comparators} 170 110 0 0 0.2 0.2 {}
T {RL = 48 RB units (1.5 M):
S = 0.29 V/C at tt;
in series out, r[1] ... r[47], VREF} 480 60 0 0 0.2 0.2 {}
T {vbp: no device here; the port
stays for ptd_core's wiring} -1060 130 0 0 0.2 0.2 {}
T {Mk3-Mk7 off: the mirror-cascode nodes
and sref to VDDA while aon is low, so that
no node of the core floats (0.5u/0.5u,
smallest hv device; leakage only when on)} 800 -520 0 0 0.2 0.2 {}
N -1000 -400 700 -400 {lab=VDDA}
N -1000 400 700 400 {lab=VSS}
N -800 -400 -800 -330 {lab=VDDA}
N -800 -300 -800 -330 {lab=VDDA}
N -800 -270 -800 -120 {lab=dref}
N -950 -120 -800 -120 {lab=dref}
N -800 -120 -600 -120 {lab=dref}
N -600 -400 -600 -330 {lab=VDDA}
N -600 -300 -600 -330 {lab=VDDA}
N -600 -270 -600 -230 {lab=ar}
N -600 -200 -660 -200 {lab=VDDA}
N -560 -200 -520 -200 {lab=vcp}
N -600 -170 -600 -120 {lab=dref}
N -600 -120 -450 -120 {lab=dref}
N -450 -120 -450 -300 {lab=dref}
N -560 -300 -450 -300 {lab=dref}
N -450 -300 -340 -300 {lab=dref}
N -300 -400 -300 -330 {lab=VDDA}
N -300 -300 -300 -330 {lab=VDDA}
N -300 -270 -300 -230 {lab=br}
N -300 -200 -240 -200 {lab=VDDA}
N -340 -200 -380 -200 {lab=vcp}
N -300 -170 -300 0 {lab=sref}
N -300 0 -300 100 {lab=sref}
N -300 100 -300 170 {lab=sref}
N -300 0 -420 0 {lab=sref}
N -300 200 -360 200 {lab=VSS}
N -260 200 -220 200 {lab=vcn}
N -300 230 -300 270 {lab=an}
N -300 300 -300 330 {lab=VSS}
N -300 330 -300 400 {lab=VSS}
N -260 300 -150 300 {lab=sref}
N -150 300 -40 300 {lab=sref}
N -150 300 -150 100 {lab=sref}
N -150 100 -300 100 {lab=sref}
N 0 -400 0 -330 {lab=VDDA}
N 0 -300 0 -330 {lab=VDDA}
N 0 -270 0 -230 {lab=bh}
N 0 -200 -60 -200 {lab=VDDA}
N 40 -200 80 -200 {lab=vcp}
N 0 -170 0 0 {lab=out}
N 0 0 0 170 {lab=out}
N 0 200 60 200 {lab=VSS}
N -40 200 -80 200 {lab=vcn}
N 0 230 0 270 {lab=bn}
N 0 300 0 330 {lab=VSS}
N 0 330 0 400 {lab=VSS}
N 0 0 150 0 {lab=out}
N 150 0 700 0 {lab=out}
N 150 0 150 30 {lab=out}
N 150 90 150 400 {lab=VSS}
N 300 -400 300 -330 {lab=VDDA}
N 300 -300 300 -330 {lab=VDDA}
N 300 -270 300 -230 {lab=ah}
N 300 -200 360 -200 {lab=VDDA}
N 260 -200 220 -200 {lab=vcp}
N 40 -300 150 -300 {lab=dhot}
N 150 -300 260 -300 {lab=dhot}
N 150 -300 150 -120 {lab=dhot}
N 150 -120 300 -120 {lab=dhot}
N 300 -170 300 -120 {lab=dhot}
N 300 -120 650 -120 {lab=dhot}
N 650 -120 750 -120 {lab=dhot}
N 650 -400 650 -330 {lab=VDDA}
N 650 -300 650 -330 {lab=VDDA}
N 650 -270 650 -120 {lab=dhot}
N 610 -300 570 -300 {lab=aon}
N -840 -300 -880 -300 {lab=aon}
N 700 -400 1300 -400 {lab=VDDA}
N 860 -400 860 -330 {lab=VDDA}
N 860 -300 860 -330 {lab=VDDA}
N 860 -270 860 -230 {lab=ah}
N 820 -300 800 -300 {lab=aon}
N 960 -400 960 -330 {lab=VDDA}
N 960 -300 960 -330 {lab=VDDA}
N 960 -270 960 -230 {lab=bh}
N 920 -300 900 -300 {lab=aon}
N 1060 -400 1060 -330 {lab=VDDA}
N 1060 -300 1060 -330 {lab=VDDA}
N 1060 -270 1060 -230 {lab=ar}
N 1020 -300 1000 -300 {lab=aon}
N 1160 -400 1160 -330 {lab=VDDA}
N 1160 -300 1160 -330 {lab=VDDA}
N 1160 -270 1160 -230 {lab=br}
N 1120 -300 1100 -300 {lab=aon}
N 1260 -400 1260 -330 {lab=VDDA}
N 1260 -300 1260 -330 {lab=VDDA}
N 1260 -270 1260 -230 {lab=sref}
N 1220 -300 1200 -300 {lab=aon}
C {iopin.sym} -1000 -400 2 0 {name=p1 lab=VDDA}
C {iopin.sym} -1000 400 2 0 {name=p2 lab=VSS}
C {iopin.sym} 750 -120 0 0 {name=p3 lab=dhot}
C {iopin.sym} -950 -120 2 0 {name=p4 lab=dref}
C {opin.sym} 700 0 0 0 {name=p5 lab=out}
C {iopin.sym} 450 330 0 0 {name=p6 lab=VREF}
C {iopin.sym} -420 0 2 0 {name=p7 lab=sref}
C {ipin.sym} -1000 80 0 0 {name=p8 lab=vbp}
C {ipin.sym} -1000 0 0 0 {name=p9 lab=vcn}
C {ipin.sym} -1000 -40 0 0 {name=p10 lab=vcp}
C {ipin.sym} -1000 40 0 0 {name=p11 lab=aon}
C {lab_pin.sym} -660 -200 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -520 -200 2 0 {name=l2 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -600 -250 0 0 {name=l3 sig_type=std_logic lab=ar}
C {lab_pin.sym} -240 -200 2 0 {name=l4 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -380 -200 0 0 {name=l5 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -300 -250 2 0 {name=l6 sig_type=std_logic lab=br}
C {lab_pin.sym} -360 200 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 200 2 0 {name=l8 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -300 250 0 0 {name=l9 sig_type=std_logic lab=an}
C {lab_pin.sym} -60 -200 0 0 {name=l10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 -200 2 0 {name=l11 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 0 -250 0 0 {name=l12 sig_type=std_logic lab=bh}
C {lab_pin.sym} 60 200 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 200 0 0 {name=l14 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 0 250 2 0 {name=l15 sig_type=std_logic lab=bn}
C {lab_pin.sym} 360 -200 2 0 {name=l16 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 -200 0 0 {name=l17 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 300 -250 2 0 {name=l18 sig_type=std_logic lab=ah}
C {lab_pin.sym} 570 -300 0 0 {name=l19 sig_type=std_logic lab=aon}
C {lab_pin.sym} -880 -300 0 0 {name=l20 sig_type=std_logic lab=aon}
C {lab_pin.sym} 450 170 0 0 {name=l21 sig_type=std_logic lab=r[47:1],out}
C {lab_pin.sym} 450 230 0 0 {name=l22 sig_type=std_logic lab=VREF,r[47:1]}
C {sg13g2_pr/sg13_hv_pmos.sym} -820 -300 0 0 {name=Mk2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -580 -300 0 1 {name=Mr1
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -580 -200 0 1 {name=Mr1c
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -320 -300 0 0 {name=Mr2
l=4u
w=12u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -320 -200 0 0 {name=Mr2c
l=1u
w=12u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 200 0 1 {name=Mn1c
l=1u
w=6u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 300 0 1 {name=Mn1
l=4u
w=6u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -300 0 1 {name=Mh2
l=4u
w=12u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -200 0 1 {name=Mh2c
l=1u
w=12u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 200 0 0 {name=Mn2c
l=1u
w=6u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 300 0 0 {name=Mn2
l=4u
w=6u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 150 60 0 0 {name=Cout
model=cparasitic
C=100f
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -300 0 0 {name=Mh1
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -200 0 0 {name=Mh1c
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 450 200 0 0 {name=RL[47:0]
w=0.5e-6
l=10.5e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
value=31.4k
}
C {sg13g2_pr/sg13_hv_pmos.sym} 630 -300 0 0 {name=Mk1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 -230 2 0 {name=l23 sig_type=std_logic lab=ah}
C {lab_pin.sym} 800 -300 0 0 {name=l24 sig_type=std_logic lab=aon}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -300 0 0 {name=Mk3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 960 -230 2 0 {name=l25 sig_type=std_logic lab=bh}
C {lab_pin.sym} 900 -300 0 0 {name=l26 sig_type=std_logic lab=aon}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -300 0 0 {name=Mk4
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -230 2 0 {name=l27 sig_type=std_logic lab=ar}
C {lab_pin.sym} 1000 -300 0 0 {name=l28 sig_type=std_logic lab=aon}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -300 0 0 {name=Mk5
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -230 2 0 {name=l29 sig_type=std_logic lab=br}
C {lab_pin.sym} 1100 -300 0 0 {name=l30 sig_type=std_logic lab=aon}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -300 0 0 {name=Mk6
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 -230 2 0 {name=l31 sig_type=std_logic lab=sref}
C {lab_pin.sym} 1200 -300 0 0 {name=l32 sig_type=std_logic lab=aon}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -300 0 0 {name=Mk7
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
