# ptd_comp: the window's comparator (5T OTA, PMOS second stage, long inverter) on IHP SG13G2.
#
# Run in batch from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ptd_comp.tcl
# It writes build/layout/ptd_comp_magic.gds (no resistor: fixgds.py runs with --no-rhigh).
#
# The drawing scheme is layout/common.tcl's, with the schematic's sizes (xschem/ptd_comp.sch).
# Three rows: NMOS below, two PMOS above, the spine of risers between the matched pairs (left)
# and the rest (right).
#
# Matching: the input pair M1/M2 (8u/2u each) as two 4u/2u fingers a side, and the load M3/M4
# (2u/8u each) as two 1u/8u fingers a side, each in A B B A order, mirrored about the group's
# centre (a right-half finger has its source and drain columns swapped), with a dummy finger of
# the same size at both ends (every terminal on VSS, or VDDA in the PMOS row). Both sides' drains
# (n1, x) run on tracks of the same channels and climb on neighbouring risers.

source layout/common.tcl
block_begin ptd_comp

# --- devices -------------------------------------------------------------------
# f1 gen w l drain source gate: the left column is the first net
set dmIN [f1 $NH 4 2 VSS VSS VSS]
set m1L  [f1 $NH 4 2 n1 t inn]
set m2L  [f1 $NH 4 2 x t inp]
set m1R  [f1 $NH 4 2 t n1 inn]
set m2R  [f1 $NH 4 2 t x inp]
set pair [list $dmIN $m1L $m2L $m2R $m1R $dmIN]

set dmLD [f1 $PH 1 8 VDDA VDDA VDDA]
set m3L  [f1 $PH 1 8 n1 VDDA n1]
set m4L  [f1 $PH 1 8 x VDDA n1]
set m3R  [f1 $PH 1 8 VDDA n1 n1]
set m4R  [f1 $PH 1 8 VDDA x n1]
set load [list $dmLD $m3L $m4L $m4R $m3R $dmLD]

# the inverter's NMOS at the row's far left, beyond the pair's dummy; right of the spine the
# tail and its switch, the second stage's load and its switch
set mIn [f1 $NH 0.3 20 o_n VSS y]
set nrest [list \
    [f1 $NH 1 4 t ts vbn] \
    [f1 $NH 1 0.5 ts VSS aon] \
    [f1 $NH 1 4 y ys vbn] \
    [f1 $NH 1 0.5 ys VSS aon]]
# second stage and the off-state pull-ups (x, y, n1, t, ts, ys to VDDA on aon = 0); the
# inverter's PMOS in a row of its own above them
set prest [list [f1 $PH 4 8 y VDDA x]]
foreach n {x y n1 t ts ys} {lappend prest [f1 $PH 0.5 0.5 $n VDDA aon]}
set mIp [f1 $PH 0.3 20 o_n VDDA y]

# --- rows, bottom to top -----------------------------------------------------------
# the spine lies between x = 0 and x = $SPW; left groups end at -$SGAP, right ones start at $SPW + $SGAP
set SPW 9.0
set L [expr {-$SGAP}]
set R [expr {$SPW + $SGAP}]
set rows {}
lappend rows [list N [list [list mos r [expr {$L - [runwidth 0.4 $pair] - 1.0}] 0 [list $mIn]] [list mos r $L 0.4 $pair] [list mos l $R 0.6 $nrest]]]
lappend rows [list P [list [list mos r $L 0.4 $load] [list mos l $R 0.6 $prest]]]
lappend rows [list P [list [list mos l $R 0.6 [list $mIp]]]]

set ports {VDDA VSS inp inn vbn aon o_n}
# the two sides' drains on the spine's left, next to each other
proc rkey {n} {
    if {$n eq "n1" || $n eq "x"} {return 0}
    return 1
}
block_draw
