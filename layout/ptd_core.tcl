# ptd_core: the drawn sensor core (transducer pair, mirrors, RL, both DACs) on IHP SG13G2.
#
# Run in batch from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ptd_core.tcl
# It writes build/layout/ptd_core_magic.gds; layout/fixgds.py adds the layers Magic leaves out of rhigh.
#
# Every device comes from the kit's Magic generators (magic::gencell sg13g2::...), with the
# schematic's sizes. Devices sit in rows; between two rows is a channel of horizontal Metal3
# tracks: gates go up to it on Metal2 stubs, sources and drains go down to it. Each channel
# also holds a substrate or well tap band on Metal1 (VSS among the NMOS rows, VDDA among the
# PMOS rows; none where the two meet), which supply pins reach by Via1. Nets that leave their channel climb on Metal4
# risers in one spine in the middle of the block, where the ports are labelled.
#
# Placement: Mhot at the block's left end, Mref at its right end (470 um between centres), each
# beside a dummy device of its own finger size and with the same margins; mirrors as single
# fingers in a common-centroid order with dummies at both ends; the 48 rhigh segments of RL in
# the row between the NMOS and PMOS mirrors; each DAC's 127 units in a 16 x 8 array with a ring
# of dummy units, each bit's units in pairs mirrored about the array's centre.

units microns
drc off
set top ptd_core
load $top -quiet
cellname delete $top
load $top -quiet
box 0 0 0 0

# --- geometry (um) -----------------------------------------------------------
set TP    0.50   ;# track pitch on Metal3 (0.24 wide, 0.26 apart)
set TW    0.24   ;# track width
set SW    0.20   ;# Metal2 stub width
set RP    0.60   ;# riser pitch on Metal4
set RW    0.30   ;# riser width
set MARG  0.70   ;# row edge to first track
set TAPG  0.80   ;# tap band centre to the nearest track

# --- devices -----------------------------------------------------------------
# A device: gen w l nf cols gates. w is the finger width; cols are the nf+1 source/drain
# columns' nets from left to right, gates the nf gate nets.
array set devcell {}

proc paintbox {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

# the kit's generator draws a cell once per size; its labels give the pin offsets
proc devtype {gen w l nf} {
    global devcell top
    set key "$gen $w $l $nf"
    if {[info exists devcell($key)]} {return $devcell($key)}
    box 0 -200 0 -200
    if {$gen eq "rhigh"} {
        magic::gencell sg13g2::rhigh tmp_dev w $w l $l bar 0 guard 0 vias 0
    } else {
        magic::gencell sg13g2::$gen tmp_dev w $w l $l nf $nf m 1 guard 0 \
            topc 1 botc 0 conn_gates 0 viasrc 100 viadrn 100 viagate 100
    }
    set c [instance list celldef tmp_dev]
    select cell tmp_dev
    delete
    load $c
    select top cell
    set bb [box values]
    set info {}
    if {$gen eq "rhigh"} {
        findlabel R1; set t [box values]
        findlabel R2; set b [box values]
        lappend info [lindex $t 0] [lindex $t 1] [lindex $b 0] [lindex $b 1]
    } else {
        if {$nf == 1} {findlabel D} else {findlabel D0}
        set d [box values]
        if {$nf == 1} {findlabel G} else {findlabel G0}
        set g [box values]
        lappend info [lindex $d 0] [lindex $d 1] [lindex $g 0] [lindex $g 1]
    }
    load $top
    set devcell($key) [list $c $bb $info]
    return $devcell($key)
}

# pins of a device whose cell's lower-left corner is at (x, y): a list of {x y net side}; side
# g goes up to the channel above (gates), s down to the one below (sources and drains)
proc devpins {x y gen w l nf cols gates} {
    lassign [devtype $gen $w $l $nf] c bb info
    lassign $bb bx0 by0 bx1 by1
    lassign $info dx dy gx gy
    set ox [expr {$x - $bx0}]
    set oy [expr {$y - $by0}]
    set pitch [expr {$l + 0.38}]
    set out {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend out [list [expr {$ox+$dx+$i*$pitch}] [expr {$oy+$dy}] [lindex $cols $i] s]
    }
    for {set i 0} {$i < $nf} {incr i} {
        lappend out [list [expr {$ox+$gx+$i*$pitch}] [expr {$oy+$gy}] [lindex $gates $i] g]
    }
    return $out
}
# the two heads of an rhigh segment whose cell's lower-left corner is at (x, y): {tx ty bx by}
proc rheads {x y} {
    lassign [devtype rhigh 0.5 10.5 1] c bb info
    lassign $bb bx0 by0
    lassign $info tx ty bx by
    return [list [expr {$x-$bx0+$tx}] [expr {$y-$by0+$ty}] [expr {$x-$bx0+$bx}] [expr {$y-$by0+$by}]]
}
# places a device (REAL) and returns its width
set pins {}
set ndev 0
proc place {x y gen w l nf cols gates} {
    global pins ndev REAL
    lassign [devtype $gen $w $l $nf] c bb
    lassign $bb bx0 by0 bx1 by1
    if {$REAL} {
        box $x $y $x $y
        getcell $c
        identify d[incr ndev]
    }
    if {$gen ne "rhigh"} {set pins [concat $pins [devpins $x $y $gen $w $l $nf $cols $gates]]}
    return [expr {$bx1 - $bx0}]
}

# a run of devices from x0 rightwards, gap apart
proc run {x0 y gap devs} {
    set x $x0
    foreach d $devs {
        lassign $d gen w l nf cols gates
        set x [expr {$x + [place $x $y $gen $w $l $nf $cols $gates] + $gap}]
    }
}
proc runwidth {gap devs} {
    set x 0
    foreach d $devs {
        lassign $d gen w l nf
        lassign [lindex [devtype $gen $w $l $nf] 1] bx0 by0 bx1 by1
        set x [expr {$x + $bx1 - $bx0 + $gap}]
    }
    return [expr {$x - $gap}]
}
proc rowheight {devs} {
    set h 0
    foreach d $devs {
        lassign $d gen w l nf
        lassign [lindex [devtype $gen $w $l $nf] 1] bx0 by0 bx1 by1
        if {$by1 - $by0 > $h} {set h [expr {$by1 - $by0}]}
    }
    return $h
}

# one finger
proc f1 {gen w l d s g} {return [list $gen $w $l 1 [list $d $s] [list $g]]}
# nf fingers in one diffusion, columns alternating a b a b ...
proc fn {gen w l nf a b g} {
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} {lappend cols [expr {$i % 2 ? $b : $a}]}
    return [list $gen $w $l $nf $cols [lrepeat $nf $g]]
}

set NH sg13_hv_nmos
set PH sg13_hv_pmos

# --- rows --------------------------------------------------------------------
# The spine of risers lies between x = 0 and x = $SPW; left groups end at -$SGAP, right groups
# start at $SPW + $SGAP.
set SGAP 2.0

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

# DAC inverters' NMOS, 0.5u/0.5u
proc invn {pre bits} {
    global NH
    set out {}
    for {set k 6} {$k >= 0} {incr k -1} {
        lappend out [f1 $NH 0.5 0.5 ${pre}bn$k VSS [lindex $bits [expr {6-$k}]]]
    }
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
# off switches, 0.5u/0.5u to VDDA while aon is low: the mirrors' gates (Mk1, Mk2) and the
# four mirror-cascode nodes and sref (Mk3-Mk7), so that no node of the core floats when off
set kill {}
foreach n {dhot dref ah ar bh br sref} {lappend kill [f1 $PH 0.5 0.5 $n VDDA aon]}

# DAC periphery, 0.5u/0.5u: per bit the input inverter's PMOS, the steering pair and the
# pull-up; one vbp pull-up a DAC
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
lappend rows [list N [list [list res r $L 1.6 48]]]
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

# --- placement, twice: first for the pins' x and nets, then for real -------------------
set REAL 0
proc rowpins {spec y} {
    global pins REAL
    set pins {}
    set h 0
    foreach g [lindex $spec 1] {
        lassign $g kind align x gap items
        if {$kind eq "res"} {
            lassign [lindex [devtype rhigh 0.5 10.5 1] 1] bx0 by0 bx1 by1
            set wd [expr {$items * $gap - $gap + $bx1 - $bx0}]
            if {$align eq "r"} {set x [expr {$x - $wd}]}
            set hh [expr {$by1 - $by0}]
            if {$hh > $h} {set h $hh}
            set heads {}
            for {set i 0} {$i < $items} {incr i} {
                set xi [expr {$x + $i * $gap}]
                place $xi $y rhigh 0.5 10.5 1 {} {}
                lappend heads [rheads $xi $y]
            }
            # RL: segment i joins i+1 at the bottom for even i, at the top for odd i
            for {set i 0} {$i < $items - 1} {incr i} {
                lassign [lindex $heads $i] tx ty bx by
                lassign [lindex $heads [expr {$i+1}]] tx2 ty2 bx2 by2
                if {$REAL} {
                    if {$i % 2 == 0} {
                        paintbox m1 [expr {$bx-0.23}] [expr {$by-0.18}] [expr {$bx2+0.23}] [expr {$by+0.1}]
                    } else {
                        paintbox m1 [expr {$tx-0.23}] [expr {$ty-0.18}] [expr {$tx2+0.23}] [expr {$ty+0.1}]
                    }
                }
            }
            # the two free ends: a Via1 on the head's Metal1, whose centre is 0.04 below the label
            foreach hd [list [lindex $heads 0] [lindex $heads end]] n {out VREF} {
                lassign $hd tx ty
                set vy [expr {$ty - 0.04}]
                if {$REAL} {paintbox m1 [expr {$tx-0.23}] [expr {$vy-0.145}] [expr {$tx+0.23}] [expr {$vy+0.145}]}
                lappend pins [list $tx $vy $n g v1]
            }
            continue
        }
        set wd [runwidth $gap $items]
        if {$align eq "r"} {set x [expr {$x - $wd}]}
        set hh [rowheight $items]
        if {$hh > $h} {set h $hh}
        run $x $y $gap $items
    }
    return [list $h $pins]
}

set NR [llength $rows]
for {set k 0} {$k < $NR} {incr k} {
    lassign [rowpins [lindex $rows $k] 0] rh($k) rp($k)
}
# channel k lies below row k; channel NR above the last row
proc rtype {k} {
    global rows NR
    if {$k < 0 || $k >= $NR} {return ""}
    return [lindex [lindex $rows $k] 0]
}
for {set k 0} {$k <= $NR} {incr k} {
    set a [rtype [expr {$k-1}]]
    set b [rtype $k]
    if {$a eq ""} {set a $b}
    if {$b eq ""} {set b $a}
    set tap($k) [expr {$a ne $b ? "" : ($a eq "N" ? "VSS" : "VDDA")}]
    set gp($k) {}
    set sp($k) {}
}
for {set k 0} {$k < $NR} {incr k} {
    foreach p $rp($k) {
        lassign $p x y net side
        if {$side eq "g"} {lappend gp([expr {$k+1}]) $p} else {lappend sp($k) $p}
    }
}

# trunks: one for each channel, group and net, except a supply on its channel's tap band
set ports {VDDA VSS VREF out vg vbn vbp vcn vcp aon p6 p5 p4 p3 p2 p1 p0 m6 m5 m4 m3 m2 m1 m0}
array set ntrunk {}
for {set k 0} {$k <= $NR} {incr k} {
    foreach grp {gp sp} {
        set nets {}
        foreach p [set ${grp}($k)] {
            set net [lindex $p 2]
            if {$net eq $tap($k)} continue
            if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
        }
        set tn($grp,$k) $nets
        foreach n $nets {incr ntrunk($n)}
    }
}
set risers {}
foreach n [lsort [array names ntrunk]] {
    if {$ntrunk($n) > 1 || [lsearch -exact $ports $n] >= 0} {lappend risers $n}
}
foreach n $ports {if {[lsearch -exact $risers $n] < 0} {lappend risers $n}}
# pos-DAC nets on the spine's left, neg-DAC nets on its right
proc rkey {n} {
    if {[regexp {^(p[0-6]|pbn|pd|pc)} $n]} {return 0}
    if {[regexp {^(m[0-6]|mbn|md|mc)} $n]} {return 2}
    return 1
}
set ordered {}
foreach grp {0 1 2} {foreach n $risers {if {[rkey $n] == $grp} {lappend ordered $n}}}
set risers $ordered
if {[llength $risers] * $RP + 1.0 > $SPW} {error "spine too narrow for [llength $risers] risers"}
set i 0
foreach n $risers {set rx($n) [expr {0.5 + $RP * $i + $RW/2}]; incr i}

# tracks: left-edge packing of each group's trunks
proc tracks {k grp} {
    global tn gp sp rx
    set iv {}
    foreach n $tn($grp,$k) {
        set lo 1e9; set hi -1e9
        foreach p [set ${grp}($k)] {
            lassign $p x y net
            if {$net ne $n} continue
            if {$x < $lo} {set lo $x}
            if {$x > $hi} {set hi $x}
        }
        if {[info exists rx($n)]} {
            if {$rx($n) < $lo} {set lo $rx($n)}
            if {$rx($n) > $hi} {set hi $rx($n)}
        }
        lappend iv [list [expr {$lo - 0.3}] [expr {$hi + 0.3}] $n]
    }
    set iv [lsort -real -index 0 $iv]
    set ends {}
    set out {}
    foreach v $iv {
        lassign $v lo hi n
        set t -1
        for {set j 0} {$j < [llength $ends]} {incr j} {
            if {[lindex $ends $j] + 0.6 < $lo} {set t $j; break}
        }
        if {$t < 0} {set t [llength $ends]; lappend ends $hi} else {lset ends $t $hi}
        lappend out [list $n $t $lo $hi]
    }
    return [list [llength $ends] $out]
}
for {set k 0} {$k <= $NR} {incr k} {
    lassign [tracks $k gp] ng($k) gt($k)
    lassign [tracks $k sp] ns($k) st($k)
}

# channel heights and row positions
set y 0.0
for {set k 0} {$k <= $NR} {incr k} {
    set cur [expr {$y + $MARG}]
    set gy0($k) $cur
    set cur [expr {$cur + $ng($k) * $TP}]
    if {$tap($k) ne ""} {
        set yt($k) [expr {$cur + ($ng($k) > 0 ? $TAPG - $TP : 0.0) + 0.22}]
        set cur [expr {$yt($k) + 0.4 + $TAPG}]
    } elseif {$ng($k) > 0 && $ns($k) > 0} {
        set cur [expr {$cur + 0.6}]
    }
    set sy0($k) $cur
    set cur [expr {$cur + $ns($k) * $TP - $TP + $MARG}]
    if {$ns($k) == 0} {set cur [expr {$cur + $TP}]}
    set ry($k) $cur
    if {$k < $NR} {set y [expr {$cur + $rh($k)}]}
}

# --- draw ------------------------------------------------------------------------------
set REAL 1
for {set k 0} {$k < $NR} {incr k} {
    lassign [rowpins [lindex $rows $k] $ry($k)] h rp($k)
}
set gp(0) {}
for {set k 0} {$k <= $NR} {incr k} {if {$k > 0} {set gp($k) {}}; set sp($k) {}}
for {set k 0} {$k < $NR} {incr k} {
    foreach p $rp($k) {
        if {[lindex $p 3] eq "g"} {lappend gp([expr {$k+1}]) $p} else {lappend sp($k) $p}
    }
}
set XL [expr {$XA - 1.0}]
set XR [expr {$XB + 1.0}]

proc via {type x y} {
    paintbox $type [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
set rlo {}
proc rspan {n y} {
    global rlo rhi
    if {![info exists rhi($n)]} {set rhi($n) $y; dict set rlo $n $y}
    if {$y > $rhi($n)} {set rhi($n) $y}
    if {$y < [dict get $rlo $n]} {dict set rlo $n $y}
}
array set rhi {}

for {set k 0} {$k <= $NR} {incr k} {
    # tap band: diffusion contact strip, Metal1 above it for the vias
    if {$tap($k) ne ""} {
        set t $yt($k)
        set v [expr {$t + 0.4}]
        paintbox m1 $XL [expr {$t-0.15}] $XR [expr {$t+0.55}]
        if {$tap($k) eq "VSS"} {
            paintbox hvpsubdiff [expr {$XL+0.05}] [expr {$t-0.22}] [expr {$XR-0.05}] [expr {$t+0.22}]
            paintbox hvpsubdiffcont [expr {$XL+0.12}] [expr {$t-0.15}] [expr {$XR-0.12}] [expr {$t+0.15}]
        } else {
            paintbox hvnsubdiff [expr {$XL+0.05}] [expr {$t-0.22}] [expr {$XR-0.05}] [expr {$t+0.22}]
            paintbox hvnsubdiffcont [expr {$XL+0.12}] [expr {$t-0.15}] [expr {$XR-0.12}] [expr {$t+0.15}]
        }
        set n $tap($k)
        via via1 $rx($n) $v
        paintbox m2 [expr {$rx($n)-0.2}] [expr {$v-0.2}] [expr {$rx($n)+0.2}] [expr {$v+0.2}]
        via via2 $rx($n) $v
        paintbox m3 [expr {$rx($n)-0.2}] [expr {$v-0.2}] [expr {$rx($n)+0.2}] [expr {$v+0.2}]
        via via3 $rx($n) $v
        rspan $n $v
    }
    # trunks
    foreach grp {gp sp} tl [list $gt($k) $st($k)] y0 [list $gy0($k) $sy0($k)] {
        foreach tr $tl {
            lassign $tr n t lo hi
            set ty [expr {$y0 + $t * $TP}]
            set ytr($grp,$k,$n) $ty
            paintbox m3 $lo [expr {$ty - $TW/2}] $hi [expr {$ty + $TW/2}]
            if {[info exists rx($n)]} {
                via via3 $rx($n) $ty
                rspan $n $ty
            }
        }
    }
    # stubs
    foreach grp {gp sp} {
        foreach p [set ${grp}($k)] {
            lassign $p x y n side
            if {$n eq $tap($k)} {
                set ty [expr {$yt($k) + 0.4}]
                set vt via1
            } else {
                set ty $ytr($grp,$k,$n)
                set vt via2
            }
            if {[llength $p] > 4} {via via1 $x $y}
            if {$side eq "g"} {
                paintbox m2 [expr {$x-$SW/2}] [expr {$y-0.15}] [expr {$x+$SW/2}] [expr {$ty+0.15}]
            } else {
                paintbox m2 [expr {$x-$SW/2}] [expr {$ty-0.15}] [expr {$x+$SW/2}] [expr {$y+0.1}]
            }
            via $vt $x $ty
        }
    }
}

# risers and port labels
set pidx 0
foreach n $risers {
    if {![info exists rhi($n)]} {error "net $n has no trunk"}
    set lo [expr {[dict get $rlo $n] - 0.3}]
    set hi [expr {$rhi($n) + 0.3}]
    if {$hi - $lo < 2.0} {set hi [expr {$lo + 2.0}]}
    paintbox m4 [expr {$rx($n)-$RW/2}] $lo [expr {$rx($n)+$RW/2}] $hi
}
foreach n $ports {
    set ym [expr {([dict get $rlo $n] + $rhi($n)) / 2.0}]
    box [expr {$rx($n)-$RW/2}] $ym [expr {$rx($n)+$RW/2}] [expr {$ym+0.3}]
    label $n c metal4
    select area label
    port make
}

# the PMOS rows' well: from the middle of the N-P channel to the top
for {set k 0} {$k < $NR} {incr k} {
    if {[rtype $k] eq "P"} {break}
}
set wy0 [expr {$ry($k) - ($ns($k) > 0 ? $ns($k) * $TP + $MARG : $MARG) + 0.2}]
set wy1 [expr {$ry($NR) + 1.0}]
if {$tap($NR) ne ""} {set wy1 [expr {$yt($NR) + 1.5}]}
paintbox nwell [expr {$XL - 1.0}] $wy0 [expr {$XR + 1.0}] $wy1

select top cell
puts "ptd_core: [llength $risers] risers, block [box values]"
file mkdir build/layout
gds write build/layout/ptd_core_magic.gds
# PTD_DRC=1 also runs Magic's own rule check (a quicker look than the kit's KLayout deck)
if {[info exists env(PTD_DRC)]} {
    drc on
    drc check
    drc catchup
    puts "DRC: [drc listall count]"
    foreach {why boxes} [drc listall why] {puts "  [llength $boxes] x $why : [lrange $boxes 0 2]"}
}
quit -noprompt
