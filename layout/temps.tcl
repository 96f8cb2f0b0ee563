# temps.tcl: writes each transducer's temperature offset on every finger of Mhot and Mref in
# the extracted ptd_core netlist.
#
#   tclsh layout/temps.tcl PAIR.spice EXTRACTED.spice OUT.spice
#
# PAIR.spice is ptd_pair's schematic netlist (build/xschem/ptd_pair.spice): XMhot's and XMref's
# w, l and ng give what the fingers must add up to. In the extracted netlist (flat, the
# schematic's net names) a finger of Mhot is an sg13_hv_nmos with gate vg, bulk VSS and its
# channel between dhot and xpair_tail; Mref's has dref in place of dhot. Each finger gets
# trise={dta_hot} or trise={dta_ref} (trise is the kit's instance parameter that goes to PSP's
# dta), so a bench sets .param dta_hot and dta_ref.
#
# Beside OUT it writes OUT_fingers.inc, a control-language list of the fingers' instance names.
#
# It fails, writing nothing, if either device has a finger missing (count or total width
# short of the schematic's), a finger of another length, a device on vg that is neither, a
# device between dhot or dref and the tail that is not gated by vg, a finger that already
# carries trise, or a netlist it can't read.

proc fail {msg} {
    puts stderr "temps: $msg"
    exit 1
}
proc readfile {f} {
    if {[catch {open $f r} fh]} {fail "can't read $f"}
    set t [read $fh]
    close $fh
    return $t
}
# SPICE lines with their continuations joined
proc lines {text} {
    set out {}
    foreach l [split $text \n] {
        if {[string match {+*} $l] && [llength $out] > 0} {
            lset out end "[lindex $out end] [string range $l 1 end]"
        } else {
            lappend out $l
        }
    }
    return $out
}
# a SPICE number with an optional scale suffix, in metres or units
proc num {s} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} $s -> v sfx]} {
        return ""
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
    return [expr {$v * [dict get $scale [string tolower $sfx]]}]
}
proc params {words} {
    set p [dict create]
    foreach w $words {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $w -> k v]} {return ""}
        dict set p [string tolower $k] $v
    }
    return $p
}

if {[llength $argv] != 3} {fail "usage: tclsh layout/temps.tcl PAIR.spice EXTRACTED.spice OUT.spice"}
lassign $argv pairf extf outf

# the schematic's sizes
foreach l [lines [readfile $pairf]] {
    set w [regexp -all -inline {\S+} $l]
    set name [string tolower [lindex $w 0]]
    if {$name ni {xmhot xmref}} continue
    set p [params [lrange $w 6 end]]
    if {$p eq "" || [lindex $w 5] ne "sg13_hv_nmos"} {fail "can't read $name in $pairf"}
    foreach k {w l ng} {
        if {![dict exists $p $k] || [set v [num [dict get $p $k]]] eq ""} {fail "$name in $pairf has no $k"}
        set want($name,$k) $v
    }
}
foreach d {xmhot xmref} {
    if {![info exists want($d,w)]} {fail "$pairf has no [string range $d 1 end]"}
}

set text [readfile $extf]
set ls [lines $text]
if {[lsearch -regexp $ls {^\.subckt ptd_core\s}] < 0} {fail "$extf holds no .subckt ptd_core"}
if {[lsearch -regexp $ls {^\.ends}] < 0} {fail "$extf has no .ends"}

array set n {hot 0 ref 0}
array set fingers {hot {} ref {}}
array set wsum {hot 0.0 ref 0.0}
set out {}
foreach l $ls {
    set w [regexp -all -inline {\S+} $l]
    if {![string match -nocase {x*} [lindex $w 0]]} {
        lappend out $l
        continue
    }
    # X name nodes... model params...
    set mi -1
    for {set i 1} {$i < [llength $w]} {incr i} {
        if {[string first = [lindex $w $i]] >= 0} break
        set mi $i
    }
    set model [lindex $w $mi]
    set nodes [lrange $w 1 [expr {$mi - 1}]]
    set p [params [lrange $w [expr {$mi + 1}] end]]
    if {$mi < 2 || ($p eq "" && [llength $w] > $mi + 1)} {fail "can't read the line '$l'"}
    set side ""
    if {$model in {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}} {
        if {[llength $nodes] != 4} {fail "a MOS line without four nodes: '$l'"}
        lassign $nodes d g s b
        set chan [lsort [list $d $s]]
        foreach sd {hot ref} {
            set touches [expr {[lsearch -exact $chan d$sd] >= 0 && [lsearch -exact $chan xpair_tail] >= 0}]
            if {$g eq "vg" && $touches && $model eq "sg13_hv_nmos" && $b eq "VSS"} {set side $sd}
        }
        if {$side eq "" && $g eq "vg"} {fail "a device on vg is no finger of Mhot or Mref: '$l'"}
        if {$side eq "" && [lsearch -exact $chan xpair_tail] >= 0 \
                && ([lsearch -exact $chan dhot] >= 0 || [lsearch -exact $chan dref] >= 0)} {
            fail "a device beside Mhot or Mref is not gated by vg: '$l'"
        }
    }
    if {$side eq ""} {
        lappend out $l
        continue
    }
    foreach k {w l} {
        if {![dict exists $p $k] || [set sz($k) [num [dict get $p $k]]] eq ""} {fail "a finger has no $k: '$l'"}
    }
    if {[dict exists $p trise] || [dict exists $p dta]} {fail "a finger already has a temperature offset: '$l'"}
    if {abs($sz(l) - $want(xm$side,l)) > 0.01 * $want(xm$side,l)} {fail "a finger of M$side is not $want(xm$side,l) m long: '$l'"}
    incr n($side)
    lappend fingers($side) [string tolower [lindex $w 0]]
    if {[dict exists $p m] && [dict get $p m] ne "1"} {fail "a finger with m: '$l'"}
    set wsum($side) [expr {$wsum($side) + $sz(w)}]
    lappend out "$l trise=\{dta_$side\}"
}
foreach sd {hot ref} {
    set wt $want(xm$sd,w)
    if {$n($sd) == 0} {fail "no finger of M$sd found"}
    if {abs($wsum($sd) - $wt) > 0.001 * $wt} {
        fail "M$sd's fingers add up to [format %.4g [expr {$wsum($sd)*1e6}]]u, not [format %.4g [expr {$wt*1e6}]]u: a finger is missing"
    }
}
set tmp $outf.tmp
set fh [open $tmp w]
puts $fh "* written by layout/temps.tcl from $extf: trise on Mhot ($n(hot) fingers) and Mref ($n(ref) fingers)"
puts -nonewline $fh [join $out \n]
close $fh
file rename -force $tmp $outf

# the fingers' instance names, for benches that step a transducer's offset inside a run
# (alter of each finger's dta: a .param can only change with reset, which ends a transient)
set finf "[file rootname $outf]_fingers.inc"
set fh [open $finf.tmp w]
puts $fh "* written by layout/temps.tcl from $extf: the instances of Mhot's and Mref's fingers in ptd_core"
puts $fh "set mhot_fingers = ( $fingers(hot) )"
puts $fh "set mref_fingers = ( $fingers(ref) )"
close $fh
file rename -force $finf.tmp $finf
puts "temps: trise={dta_hot} on $n(hot) fingers of Mhot, trise={dta_ref} on $n(ref) fingers of Mref"
