v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ptd_lgate: hv PMOS header VDDD -> vddsw for the gated search logic.} -400 -300 0 0 0.3 0.3 {}
T {on = 1 (VDDA): gate g = 0, header on; on = 0: g = VDDA, header off with its gate 2.1 V above its source,} -400 -280 0 0 0.3 0.3 {}
T {and MC clamps vddsw to VSS. Header sized for 20 uA through it with < 5 mV (Ron < 250 Ohm at ss_cold, Vsg 1.08 V).} -400 -260 0 0 0.3 0.3 {}
T {Decoupling estimate: the search draws about 0.2 pC at a clock edge (30 flip-flop clock pins and the hold} -400 -240 0 0 0.3 0.3 {}
T {counter), so CD = 12 pF keeps that droop under 20 mV; Ron*CD = 3 ns refills it well within 1 us.} -400 -220 0 0 0.3 0.3 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -680 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -400 -660 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -640 0 0 {name=p4 lab=on}
C {opin.sym} -400 -620 0 0 {name=p5 lab=vddsw}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MGp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=VDDA}
T {gate driver: g = not on, at VDDA level} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MGn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l10 sig_type=std_logic lab=g}
C {lab_pin.sym} 280 0 0 0 {name=l11 sig_type=std_logic lab=on}
C {lab_pin.sym} 320 30 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MH l=0.45u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l14 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=g}
C {lab_pin.sym} 620 30 0 1 {name=l16 sig_type=std_logic lab=vddsw}
C {lab_pin.sym} 620 0 0 1 {name=l17 sig_type=std_logic lab=VDDD}
T {header: 100 um, Ron < 250 Ohm} 540 50 0 0 0.2 0.2 {}
T {at ss_cold (Vsg = 1.08 V)} 540 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l18 sig_type=std_logic lab=vddsw}
C {lab_pin.sym} 880 0 0 0 {name=l19 sig_type=std_logic lab=g}
C {lab_pin.sym} 920 30 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {off clamp: vddsw to VSS when on = 0} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CD model=cap_cmim w=90e-6 l=90e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l22 sig_type=std_logic lab=vddsw}
C {lab_pin.sym} 1200 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {decoupling, about 12 pF (estimate above)} 1140 50 0 0 0.2 0.2 {}
