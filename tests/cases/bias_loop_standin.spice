* a stand-in for ptd_bias with a known loop gain: n1 = GAIN * v(M2's gate) + 0.3 V
.subckt ptd_bias VDDA VSS aon vg vbn vbp vcn vcp
XM2 vbc n1 rs VSS halfway
rloop vbc n1 1
rvbn vbn VSS 1k
.ends ptd_bias
.subckt halfway out in s b
egain x 0 in 0 GAIN
voff out x 0.3
rs s b 1k
.ends halfway
