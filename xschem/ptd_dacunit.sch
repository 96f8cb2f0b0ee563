v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptd_dacunit: unit current source of ptd_dac} -140 -200 0 0 0.4 0.4 {}
T {unit 0.5u/20u = I_B/20 (60 nA), gate on vbp from ptd_bias's vbp diode (4u/4u at 2 I_B).
ptd_dac repeats it by instance arrays, one device a copy (never m=),
so that each unit draws its own mismatch.} -140 -160 0 0 0.2 0.2 {}
N 20 -30 20 -80 {lab=VDDA}
N 20 0 20 -30 {lab=VDDA}
N -100 0 -20 0 {lab=vbp}
N 20 30 20 80 {lab=d}
C {iopin.sym} 20 -80 3 0 {name=p1 lab=VDDA}
C {ipin.sym} -100 0 0 0 {name=p2 lab=vbp}
C {iopin.sym} 20 80 1 0 {name=p3 lab=d}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mu
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
