# ptd_core: the drawn sensor core (transducer pair, mirrors, RL, both DACs) on IHP SG13G2.
#
# Run in batch from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ptd_core.tcl
# It writes build/layout/ptd_core_magic.gds; layout/fixgds.py adds the layers Magic leaves out of rhigh.
#
# The drawing scheme (rows of the kit's devices, Metal3 channels, a Metal4 spine where the ports
# are labelled) is layout/common.tcl's, with the schematic's sizes; the spine lies in the middle
# of the block.
#
# Placement: Mhot at the block's left end, Mref at its right end (470 um between centres), each
# beside a dummy device of its own finger size and with the same margins; mirrors as single
# fingers in a common-centroid order with dummies at both ends; the 48 rhigh segments of RL in
# the row between the NMOS and PMOS mirrors; each DAC's 127 units in a 16 x 8 array with a ring
# of dummy units, each bit's units in pairs mirrored about the array's centre.

source layout/common.tcl
block_begin ptd_core

# --- rows --------------------------------------------------------------------
# The spine of risers lies between x = 0 and x = $SPW; left groups end at -$SGAP, right groups
# start at $SPW + $SGAP.

# pair: Mhot and Mref 20 fingers of 10u/1u, a 10u/1u dummy finger on their inner side and at
# the block's edge; tail cascode and tail source near the spine
set dmN [f1 $NH 10 1 VSS VSS VSS]
set mhot [fn $NH 10 1 20 tail dhot vg]
set mref [fn $NH 10 1 20 tail dref vg]
set mtc  [fn $NH 1 1 2 tb tail vcn]
set mt   [fn $NH 1 4 2 VSS tb vbn]

# NMOS mirror 6 + 6 fingers of 1u/4u in ABBA order, its cascodes (1u/1u) likewise, dummies at
# the ends. Each finger is a device of its own, so Mn1's ng=6 extracts as six parallel devices.
set mnA  [f1 $NH 1 4 an VSS sref]
set mnB  [f1 $NH 1 4 bn VSS sref]
set mncA [f1 $NH 1 1 sref an vcn]
set mncB [f1 $NH 1 1 out bn vcn]
set dmn4 [f1 $NH 1 4 VSS VSS VSS]
set dmn1 [f1 $NH 1 1 VSS VSS VSS]
set order {A B B A A B B A A B B A}
set nmirL [list $dmn4]
foreach k $order {lappend nmirL [expr {$k eq "A" ? $mnA : $mnB}]}
lappend nmirL $dmn4
set nmirR [list $dmn1]
foreach k $order {lappend nmirR [expr {$k eq "A" ? $mncA : $mncB}]}
lappend nmirR $dmn1

# DAC inverters' NMOS, 0.5u/0.5u, each bit's with its off switch (dk to VSS while aon is low,
# gated by the DAC's own inverse of aon), and that inverter's NMOS
proc invn {pre bits} {
    global NH
    set out {}
    for {set k 6} {$k >= 0} {incr k -1} {
        lappend out [f1 $NH 0.5 0.5 ${pre}bn$k VSS [lindex $bits [expr {6-$k}]]]
        lappend out [f1 $NH 0.5 0.5 ${pre}d$k VSS ${pre}aonn]
    }
    lappend out [f1 $NH 0.5 0.5 ${pre}aonn VSS aon]
    return $out
}
set pbits {p6 p5 p4 p3 p2 p1 p0}
set mbits {m6 m5 m4 m3 m2 m1 m0}

# PMOS mirrors: hot and ref interleaved, 2u/4u fingers (Mh1 one, Mh2 six: Km = 6); cascodes
# 2u/1u in the same order
set pmorder {H2 R2 H2 R2 H2 R2 H1 R1 R2 H2 R2 H2 R2 H2}
set pmmap [dict create \
    H1 [f1 $PH 2 4 ah VDDA dhot] H2 [f1 $PH 2 4 bh VDDA dhot] \
    R1 [f1 $PH 2 4 ar VDDA dref] R2 [f1 $PH 2 4 br VDDA dref]]
set pcmap [dict create \
    H1 [f1 $PH 2 1 dhot ah vcp] H2 [f1 $PH 2 1 out bh vcp] \
    R1 [f1 $PH 2 1 dref ar vcp] R2 [f1 $PH 2 1 sref br vcp]]
set dmp4 [f1 $PH 2 4 VDDA VDDA VDDA]
set dmp1 [f1 $PH 2 1 VDDA VDDA VDDA]
set pmir [list $dmp4]
foreach k $pmorder {lappend pmir [dict get $pmmap $k]}
lappend pmir $dmp4
set pcas [list $dmp1]
foreach k $pmorder {lappend pcas [dict get $pcmap $k]}
lappend pcas $dmp1
# off switches, 0.5u/0.5u to VDDA while aon is low: the mirrors' gates (Mk1, Mk2), the
# four mirror-cascode nodes and sref (Mk3-Mk7), and the pair's tail and tb (ptd_pair's Mofft,
# Mofftb), so that no node of the core rests on leakage when off
set kill {}
foreach n {dhot dref ah ar bh br sref tail tb} {lappend kill [f1 $PH 0.5 0.5 $n VDDA aon]}

# DAC periphery, 0.5u/0.5u: per bit the input inverter's PMOS, the steering pair and the
# pull-up; one vbp pull-up a DAC, and the PMOS of its inverse of aon (the off switches' gate)
proc dacper {pre bits iout} {
    global PH
    set out {}
    for {set k 6} {$k >= 0} {incr k -1} {
        set b [lindex $bits [expr {6-$k}]]
        lappend out [f1 $PH 0.5 0.5 ${pre}bn$k VDDA $b]
        lappend out [f1 $PH 0.5 0.5 $iout ${pre}d$k ${pre}bn$k]
        lappend out [f1 $PH 0.5 0.5 VSS ${pre}d$k $b]
        lappend out [f1 $PH 0.5 0.5 ${pre}c$k VDDA aon]
    }
    lappend out [f1 $PH 0.5 0.5 vbp VDDA aon]
    lappend out [f1 $PH 0.5 0.5 ${pre}aonn VDDA aon]
    return $out
}
# DAC cascodes: 2^k fingers of 1u/1u
proc daccas {pre} {
    global PH
    set out {}
    for {set k 6} {$k >= 0} {incr k -1} {
        lappend out [fn $PH 1 1 [expr {1 << $k}] ${pre}d$k ${pre}c$k vcp]
    }
    return $out
}

# DAC unit arrays: 16 x 8 slots; slot pairs mirrored about the centre, nearest pairs to the
# smallest bits: bit 0 and one spare (a dummy) share the centre pair, bit 1 the next, 2 the next two...
proc dacmap {} {
    set pairs {}
    for {set r 0} {$r < 8} {incr r} {
        for {set c 0} {$c < 8} {incr c} {
            set dx [expr {$c - 3.5}]
            set dy [expr {$r - 7.5}]
            lappend pairs [list [expr {$dx*$dx*1.0 + $dy*$dy*0.15}] $r $c]
        }
    }
    set pairs [lsort -real -index 0 $pairs]
    set need {0 1 2 4 8 16 32}
    set i 0
    foreach k {0 1 2 3 4 5 6} {
        set n [expr {$k == 0 ? 1 : [lindex $need $k]}]
        for {set j 0} {$j < $n} {incr j} {
            lassign [lindex $pairs $i] d r c
            incr i
            set slot($r,$c) $k
            set slot([expr {15-$r}],[expr {7-$c}]) [expr {$k == 0 ? "x" : $k}]
        }
    }
    return [array get slot]
}
array set dslot [dacmap]

proc unit {pre r c} {
    global PH dslot
    set ring [expr {$r == 0 || $r == 17 || $c == 0 || $c == 9}]
    if {!$ring} {set k $dslot([expr {$r-1}],[expr {$c-1}])}
    if {$ring || $k eq "x"} {return [f1 $PH 0.5 20 VDDA VDDA VDDA]}
    return [f1 $PH 0.5 20 ${pre}c$k VDDA vbp]
}

# --- the rows, bottom to top -----------------------------------------------------
# A row: type (N or P) and groups {kind align x gap items}; align l puts the group's left
# edge at x, r its right edge.
set SPW 60.0
set XA [expr {-$SGAP - 10 * [runwidth 0 [list [f1 $PH 0.5 20 a b c]]]}]
set XB [expr {$SPW + $SGAP + 10 * [runwidth 0 [list [f1 $PH 0.5 20 a b c]]]}]
set L [expr {-$SGAP}]
set R [expr {$SPW + $SGAP}]

set rows {}
lappend rows [list N [list \
    [list mos l $XA 0.6 [list $dmN $mhot $dmN]] \
    [list mos r $L 1.0 [list $mtc $mt]] \
    [list mos r $XB 0.6 [list $dmN $mref $dmN]]]]
lappend rows [list N [list \
    [list mos r $L 0.4 [concat [invn p $pbits] $nmirL]] \
    [list mos l $R 0.4 [concat $nmirR [invn m $mbits]]]]]
# RL: 48 segments in one chain from out to VREF
lappend rows [list N [list [list res r $L 1.6 48 {out VREF}]]]
lappend rows [list P [list \
    [list mos r $L 0.4 $pmir] \
    [list mos l $R 0.6 $kill]]]
lappend rows [list P [list [list mos r $L 0.4 $pcas]]]
lappend rows [list P [list \
    [list mos r $L 0.6 [dacper p $pbits sref]] \
    [list mos l $R 0.6 [dacper m $mbits out]]]]
lappend rows [list P [list \
    [list mos r $L 0.6 [daccas p]] \
    [list mos l $R 0.6 [daccas m]]]]
for {set r 0} {$r < 18} {incr r} {
    set lp {}
    set ln {}
    for {set c 0} {$c < 10} {incr c} {
        lappend lp [unit p $r $c]
        lappend ln [unit m $r $c]
    }
    lappend rows [list P [list [list mos l $XA 0 $lp] [list mos l $R 0 $ln]]]
}

# the tap bands and the NWell span the DAC arrays' outer edges
set XL [expr {$XA - 1.0}]
set XR [expr {$XB + 1.0}]
set ports {VDDA VSS VREF out vg vbn vbp vcn vcp aon p6 p5 p4 p3 p2 p1 p0 m6 m5 m4 m3 m2 m1 m0}
# pos-DAC nets on the spine's left, neg-DAC nets on its right
proc rkey {n} {
    if {[regexp {^(p[0-6]|pbn|pd|pc|paonn)} $n]} {return 0}
    if {[regexp {^(m[0-6]|mbn|md|mc|maonn)} $n]} {return 2}
    return 1
}
block_draw
