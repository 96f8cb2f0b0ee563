# The drawing scheme that the drawn blocks share (ptd_core, ptd_comp, ptd_window, ptd_bias).
#
# A block's script, run from the project's root in Magic's batch mode:
#   source layout/common.tcl
#   block_begin NAME
#   ... its devices (f1, fn, r1), rows, ports and spine width SPW ...
#   block_draw
# block_draw places and wires the rows, labels the ports and writes build/layout/NAME_magic.gds
# (layout/fixgds.py then adds the layers Magic leaves out of rhigh).
#
# Every device comes from the kit's Magic generators (magic::gencell sg13g2::...). Devices sit in
# rows; between two rows is a channel of horizontal Metal3 tracks: gates (and a resistor's upper
# head) go up to it on Metal2 stubs, sources and drains (and a resistor's lower head) go down to
# it. Each channel also holds a substrate or well tap band on Metal1 (VSS among the NMOS rows,
# VDDA among the PMOS rows; none where the two meet), which supply pins reach by Via1. Nets that
# leave their channel climb on Metal4 risers in one spine, between x = 0 and x = SPW, where the
# ports are labelled.
#
# A row is {type groups}: type N (substrate: NMOS and rhigh) or P (NWell); every N row lies below
# every P row, and one NWell covers the block from the middle of the N-P channel up. A group is
# {kind align x gap items [ends]}: kind mos places the devices in items from left to right, gap
# apart, its left edge at x (align l) or its right edge at x (align r); kind res places items
# rhigh segments of 0.5u x 10.5u, gap apart, joined head to head on Metal1 into one chain whose
# two free (upper) ends are on the nets in ends.

units microns
drc off

# --- geometry (um) -----------------------------------------------------------
set TP    0.50   ;# track pitch on Metal3 (0.24 wide, 0.26 apart)
set TW    0.24   ;# track width
set SW    0.20   ;# Metal2 stub width
set RP    0.60   ;# riser pitch on Metal4
set RW    0.30   ;# riser width
set MARG  0.70   ;# row edge to first track
set TAPG  0.80   ;# tap band centre to the nearest track
set SGAP  2.0    ;# spine edge to the nearest group

set NH sg13_hv_nmos
set PH sg13_hv_pmos

proc block_begin {name} {
    global top
    set top $name
    load $top -quiet
    cellname delete $top
    load $top -quiet
    box 0 0 0 0
}

# --- devices -----------------------------------------------------------------
# A device: gen w l nf cols gates. w is the finger width; cols are the nf+1 source/drain
# columns' nets from left to right, gates the nf gate nets. An rhigh segment: cols are its
# {upper lower} heads' nets, no gates.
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

# pins of a device whose cell's lower-left corner is at (x, y): a list of {x y net side [v1]}; side
# g goes up to the channel above (gates), s down to the one below (sources and drains); v1 marks
# a pin on Metal1 that needs a Via1 (a resistor's head)
proc devpins {x y gen w l nf cols gates} {
    if {$gen eq "rhigh"} {
        lassign [rheads $x $y $w $l] tx ty bx by
        return [list [list $tx [expr {$ty - 0.04}] [lindex $cols 0] g v1] \
                     [list $bx [expr {$by - 0.04}] [lindex $cols 1] s v1]]
    }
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
proc rheads {x y {w 0.5} {l 10.5}} {
    lassign [devtype rhigh $w $l 1] c bb info
    lassign $bb bx0 by0
    lassign $info tx ty bx by
    return [list [expr {$x-$bx0+$tx}] [expr {$y-$by0+$ty}] [expr {$x-$bx0+$bx}] [expr {$y-$by0+$by}]]
}
# places a device (REAL) and returns its width. A resistor segment with nets gets a Metal1 pad
# under each head's Via1. A MOS finger under 0.4 um wide (0.3 um here) has 0.30 x 0.21 um of
# Metal1 on each source and drain contact, under M1.d's 0.09 um2: its pad is grown to
# 0.30 x 0.36 um, downwards, away from the gate's Metal1 strip just above the diffusion (M1.b).
set pins {}
set ndev 0
proc place {x y gen w l nf cols gates} {
    global pins ndev REAL xmin xmax
    lassign [devtype $gen $w $l $nf] c bb
    lassign $bb bx0 by0 bx1 by1
    if {$REAL} {
        box $x $y $x $y
        getcell $c
        identify d[incr ndev]
    }
    if {$x < $xmin} {set xmin $x}
    if {$x + $bx1 - $bx0 > $xmax} {set xmax [expr {$x + $bx1 - $bx0}]}
    if {$gen ne "rhigh" || [llength $cols] == 2} {
        set dp [devpins $x $y $gen $w $l $nf $cols $gates]
        if {$REAL && $gen eq "rhigh"} {
            foreach p $dp {
                lassign $p px py
                paintbox m1 [expr {$px-0.23}] [expr {$py-0.145}] [expr {$px+0.23}] [expr {$py+0.145}]
            }
        }
        if {$REAL && $gen ne "rhigh" && $w < 0.4} {
            foreach p $dp {
                lassign $p px py net side
                if {$side eq "s"} {paintbox m1 [expr {$px-0.15}] [expr {$py-0.255}] [expr {$px+0.15}] [expr {$py+0.105}]}
            }
        }
        set pins [concat $pins $dp]
    }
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
# one rhigh segment, its upper head on net a, its lower head on net b
proc r1 {w l a b} {return [list rhigh $w $l 1 [list $a $b] {}]}

# --- placement and wiring ----------------------------------------------------------
proc rowpins {spec y} {
    global pins REAL
    set pins {}
    set h 0
    foreach g [lindex $spec 1] {
        lassign $g kind align x gap items ends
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
            # segment i joins i+1 at the bottom for even i, at the top for odd i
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
            foreach hd [list [lindex $heads 0] [lindex $heads end]] n $ends {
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

# channel k lies below row k; channel NR above the last row
proc rtype {k} {
    global rows NR
    if {$k < 0 || $k >= $NR} {return ""}
    return [lindex [lindex $rows $k] 0]
}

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

proc via {type x y} {
    paintbox $type [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
proc rspan {n y} {
    global rlo rhi
    if {![info exists rhi($n)]} {set rhi($n) $y; dict set rlo $n $y}
    if {$y > $rhi($n)} {set rhi($n) $y}
    if {$y < [dict get $rlo $n]} {dict set rlo $n $y}
}

# rkey NET: the spine's group of a riser (0 left, 1 middle, 2 right); a block may redefine it
proc rkey {n} {return 1}

# Places the rows twice (first for the pins' x and nets, then for real), wires them and writes
# the GDS. Reads the globals top, rows, ports and SPW; XL and XR (the tap bands' and NWell's
# extent) default to 1 um beyond the placed devices and the spine, which the bands must reach.
proc block_draw {} {
    uplevel #0 {
        set REAL 0
        set xmin 1e9
        set xmax -1e9
        set NR [llength $rows]
        for {set k 0} {$k < $NR} {incr k} {
            lassign [rowpins [lindex $rows $k] 0] rh($k) rp($k)
        }
        if {![info exists XL]} {set XL [expr {min($xmin, 0.0) - 1.0}]}
        if {![info exists XR]} {set XR [expr {max($xmax, $SPW) + 1.0}]}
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
        set ordered {}
        foreach grp {0 1 2} {foreach n $risers {if {[rkey $n] == $grp} {lappend ordered $n}}}
        set risers $ordered
        if {[llength $risers] * $RP + 1.0 > $SPW} {error "spine too narrow for [llength $risers] risers"}
        set i 0
        foreach n $risers {set rx($n) [expr {0.5 + $RP * $i + $RW/2}]; incr i}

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

        # --- draw ---
        set REAL 1
        for {set k 0} {$k < $NR} {incr k} {
            lassign [rowpins [lindex $rows $k] $ry($k)] h rp($k)
        }
        for {set k 0} {$k <= $NR} {incr k} {set gp($k) {}; set sp($k) {}}
        for {set k 0} {$k < $NR} {incr k} {
            foreach p $rp($k) {
                if {[lindex $p 3] eq "g"} {lappend gp([expr {$k+1}]) $p} else {lappend sp($k) $p}
            }
        }
        set rlo {}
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
            # stubs; a resistor's lower head (a Via1 pin on side s) gets the Metal2 end cap above it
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
                        set top2 [expr {[llength $p] > 4 ? $y + 0.15 : $y + 0.1}]
                        paintbox m2 [expr {$x-$SW/2}] [expr {$ty-0.15}] [expr {$x+$SW/2}] $top2
                    }
                    via $vt $x $ty
                }
            }
        }

        # risers and port labels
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
        puts "$top: [llength $risers] risers, block [box values]"
        file mkdir build/layout
        gds write build/layout/${top}_magic.gds
        # PTD_DRC=1 also runs Magic's own rule check (a quicker look than the kit's KLayout deck)
        if {[info exists env(PTD_DRC)]} {
            drc on
            drc check
            drc catchup
            puts "DRC: [drc listall count]"
            foreach {why boxes} [drc listall why] {puts "  [llength $boxes] x $why : [lrange $boxes 0 2]"}
        }
        quit -noprompt
    }
}
