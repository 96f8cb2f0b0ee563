v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptd_pair: transducers Mhot and Mref} -340 -260 0 0 0.4 0.4 {}
T {Mhot sits beside the amplifier, Mref 60 um or more away; the tail's 2 I_B splits between them,
and their current imbalance is the temperature signal (dhot, dref to ptd_mirror)} -340 -220 0 0 0.2 0.2 {}
T {transducer, 200 um2, weak inversion
to 2.4 uA at 143 C} -420 -80 0 0 0.2 0.2 {}
T {matched to Mhot} 240 -80 0 0 0.2 0.2 {}
T {tail cascode, 2 units} 90 130 0 0 0.2 0.2 {}
T {tail 2 I_B: 2 NMOS units} 90 230 0 0 0.2 0.2 {}
T {off: tail and tb to VDDA while aon = 0 (0.5u/0.5u), so that no node of the pair
rests on leakage in power-down; off (Vgs = 0) while the sensor runs} 400 330 0 0 0.2 0.2 {}
N -180 -30 -180 -120 {lab=dhot}
N 180 -30 180 -120 {lab=dref}
N -300 0 -220 0 {lab=vg}
N 220 0 260 0 {lab=vg}
N -180 0 -100 0 {lab=VSS}
N 180 0 100 0 {lab=VSS}
N -180 30 -180 80 {lab=tail}
N -180 80 180 80 {lab=tail}
N 180 80 180 30 {lab=tail}
N 0 80 0 120 {lab=tail}
N -300 150 -40 150 {lab=vcn}
N 0 150 80 150 {lab=VSS}
N 80 150 80 340 {lab=VSS}
N 0 180 0 220 {lab=tb}
N -300 250 -40 250 {lab=vbn}
N 0 250 0 280 {lab=VSS}
N 0 280 0 340 {lab=VSS}
N -300 340 300 340 {lab=VSS}
C {iopin.sym} -300 340 2 0 {name=p1 lab=VSS}
C {iopin.sym} -180 -120 3 0 {name=p2 lab=dhot}
C {iopin.sym} 180 -120 3 0 {name=p3 lab=dref}
C {ipin.sym} -300 0 0 0 {name=p4 lab=vg}
C {ipin.sym} -300 250 0 0 {name=p5 lab=vbn}
C {ipin.sym} -300 150 0 0 {name=p6 lab=vcn}
C {lab_pin.sym} 260 0 2 0 {name=l1 sig_type=std_logic lab=vg}
C {lab_pin.sym} -100 0 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 80 0 0 {name=l4 sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 200 0 0 {name=l5 sig_type=std_logic lab=tb}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 0 0 0 {name=Mhot
l=1u
w=200u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 1 {name=Mref
l=1u
w=200u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 150 0 0 {name=Mtc
l=1u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 250 0 0 {name=Mt
l=4u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {iopin.sym} -300 420 2 0 {name=p7 lab=VDDA}
C {ipin.sym} -300 480 0 0 {name=p8 lab=aon}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 450 0 0 {name=Mofft
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 480 420 2 0 {name=l10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 450 2 0 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 480 480 2 0 {name=l12 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 450 0 0 {name=l13 sig_type=std_logic lab=aon}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 450 0 0 {name=Mofftb
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 680 420 2 0 {name=l14 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 450 2 0 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 480 2 0 {name=l16 sig_type=std_logic lab=tb}
C {lab_pin.sym} 640 450 0 0 {name=l17 sig_type=std_logic lab=aon}
