* a stand-in for Magic's extraction of ptd_bias with a known loop gain: devices named X0, X1, ...
* in no order, M2 as four fingers from vbc to rs (two with drain and source swapped, one written
* over a continuation line), M1 as two diode fingers, a switch on n1 with another gate, and a
* wire capacitor; n1 = GAIN * v(M2's gate) + 0.3 V
.subckt ptd_bias VDDA VSS aon vg vbn vbp vcn vcp
X3 vbc n1 rs VSS finger gm={GAIN*0.25m}
X0 rs n1 vbc VSS fingerr gm={GAIN*0.25m}
X6 n1 n1 VSS VSS diode
X7 vbc n1 rs VSS finger gm={GAIN*0.25m}
X2 VSS n1 n1 VSS diode
X1 rs n1
+ vbc VSS fingerr gm={GAIN*0.25m}
X4 n1 aonn VSS VSS diode
X5 aonn aon VDDA VDDA diode
C0 n1 VSS 1f
ioff VSS vbc 0.3m
rload vbc VSS 1k
rloop vbc n1 1
rvbn vbn VSS 1k
.ends ptd_bias
* a finger: gm times its gate voltage into its drain, from its source
.subckt finger d g s b gm=1m
gf s d g b {gm}
rsb s b 1k
.ends finger
* the same with drain and source in the other order
.subckt fingerr s g d b gm=1m
gf s d g b {gm}
rsb s b 1k
.ends fingerr
* a diode or switch that draws no current to speak of
.subckt diode d g s b
rds d s 1e9
rgb g b 1e9
.ends diode
