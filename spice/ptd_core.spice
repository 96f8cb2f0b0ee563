* ptd_core: transducer pair, mirrors and both offset DACs
.subckt ptd_core VDDA VSS VREF out vg vbn vbp vcn vcp aon p6 p5 p4 p3 p2 p1 p0
+ m6 m5 m4 m3 m2 m1 m0
xpair VSS dhot dref vg vbn vcn VDDA aon ptd_pair
xmirror VDDA VSS dhot dref out VREF sref vbp vcn vcp aon ptd_mirror

* pos adds on the Mref side (out falls), neg adds into out (out rises)
xdacpos VDDA VSS p6 p5 p4 p3 p2 p1 p0 sref vbp vcp aon ptd_dac
xdacneg VDDA VSS m6 m5 m4 m3 m2 m1 m0 out vbp vcp aon ptd_dac
.ends ptd_core
