* test input for tests/test_temps.tcl: a netlist with a finger's line cut short and one with a bad width
.subckt ptd_core VDDA VSS VREF out vg vbn vbp vcn vcp aon p6 p5 p4 p3 p2 p1 p0 m6 m5 m4 m3 m2 m1 m0
X0 dhot vg xpair_tail VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X1 xpair_tail vg dref VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=1O.0u l=1u pre_layout=0
X2 dhot vg xpair_tail VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=1
.ends
