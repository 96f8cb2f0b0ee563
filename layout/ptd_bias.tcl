# ptd_bias: the drawn beta-multiplier bias (K = 8 pair, RB, PMOS mirror, copies, start-up) on
# IHP SG13G2.
#
# Run in batch from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ptd_bias.tcl
# It writes build/layout/ptd_bias_magic.gds; layout/fixgds.py adds the layers Magic leaves out of rhigh.
#
# The drawing scheme is layout/common.tcl's, with the schematic's sizes; the spine lies at the
# block's left edge. Two rows, NMOS below and PMOS above, each from the spine rightwards:
# - NMOS: M1 and M2 as 18 single 5u/1u fingers in a common centroid, M1's two fingers symmetric
#   about the centre of M2's sixteen, a dummy at each end; RB's two segments beside M2, between
#   three dummy segments; the copies' NMOS; the off clamps; the start-up's Msc, Mss and Msi at
#   the row's far end.
# - PMOS: M3/M4 and the copies M5, M7, M11 (all gated by vbc) in one group with a dummy at each
#   end; M15, M10, the off clamps and the aon inverter; the start-up chain Msu1-Msu4 at the far
#   end, above Msc, Mss and Msi, so that the start-up stands apart from the matched devices.

source layout/common.tcl
block_begin ptd_bias

# --- the K-ratio pair: A = M1 (diode on n1), B = M2 (source on rs) ---------------------
set dmN5 [f1 $NH 5 1 VSS VSS VSS]
set m1f  [f1 $NH 5 1 n1 VSS n1]
set m2f  [f1 $NH 5 1 vbc rs n1]
set order {B B B B A B B B B B B B B A B B B B}
set pair [list $dmN5]
foreach k $order {lappend pair [expr {$k eq "A" ? $m1f : $m2f}]}
lappend pair $dmN5

# RB = RB1 + RB2, two 0.5u x 10.5u rhigh segments joined at rb on their lower heads, each
# between dummy segments whose heads are on VSS
set dmR [r1 0.5 10.5 VSS VSS]
set rb1 [r1 0.5 10.5 rs rb]
set rb2 [r1 0.5 10.5 VSS rb]
set rb  [list $dmR $rb1 $dmR $rb2 $dmR]

# NMOS copies: vbn diode M6, vcn diode M8, vcp's sink M9, the vbp sinks M14 (2 x 1u/4u), the
# vg replica M12 (5 x 10u/1u) on M13
set ncopy [list \
    [f1 $NH 1 4 vbn VSS vbn] \
    [f1 $NH 1 8 vcn VSS vcn] \
    [f1 $NH 1 4 vcp VSS vbn] \
    [fn $NH 1 4 2 vbp VSS vbn] \
    [fn $NH 10 1 5 vg vgs vg] \
    [f1 $NH 1 4 vgs VSS vgs]]
# off clamps to VSS while aon = 0 (Mc3-Mc6, Mc8) and the aon inverter's NMOS
set nclamp [list \
    [f1 $NH 0.5 0.5 vbn VSS aonn] \
    [f1 $NH 0.5 0.5 vcn VSS aonn] \
    [f1 $NH 0.5 0.5 vg VSS aonn] \
    [f1 $NH 0.5 0.5 vgs VSS aonn] \
    [f1 $NH 0.5 0.5 n1 VSS aonn] \
    [f1 $NH 0.5 0.5 aonn VSS aon]]
# start-up: Msc (x low while aon = 0), Mss (sense of vbn), Msi (the injector on vbc)
set nstart [list \
    [f1 $NH 0.5 0.5 x VSS aonn] \
    [f1 $NH 4 4 x VSS vbn] \
    [f1 $NH 0.3 2 vbc VSS x]]

# --- PMOS: the vbc group, M11 M5 M3 M4 M7 with a 2u/4u dummy at each end ---------------
set dmP4 [f1 $PH 2 4 VDDA VDDA VDDA]
set pmir [list $dmP4 \
    [f1 $PH 0.5 4 vg VDDA vbc] \
    [f1 $PH 2 4 vbn VDDA vbc] \
    [f1 $PH 2 4 n1 VDDA vbc] \
    [f1 $PH 2 4 vbc VDDA vbc] \
    [f1 $PH 2 4 vcn VDDA vbc] \
    $dmP4]
# the vbp diode M15 (2 x 2u/4u) and the vcp diode M10
set pdiode [list [fn $PH 2 4 2 vbp VDDA vbp] [f1 $PH 2 8 vcp VDDA vcp]]
# off clamps to VDDA while aon = 0 (Mc7, Mc2, Mc1, Mc9-Mc11) and the aon inverter's PMOS
set pclamp [list \
    [f1 $PH 0.5 0.5 vbc VDDA aon] \
    [f1 $PH 0.5 0.5 vcp VDDA aon] \
    [f1 $PH 0.5 0.5 vbp VDDA aon] \
    [f1 $PH 0.5 0.5 su1 VDDA aon] \
    [f1 $PH 0.5 0.5 su2 VDDA aon] \
    [f1 $PH 0.5 0.5 su3 VDDA aon] \
    [f1 $PH 0.5 0.5 aonn VDDA aon]]
# start-up pull-up: Msu1-Msu4, 0.3u/50u in series from VDDA to x
set pstart [list \
    [f1 $PH 0.3 50 VDDA su1 aonn] \
    [f1 $PH 0.3 50 su1 su2 aonn] \
    [f1 $PH 0.3 50 su2 su3 aonn] \
    [f1 $PH 0.3 50 su3 x aonn]]

# --- the rows, bottom to top -----------------------------------------------------------
set SPW 12.0
set R [expr {$SPW + $SGAP}]
set RB0 [expr {$R + [runwidth 0.4 $pair] + 2.0}]
set NC0 [expr {$RB0 + [runwidth 1.0 $rb] + 2.0}]
set PC0 [expr {$R + [runwidth 0.6 $pmir] + 4.0}]
# the start-up chain starts 6 um beyond the PMOS row's other groups; Msc, Mss and Msi end below
# its far end
set SU0 [expr {$PC0 + [runwidth 0.6 [concat $pdiode $pclamp]] + 6.0}]
set XE [expr {$SU0 + [runwidth 0.6 $pstart]}]
if {$NC0 + [runwidth 0.6 [concat $ncopy $nclamp]] + 6.0 > $XE - [runwidth 0.6 $nstart]} {
    error "NMOS row too long for the start-up group"
}

set rows {}
lappend rows [list N [list \
    [list mos l $R 0.4 $pair] \
    [list mos l $RB0 1.0 $rb] \
    [list mos l $NC0 0.6 [concat $ncopy $nclamp]] \
    [list mos r $XE 0.6 $nstart]]]
lappend rows [list P [list \
    [list mos l $R 0.6 $pmir] \
    [list mos l $PC0 0.6 [concat $pdiode $pclamp]] \
    [list mos l $SU0 0.6 $pstart]]]

set ports {VDDA VSS aon vg vbn vbp vcn vcp}
block_draw
