v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ptd_heater: rppd heater from VDDA, hv NMOS switch to VSS on en (VDDA level).} -400 -300 0 0 0.3 0.3 {}
T {4 rppd segments w=20u l=10u (about 134 Ohm each, 536 Ohm): about 19 mW at 3.3 V (tt) with the switch;} -400 -280 0 0 0.3 0.3 {}
T {rppd's +-10% and +170 ppm/K keep 10-30 mW at every corner. 20 um width carries 6 mA.} -400 -260 0 0 0.3 0.3 {}
T {Switch: Ron a few % of the heater; off-leakage at ff_hot under 50 nA.} -400 -240 0 0 0.3 0.3 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -680 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -660 0 0 {name=p3 lab=en}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RH1 w=20e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 30 0 1 {name=l5 sig_type=std_logic lab=h1}
T {heater segment: rppd w=20u l=10u} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RH2 w=20e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l6 sig_type=std_logic lab=h1}
C {lab_pin.sym} 300 30 0 1 {name=l7 sig_type=std_logic lab=h2}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RH3 w=20e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l8 sig_type=std_logic lab=h2}
C {lab_pin.sym} 600 30 0 1 {name=l9 sig_type=std_logic lab=h3}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RH4 w=20e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l10 sig_type=std_logic lab=h3}
C {lab_pin.sym} 900 30 0 1 {name=l11 sig_type=std_logic lab=h}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MS l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l12 sig_type=std_logic lab=h}
C {lab_pin.sym} 1180 0 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {switch: 80 um (ng=8), Ron ~ 20 Ohm;} 1140 50 0 0 0.2 0.2 {}
T {leakage ~10 nA at ff_hot} 1140 65 0 0 0.2 0.2 {}
