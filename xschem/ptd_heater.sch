v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -100 -400 400 -400 {}
N -100 250 400 250 {}
N 400 -400 400 -350 {}
N 400 -290 400 -270 {}
N 400 -270 400 -250 {}
N 400 -190 400 -170 {}
N 400 -170 400 -150 {}
N 400 -90 400 -70 {}
N 400 -70 400 -50 {}
N 400 10 400 60 {}
N 400 60 400 100 {}
N 200 130 360 130 {}
N 400 160 400 250 {}
N 400 130 440 130 {}
N 440 130 440 160 {}
N 400 160 440 160 {}
T {ptd_heater: rppd heater from VDDA, hv NMOS switch to VSS on en (VDDA level).} -100 -560 0 0 0.3 0.3 {}
T {4 rppd segments w=20u l=10u (about 134 Ohm each, 536 Ohm): about 19 mW at 3.3 V (tt) with the switch;} -100 -535 0 0 0.3 0.3 {}
T {rppd's +-10% and +170 ppm/K keep 10-30 mW at every corner. 20 um width carries 6 mA.} -100 -510 0 0 0.3 0.3 {}
T {Switch: Ron a few % of the heater; off-leakage at ff_hot under 50 nA.} -100 -485 0 0 0.3 0.3 {}
C {iopin.sym} -100 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -100 250 0 0 {name=p2 lab=VSS}
C {ipin.sym} 200 130 0 0 {name=p3 lab=en}
C {sg13g2_pr/rppd.sym} 400 -320 0 0 {name=RH1 w=20e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {heater segment: rppd w=20u l=10u} 30 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -220 0 0 {name=RH2 w=20e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 -120 0 0 {name=RH3 w=20e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 -20 0 0 {name=RH4 w=20e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {three more segments, the same:} 30 -230 0 0 0.2 0.2 {}
T {4 in series, about 536 Ohm} 30 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 130 0 0 {name=MS l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {switch: 80 um (ng=8), Ron ~ 20 Ohm;} 500 120 0 0 0.2 0.2 {}
T {leakage ~10 nA at ff_hot} 500 135 0 0 0.2 0.2 {}
C {lab_wire.sym} 400 -270 0 0 {name=l1 sig_type=std_logic lab=h1}
C {lab_wire.sym} 400 -170 0 0 {name=l2 sig_type=std_logic lab=h2}
C {lab_wire.sym} 400 -70 0 0 {name=l3 sig_type=std_logic lab=h3}
C {lab_wire.sym} 400 60 0 0 {name=l4 sig_type=std_logic lab=h}
