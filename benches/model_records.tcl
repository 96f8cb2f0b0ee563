#!/usr/bin/env tclsh
# The model's long records, outside CI: full linearity (N1 - N0 against dT over +-15 C in 0.1 C
# steps) and a calibration over mismatch draws, each at the corners given, with the model's
# parameters from the block simulation at that corner.
#   tclsh benches/model_records.tcl linearity|calib FOLDER CORNER...
# Linearity also writes FOLDER/CORNER/linearity.csv (corner,dT,N1 - N0 lines, no header).
# Each corner's header is written here as signoff writes it, and the cells' netlist is the
# extracted core with the schematics of ptd_bias, ptd_window and ptd_comp.
source [file join [file dirname [info script]] model_decks.tcl]

lassign $argv mode out
set corners [lrange $argv 2 end]
if {$mode ni {linearity calib} || $out eq "" || [llength $corners] == 0} {
    puts stderr "usage: model_records.tcl linearity|calib FOLDER CORNER..."
    exit 1
}
if {![info exists env(PDK_ROOT)]} { puts stderr "model_records: PDK_ROOT is not set"; exit 1 }

# the specification's corners: MOS and diode, passives, temperature, VDDA, VDDD
set table {
    tt      {tt typ 27 3.3 1.2}
    ss_cold {ss wcs -40 3.0 1.08}
    ff_hot  {ff bcs 125 3.6 1.32}
}

# the mismatch spread of the calibration's draws, from the transistor benches' 20-sample runs
# of the CI run on commit d3ba954 (README): the untrimmed input offset (trim.ito_c, mean +- 3
# sigma) at each corner, the DACs' worst DNL (dac_dnl, 3 sigma 0.28 LSB) and the comparators'
# offset (comp_offset, -9.5 to 8.4 mV) at tt, which serve at every corner
set spread {
    tt      {-3.10 2.49}
    ss_cold {-3.61 3.06}
    ff_hot  {-2.56 1.91}
}
set dnl_3sigma 0.28
set comp_sigma [expr {(8.4 + 9.5) / 6.0 * 1e-3}]
set draws 200

proc header {corner} {
    global table env
    lassign [dict get $table $corner] mos res temp vdd vddd
    set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set text "* $corner\n"
    foreach {lib section} [list cornerMOSlv.lib mos_$mos cornerMOShv.lib mos_$mos cornerRES.lib res_$res \
                               cornerCAP.lib cap_$res cornerHBT.lib hbt_$res cornerDIO.lib dio_$mos] {
        append text ".lib $models/$lib $section\n"
    }
    append text ".include $models/sg13g2_bondpad.lib\n.option seed=1 reltol=1e-4 method=gear\n"
    append text ".temp $temp\n.param vdd=$vdd\n.param vddd=$vddd\n"
    return $text
}

# one search of the model; N from its code output
proc search {folder name dt card offset} {
    set line [model_point $folder $name $dt $card $offset]
    lassign [regexp -all -inline {\S+} $line] key d code valid done
    if {$done != 1} { error "$name: the search did not end" }
    return [list [model::signed [expr {int($code)}]] [expr {int($valid)}]]
}

# a Gaussian draw (Box-Muller), from Tcl's seeded generator
proc gauss {} {
    set u [expr {max(rand(), 1e-12)}]
    expr {sqrt(-2.0 * log($u)) * cos(2 * acos(-1) * rand())}
}

set netlist ""
foreach file {build/extracted/ptd_core_temps.spice build/xschem/ptd_bias.spice build/xschem/ptd_window.spice
              build/xschem/ptd_comp.spice build/model/ptd_core.osdi build/model/ptd_search_cosim} {
    if {![file exists $file]} { puts stderr "model_records: $file is missing (make all)"; exit 1 }
    if {[string match *.spice $file]} { append netlist [slurp $file] \n }
}

set failed 0
foreach corner $corners {
    if {![dict exists $table $corner]} { puts stderr "model_records: no corner $corner"; exit 1 }
    lassign [dict get $table $corner] mos res temp vdd vddd
    set dir [file join $out $corner]
    file mkdir $dir
    write [file join $dir header.spice] [header $corner]
    write [file join $dir cells.spice] $netlist
    array set env [list SIGNOFF_HEADER [file normalize [file join $dir header.spice]] \
        SIGNOFF_NETLIST [file normalize [file join $dir cells.spice]] SIGNOFF_TEMP $temp \
        SIGNOFF_VDD $vdd SIGNOFF_VDDD $vddd SIGNOFF_CORNER $corner]
    set start [clock seconds]
    if {[catch {
        set p [block_params [file join $dir blocks]]
        puts [format "%s: model parameters from the block simulation: S %.4g V/C, tw %.4g K, toff %.4g K, I_LSB %.4g/%.4g nA, rout %.4g MOhm, tau %.4g us, d %.4g/%.4g mV" \
            $corner [expr {[dict get $p km] * [dict get $p itail] / [dict get $p tw] * [dict get $p rout]}] \
            [dict get $p tw] [dict get $p toff] [expr {[dict get $p wp0] * 1e9}] [expr {[dict get $p wn0] * 1e9}] \
            [expr {[dict get $p rout] / 1e6}] [expr {[dict get $p tau] * 1e6}] \
            [expr {[dict get $p d_hi] * 1e3}] [expr {[dict get $p d_lo] * 1e3}]]
        set points [file join $dir points]
        points_folder $points
        if {$mode eq "linearity"} {
            set card [model::card ptd_core_card $p $vddd]
            set dts {}
            for {set i -150} {$i <= 150} {incr i} { lappend dts [expr {$i / 10.0}] }
            set ns [dict create]
            foreach dt $dts {
                dict set ns $dt [lindex [search $points p $dt $card 3] 0]
            }
            set n0 [dict get $ns 0.0]
            # the record as corner, dT, N1 - N0 (end codes included), for doc/datasheet.py
            set rows {}
            foreach dt $dts { lappend rows "$corner,$dt,[expr {[dict get $ns $dt] - $n0}]" }
            write [file join $dir linearity.csv] "[join $rows \n]\n"
            set xs {}; set ys {}; set falls 0; set last ""; set ends 0; set shown ""; set steps {}
            foreach dt $dts {
                set dn [expr {[dict get $ns $dt] - $n0}]
                if {$dn ne $shown} {
                    lappend steps [format "%+.1f:%d" $dt $dn]
                    set shown $dn
                }
                if {abs([dict get $ns $dt]) >= 127} { incr ends; continue }
                if {$last ne "" && $dn < $last} { incr falls }
                set last $dn
                lappend xs $dt; lappend ys $dn
            }
            puts "$corner: N1 - N0 from the dT (C) where it takes each value, as dT:N1-N0"
            for {set i 0} {$i < [llength $steps]} {incr i 12} {
                puts "$corner:   [lrange $steps $i [expr {$i + 11}]]"
            }
            lassign [model::line $xs $ys] slope icept worst
            puts [format "%s: best-fit slope %.4f LSB/C (%.4f C/LSB), largest deviation %.2f LSB, %d falling steps, %d points at an end code" \
                $corner $slope [expr {1.0 / $slope}] $worst $falls $ends]
        } else {
            lassign [dict get $spread $corner] lo hi
            set mean [expr {($lo + $hi) / 2.0}]
            set sigma [expr {($hi - $lo) / 6.0}]
            # a unit's spread that gives the MSB step's DNL its 3 sigma (127 units each side of it)
            set unit [expr {$dnl_3sigma / 3.0 / sqrt(127.0)}]
            expr {srand(1)}
            set results {}
            for {set k 0} {$k < $draws} {incr k} {
                set q $p
                dict set q toff [expr {[dict get $p toff] + $mean + $sigma * [gauss]}]
                foreach side {p n} {
                    for {set b 0} {$b < 7} {incr b} {
                        set w [dict get $p w$side$b]
                        dict set q w$side$b [expr {$w * (1.0 + $unit / sqrt(1 << $b) * [gauss])}]
                    }
                }
                dict set q vos_hi [expr {[dict get $p vos_hi] + $comp_sigma * [gauss]}]
                dict set q vos_lo [expr {[dict get $p vos_lo] + $comp_sigma * [gauss]}]
                set card [model::card ptd_core_card $q $vddd]
                lassign [search $points c 0 $card 3] n0 v0
                lassign [search $points c 5 $card 3] n1 v1
                lappend results [list [expr {$n1 - $n0}] $n0 $n1 $v0 $v1]
            }
            set dns [lsort -integer [lmap r $results {lindex $r 0}]]
            set sum 0; set sq 0; set inside 0; set invalid 0
            foreach r $results {
                lassign $r dn n0 n1 v0 v1
                incr sum $dn; incr sq [expr {$dn * $dn}]
                if {$dn >= 10 && $dn <= 25} { incr inside }
                if {!$v0 || !$v1} { incr invalid }
            }
            set n [llength $results]
            set avg [expr {double($sum) / $n}]
            set sd [expr {sqrt(max(0.0, double($sq) / $n - $avg * $avg))}]
            set hist [dict create]
            foreach dn $dns { dict incr hist $dn }
            puts [format "%s: %d draws, +5 C on Mhot after N0 at +3 C: N1 - N0 from %d to %d, mean %.2f, sigma %.2f; %d of %d within 10 to 25 LSB; %d with a code not valid" \
                $corner $n [lindex $dns 0] [lindex $dns end] $avg $sd $inside $n $invalid]
            puts "$corner: N1 - N0 and its count: [dict get $hist]"
        }
    } message]} {
        puts "$corner: FAILED: $message"
        set failed 1
    }
    puts [format "%s: %d s" $corner [expr {[clock seconds] - $start}]]
}
exit $failed
