# dtrange figures from the trim search's codes (sourced by dtrange.tcl and its tests)
#
# Input lines, one a search or an output reading, as the decks echo them:
#   code OFFSET DT C        C = N + 128 found with Mhot at OFFSET + DT, Mref at 0
#   lsbout OFFSET K VOUT    out (V) at code N0 + K, K = -1, 0, 1, Mhot at OFFSET
# Anything else in the input is ignored; a line that starts with a keyword but does not
# parse is an error.

namespace eval dtrange {}

proc dtrange::parse {text} {
    set codes [dict create]
    set outs [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^(code|lsbout)\M} $line -> key]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 4} { error "garbled line: $line" }
            lassign $fields key offset x value
            foreach number [list $offset $x $value] {
                if {![string is double -strict $number]} { error "garbled line: $line" }
            }
            set offset [expr {double($offset)}]
            if {$key eq "code"} {
                if {![string is integer -strict $value] || $value < 0 || $value > 255} {
                    error "code out of 0..255: $line"
                }
                dict set codes $offset [expr {double($x)}] $value
            } else {
                dict set outs $offset [expr {int($x)}] [expr {double($value)}]
            }
        }
    }
    if {[dict size $codes] == 0} { error "no codes in the input" }
    dict for {offset points} $codes {
        if {![dict exists $points 0.0]} { error "offset $offset has no code at dT = 0" }
        if {[dict size $points] < 3} { error "offset $offset has fewer than 3 points" }
    }
    return [list $codes $outs]
}

# end codes: N = +127 (c = 255) and N = -127, -128 (c <= 1) are full scale
proc dtrange::saturated {c} {
    expr {$c <= 1 || $c >= 255}
}

# largest |dT| over which N1 - N0 rises with dT and stays off the end codes, at every offset
proc dtrange::range {codes} {
    set worst ""
    dict for {offset points} $codes {
        set dts [lsort -real [dict keys $points]]
        set zero [lsearch -real $dts 0.0]
        if {[saturated [dict get $points 0.0]]} {
            set reach 0.0
        } else {
            set up 0.0
            for {set i [expr {$zero + 1}]} {$i < [llength $dts]} {incr i} {
                set c [dict get $points [lindex $dts $i]]
                set previous [dict get $points [lindex $dts [expr {$i - 1}]]]
                if {[saturated $c] || $c <= $previous} break
                set up [lindex $dts $i]
            }
            set down 0.0
            for {set i [expr {$zero - 1}]} {$i >= 0} {incr i -1} {
                set c [dict get $points [lindex $dts $i]]
                set next [dict get $points [lindex $dts [expr {$i + 1}]]]
                if {[saturated $c] || $c >= $next} break
                set down [expr {-[lindex $dts $i]}]
            }
            set reach [expr {min($up, $down)}]
        }
        if {$worst eq "" || $reach < $worst} { set worst $reach }
    }
    return $worst
}

# dT per LSB of N1 - N0 on each segment, as {offset from to step}; a segment with no code
# change reads as its own width (at least that many degrees a code)
proc dtrange::steps {codes} {
    set result {}
    dict for {offset points} $codes {
        set dts [lsort -real [dict keys $points]]
        for {set i 1} {$i < [llength $dts]} {incr i} {
            set a [lindex $dts [expr {$i - 1}]]
            set b [lindex $dts $i]
            set dn [expr {[dict get $points $b] - [dict get $points $a]}]
            if {$dn == 0} {
                set step [expr {$b - $a}]
            } else {
                set step [expr {($b - $a) / double($dn)}]
            }
            lappend result [list $offset $a $b $step]
        }
    }
    return $result
}

# move of out (mV) for one code step either side of N0, as {offset side mv}
proc dtrange::lsb {outs} {
    if {[dict size $outs] == 0} { error "no output readings at N0" }
    set result {}
    dict for {offset readings} $outs {
        foreach k {-1 0 1} {
            if {![dict exists $readings $k]} { error "offset $offset has no reading at N0 + $k" }
        }
        set below [expr {abs([dict get $readings -1] - [dict get $readings 0]) * 1000}]
        set above [expr {abs([dict get $readings 0] - [dict get $readings 1]) * 1000}]
        lappend result [list $offset -1 $below] [list $offset 1 $above]
    }
    return $result
}

# the figure lines that signoff reads
proc dtrange::report {text} {
    lassign [parse $text] codes outs
    set lines {}
    dict for {offset points} $codes {
        set n0 [expr {[dict get $points 0.0] - 128}]
        foreach dt [lsort -real [dict keys $points]] {
            set dn [expr {[dict get $points $dt] - 128 - $n0}]
            lappend lines [format "offset %+g C, dT %+g C: N1 - N0 = %d" $offset $dt $dn]
        }
    }
    lappend lines [format "range_c = %g" [range $codes]]
    foreach segment [steps $codes] {
        lappend lines [format "step_c = %.4g" [lindex $segment 3]]
    }
    foreach side [lsb $outs] {
        lappend lines [format "lsb_mv = %.4g" [lindex $side 2]]
    }
    return [join $lines \n]
}
