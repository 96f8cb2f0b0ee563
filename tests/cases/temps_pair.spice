* test input for tests/test_temps.tcl: ptd_pair's schematic sizes
.subckt ptd_pair VSS dhot dref vg vbn vcn
XMhot dhot vg tail VSS sg13_hv_nmos w=200u l=1u ng=20 m=1
XMref dref vg tail VSS sg13_hv_nmos w=200u l=1u ng=20 m=1
XMtc tail vcn tb VSS sg13_hv_nmos w=2u l=1u ng=2 m=1
XMt tb vbn VSS VSS sg13_hv_nmos w=2u l=4u ng=2 m=1
.ends
