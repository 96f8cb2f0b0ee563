# ptd_window: the window's two resistor strings (vhi = VREF + d, vlo = VREF - d), their bias-unit
# source and sink, the switches and the aon inverter, on IHP SG13G2.
#
# Run in batch from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ptd_window.tcl
# It writes build/layout/ptd_window_magic.gds; the scheme is layout/common.tcl's.
#
# d = I*Rw on each side, so the two strings' ratio and the source's and sink's match to the bias
# set the window's symmetry:
# - the eight rhigh segments of Rt (vhi to VREF) and Rb (VREF to vlo) in one row, in the
#   common-centroid order T B B T T B B T, with a dummy segment (heads on VSS) at each end;
# - the source MPs and the sink MNs are single fingers of the bias's own units (2u/4u PMOS as
#   ptd_bias's M15 fingers, 1u/4u NMOS as its M6), each between two dummies of its size, at the
#   block's left edge, the side that faces ptd_bias, so that they lie next to the devices they copy;
# - the switches, their hold-off devices and the aon inverter between them and the spine, which
#   lies at the block's right edge, with the ports.

source layout/common.tcl
block_begin ptd_window

set L [expr {-$SGAP}]
set SPW 10.0

# sink row: dummy, MNs (vlo out, vbn), dummy; the switch MNsw, its hold-off MNo, the inverter's MNi
set dn4 [f1 $NH 1 4 VSS VSS VSS]
set row0 [list $dn4 [f1 $NH 1 4 vlo nsn vbn] $dn4 \
    [f1 $NH 1 0.5 nsn VSS aon] [f1 $NH 0.5 0.5 nsn VSS aonb] [f1 $NH 0.5 0.5 aonb VSS aon]]

# strings: each segment's upper head toward vhi (Rt) or VREF (Rb)
set dr [r1 0.5 10.5 VSS VSS]
set rt1 [r1 0.5 10.5 vhi t1]
set rt2 [r1 0.5 10.5 t1 t2]
set rt3 [r1 0.5 10.5 t2 VREF]
set rt4 [r1 0.5 10.5 t2 VREF]
set rb3 [r1 0.5 10.5 VREF b2]
set rb4 [r1 0.5 10.5 VREF b2]
set rb1 [r1 0.5 10.5 b2 b1]
set rb2 [r1 0.5 10.5 b1 vlo]
set row1 [list $dr $rt1 $rb3 $rb4 $rt2 $rt3 $rb1 $rb2 $rt4 $dr]

# source row: dummy, MPs (vhi out, vbp), dummy; MPsw, MPo, the inverter's MPi
set dp4 [f1 $PH 2 4 VDDA VDDA VDDA]
set row2 [list $dp4 [f1 $PH 2 4 vhi nsp vbp] $dp4 \
    [f1 $PH 2 0.5 nsp VDDA aonb] [f1 $PH 0.5 0.5 nsp VDDA aon] [f1 $PH 0.5 0.5 aonb VDDA aon]]

set rows {}
lappend rows [list N [list [list mos r $L 0.6 $row0]]]
lappend rows [list N [list [list mos r $L 1.1 $row1]]]
lappend rows [list P [list [list mos r $L 0.6 $row2]]]

set ports {VDDA VSS VREF vbn vbp vhi vlo aon}
block_draw
