# model bench: the Verilog-A core's parameters from the block simulation's lines, and the
# agreement of N1 - N0 between the model's search and the transistors' DC search
# (sourced by model.tcl, model_linearity.tcl, model_calib.tcl and tests/test_model.tcl)
#
# Block lines, as the block deck echoes them (currents in A, voltages in V, times in s):
#   tsweep DTA ISIG IHOT IREF   out held at VREF, code 0, Mhot at DTA (K): current into the hold, and
#                               the transducers' currents summed over their fingers
#   rout V1 I1 V2 I2            current into the hold with out at VREF + V1 and VREF + V2
#   tau S                       out's time constant (phase of its impedance at -45 degrees)
#   dacp CODE I, dacn CODE I    current into the hold with one DAC at CODE (0 and each bit)
#   window DHI DLO              vhi - VREF and VREF - vlo
#   comp hi|lo THR X10 X90      out - VREF where the comparator's output crosses half, 10% and 90% of VDDA
#   bias T0 IT0 T1 IT1          the pair's tail current at two temperatures (C)
# Search lines:
#   tcode DT C                  transistors: c = N + 128 found with Mhot at offset + DT
#   mcode DT CODE VALID DONE    model and RTL: the search's code output (N, two's complement 0..255)

namespace eval model {}

proc model::number {value line} {
    if {![string is double -strict $value]} { error "garbled line: $line" }
    return [expr {double($value)}]
}

proc model::fields {line count} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != $count} { error "garbled line: $line" }
    return [lrange $fields 1 end]
}

# least-squares line y = a x + b, with the largest residual
proc model::line {xs ys} {
    set n [llength $xs]
    if {$n < 2} { error "a fit needs two points" }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set den [expr {$n * $sxx - $sx * $sx}]
    if {$den == 0} { error "a fit needs two distinct points" }
    set a [expr {($n * $sxy - $sx * $sy) / $den}]
    set b [expr {($sy - $a * $sx) / $n}]
    set worst 0.0
    foreach x $xs y $ys { set worst [expr {max($worst, abs($y - $a * $x - $b))}] }
    return [list $a $b $worst]
}

proc model::atanh {x} {
    if {abs($x) >= 1} { error "pair current difference at or beyond the tail current" }
    expr {0.5 * log((1.0 + $x) / (1.0 - $x))}
}

# the model card's parameters from the block lines, as a dict
proc model::params {text} {
    set sweep {}
    set dac [dict create p {} n {}]
    set seen {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp {^(tsweep|rout|tau|dacp|dacn|window|comp|bias)\M} $line -> key]} continue
        switch $key {
            tsweep {
                lassign [fields $line 5] t isig ihot iref
                lappend sweep [list [number $t $line] [number $isig $line] [number $ihot $line] [number $iref $line]]
            }
            rout {
                lassign [fields $line 5] v1 i1 v2 i2
                set rout [list [number $v1 $line] [number $i1 $line] [number $v2 $line] [number $i2 $line]]
            }
            tau {
                lassign [fields $line 2] tau
                set tau [number $tau $line]
            }
            dacp - dacn {
                lassign [fields $line 3] code i
                if {![string is integer -strict $code] || $code < 0 || $code > 127} { error "garbled line: $line" }
                dict set dac [string index $key end] $code [number $i $line]
            }
            window {
                lassign [fields $line 3] dhi dlo
                set window [list [number $dhi $line] [number $dlo $line]]
            }
            comp {
                lassign [fields $line 5] side thr x10 x90
                if {$side ni {hi lo}} { error "garbled line: $line" }
                dict set comp $side [list [number $thr $line] [number $x10 $line] [number $x90 $line]]
            }
            bias {
                lassign [fields $line 5] t0 i0 t1 i1
                set bias [list [number $t0 $line] [number $i0 $line] [number $t1 $line] [number $i1 $line]]
            }
        }
        lappend seen $key
    }
    foreach key {tsweep rout tau dacp dacn window comp bias} {
        if {$key ni $seen} { error "no $key line in the block simulation's output" }
    }
    if {[llength $sweep] < 3} { error "the temperature sweep has fewer than 3 points" }
    foreach side {hi lo} {
        if {![dict exists $comp $side]} { error "no comparator line for $side" }
    }

    # pair: atanh of the difference over the tail is linear in Mhot's offset
    set ts {}; set xs {}; set tails {}; set dis {}; set isigs {}
    foreach point $sweep {
        lassign $point t isig ihot iref
        set tail [expr {$ihot + $iref}]
        if {$tail <= 0} { error "no tail current at $t K" }
        lappend ts $t
        lappend xs [atanh [expr {($ihot - $iref) / $tail}]]
        lappend tails $tail
        lappend dis [expr {$ihot - $iref}]
        lappend isigs $isig
    }
    lassign [line $ts $xs] a b fit_x
    if {$a <= 0} { error "the pair's difference does not rise with Mhot's temperature" }
    set p [dict create]
    dict set p tw [expr {1.0 / $a}]
    dict set p toff [expr {-$b / $a}]
    dict set p fit_k [expr {$fit_x / $a}]
    set sum 0.0
    foreach tail $tails { set sum [expr {$sum + $tail}] }
    dict set p itail [expr {$sum / [llength $tails]}]

    # mirrors: current into the held out against the pair's difference
    lassign [line $dis $isigs] km ios fit_i
    dict set p km $km
    dict set p ios $ios
    dict set p fit_ios $fit_i

    # out: RL with the cascodes, and its capacitance from the time constant
    lassign $rout v1 i1 v2 i2
    if {$v1 == $v2} { error "rout: the two held levels are equal" }
    set r [expr {-($v2 - $v1) / ($i2 - $i1)}]
    if {$r <= 0} { error "rout: the current does not fall as out rises" }
    if {$tau <= 0} { error "tau: not positive" }
    dict set p rout $r
    dict set p cout [expr {$tau / $r}]
    dict set p tau $tau

    # DACs: each bit's current at out (pos pulls out down, neg pushes it up)
    foreach side {p n} sign {-1 1} {
        if {![dict exists $dac $side 0]} { error "dac$side has no code 0" }
        set zero [dict get $dac $side 0]
        for {set k 0} {$k < 7} {incr k} {
            set code [expr {1 << $k}]
            if {![dict exists $dac $side $code]} { error "dac$side has no code $code" }
            set w [expr {$sign * ([dict get $dac $side $code] - $zero)}]
            if {$w <= 0} { error "dac$side bit $k does not move out its way" }
            dict set p w$side$k $w
        }
    }

    # window and comparators: thresholds referred to out
    lassign $window dhi dlo
    if {$dhi <= 0 || $dlo <= 0} { error "window: vhi or vlo on the wrong side of VREF" }
    dict set p d_hi $dhi
    dict set p d_lo $dlo
    lassign [dict get $comp hi] thr x10 x90
    dict set p vos_hi [expr {$thr - $dhi}]
    set width_hi [expr {abs($x90 - $x10)}]
    lassign [dict get $comp lo] thr x10 x90
    dict set p vos_lo [expr {$thr + $dlo}]
    set width_lo [expr {abs($x90 - $x10)}]
    # 10% to 90% of a tanh step is 2 atanh(0.8) = 2.197 widths
    dict set p vw [expr {max($width_hi, $width_lo) / 2.197}]
    if {[dict get $p vw] <= 0} { error "comparators: no transition width" }

    # bias: I_B ~ T / (1 + tcr (T - T0)), from the tail at two temperatures
    lassign $bias t0 i0 t1 i1
    if {$t0 == $t1 || $i0 <= 0 || $i1 <= 0} { error "bias: unusable temperatures or currents" }
    set k0 [expr {$t0 + 273.15}]
    set k1 [expr {$t1 + 273.15}]
    dict set p tmeas $t0
    dict set p tcr [expr {(($k1 / $k0) / ($i1 / $i0) - 1.0) / ($k1 - $k0)}]
    dict set p ib [expr {$i0 / 2.0}]
    return $p
}

# the model card for ngspice
proc model::card {name p vddd} {
    set text ".model $name ptd_core vddd=$vddd"
    foreach key {itail tw toff km ios rout cout wp0 wp1 wp2 wp3 wp4 wp5 wp6 wn0 wn1 wn2 wn3 wn4 wn5 wn6
                 d_hi d_lo vos_hi vos_lo vw tmeas tcr} {
        append text "\n+ $key=[format %.9g [dict get $p $key]]"
    }
    return $text
}

# N from the search's code output (two's complement) or from c = N + 128
proc model::signed {code} { expr {$code >= 128 ? $code - 256 : $code} }

# N1 - N0 of both searches at each dT, and the worst difference
proc model::compare {text} {
    set trans [dict create]
    set mod [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^tcode\M} $line]} {
            lassign [fields $line 3] dt c
            if {![string is integer -strict $c] || $c < 0 || $c > 255} { error "code out of 0..255: $line" }
            dict set trans [number $dt $line] [expr {$c - 128}]
        } elseif {[regexp {^mcode\M} $line]} {
            lassign [fields $line 5] dt code valid done
            if {![string is integer -strict $code] || $code < 0 || $code > 255} { error "code out of 0..255: $line" }
            if {$done != 1} { error "the model's search did not end: $line" }
            dict set mod [number $dt $line] [signed $code]
        }
    }
    if {[dict size $trans] == 0} { error "no transistor codes" }
    if {[dict size $mod] == 0} { error "no model codes" }
    foreach which {trans mod} {
        if {![dict exists [set $which] 0.0]} { error "no $which code at dT = 0" }
    }
    if {[lsort -real [dict keys $trans]] ne [lsort -real [dict keys $mod]]} {
        error "the model and the transistors ran different dT points"
    }
    set n0t [dict get $trans 0.0]
    set n0m [dict get $mod 0.0]
    set worst 0
    set lines {}
    foreach dt [lsort -real [dict keys $trans]] {
        set dnt [expr {[dict get $trans $dt] - $n0t}]
        set dnm [expr {[dict get $mod $dt] - $n0m}]
        set err [expr {abs($dnm - $dnt)}]
        set worst [expr {max($worst, $err)}]
        lappend lines [format "dT %+g C: N1 - N0 model %d, transistors %d (N model %d, transistors %d)" \
            $dt $dnm $dnt [dict get $mod $dt] [dict get $trans $dt]]
    }
    lappend lines "err_lsb = $worst"
    return [join $lines \n]
}
