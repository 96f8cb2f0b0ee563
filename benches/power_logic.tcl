#!/usr/bin/env tclsh
# power_logic: the power bench's second run, the logic's own supply current.
#
# ptd_seq and ptd_search as the synthesised sg13g2 cells (build/syn/*.spice) alone on vddsw,
# an ideal 1.2 V source that stands for ptd_lgate's output: the header's drop (20 mV at most,
# header_drop row) is ignored, which overstates the logic's charge by under 2%. The deck runs
# the wake (the rail's ramp, the clocks in reset, por_n's release, BUSY and SEL taken, V0
# cleared and read back, the search started) and a few counting clocks of the search, then
# stops the clock. The charge of one whole SEL = 0 search is scaled from the clocks that an
# Icarus run of the RTL counts in each phase (benches/power_logic_count.sv, scaling in
# benches/power_logic_calc.tcl), and the average over EN's rise to BUSY's fall is printed as
# ilogic_ua. The figure is scaled, not simulated over the whole search: `make power-logic-full`
# runs the whole search on the cells and bounds the scaling.
#
#   tclsh benches/power_logic.tcl          from the project's root, as a command bench:
#       SIGNOFF_HEADER (the corner's models), SIGNOFF_DIR (decks go in $SIGNOFF_DIR/logic)
#   tclsh benches/power_logic.tcl full     the whole search on the cells (about 95 CPU-minutes, estimated)
#
# Exits non-zero on any ngspice error, a CPU time-out, a missing measurement, an unparsed line,
# or a deck whose wake does not follow the RTL's clock by clock.
set here [file dirname [file normalize [info script]]]
source [file join $here power_logic_calc.tcl]

proc fail {message} {
    puts stderr "power_logic: $message"
    exit 1
}

set mode [expr {[llength $argv] ? [lindex $argv 0] : "short"}]
if {$mode ni {short full}} { fail "usage: tclsh benches/power_logic.tcl ?short|full?" }
foreach name {SIGNOFF_HEADER SIGNOFF_DIR PDK_ROOT} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set root [pwd]
# the logic's supply at this corner, from the header's parameters
set f [open $env(SIGNOFF_HEADER)]; set header_text [read $f]; close $f
if {![regexp -line {^\.param\s+vddd\s*=\s*([0-9.]+)\s*$} $header_text -> vddd]} {
    fail "no '.param vddd = ...' in $env(SIGNOFF_HEADER)"
}
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "tt"}]
set work [file join $env(SIGNOFF_DIR) logic]
file mkdir $work
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set kit_spice [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set liberty [file join $kit libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
foreach path [list $kit_spice $liberty [file join $root build syn ptd_seq.spice] [file join $root build syn ptd_search.spice]] {
    if {![file readable $path]} { fail "cannot read $path (make synth)" }
}

# ---------------------------------------------------------------- the bench's settings
# Timing is shared by the RTL count and the deck: CLK rises at whole microseconds, EN 250 ns
# after CLK's first rising edge, por_n 2 us after EN (the logic bench draws 0.5 to 8 us after
# the rail is up). Period k runs from t_en + (k-1) us to t_en + k us.
set period_ns 1000
set en_period 1
set por_delay_ns 2000
set read_delay_ns 150
set t_en_ns [expr {$en_period * $period_ns + $period_ns / 4}]
# the analog side, the same in both: Mhot 3 C above Mref, S 0.29 V/C, 85 mV a code, d 70 mV
set sensor {VREF 1.65 GAIN 0.29 STEP 0.085 HALF_WINDOW 0.07 DT 3.0 N0_OLD 10}
# counting clocks simulated after the wake, of which the first two are left out (at tt the first
# drew 10% more than the ten after it), then the clock stopped for the leakage
set count_sim 12
set count_skip 2
set stop_periods 2
# simulator settings of these decks only (doc/failures.md, 'Cells-only run of the logic')
set settings [dict create \
    ramp_options "reltol=3e-4 trtol=1 method=gear" ramp_tmax 100n \
    options "reltol=3e-4 trtol=7 method=gear" tmax 100n tstep 1n edge 1n]
# CPU seconds allowed to ngspice: 15 minutes for the short run, 12 hours for the full one
set cpu_limit [expr {$mode eq "short" ? 900 : 43200}]

# ---------------------------------------------------------------- 1. the RTL's count
set defines {}
foreach {name value} [list PERIOD $period_ns EN_PERIOD $en_period POR_DELAY $por_delay_ns READ_DELAY $read_delay_ns {*}$sensor] {
    lappend defines -Ppower_logic_count.$name=$value
}
set image [file join $work count.vvp]
if {[catch {exec iverilog -g2012 -Wall -s power_logic_count -I[file join $root benches logic] {*}$defines -o $image \
        [file join $root rtl ptd_digital.sv] [file join $root rtl ptd_seq.sv] [file join $root rtl ptd_search.sv] \
        [file join $root benches power_logic_count.sv] 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $image} count_text]} { fail "vvp: $count_text" }
set f [open [file join $work count.log] w]; puts $f $count_text; close $f
if {[catch {power_logic::read_counts $count_text} counts]} { fail $counts }
if {[dict get $counts code.v0] != 1} { fail "the RTL's search gave no valid N0" }
set n_wake [dict get $counts count.wake]
if {$count_sim > [dict get $counts count.settle]} { fail "the deck's counting clocks run past the settle" }

# ---------------------------------------------------------------- 2. the deck
# kit cell pins (SPICE order) and outputs (Liberty), for the wire loads
proc slurp {path} {
    set f [open $path]; set text [read $f]; close $f
    return $text
}
set cell_pins [dict create]
foreach line [split [slurp $kit_spice] \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        dict set cell_pins $cell [regexp -all -inline {\S+} $pins]
    }
}
set cell_outputs [dict create]
set current_cell ""
set current_pin ""
foreach line [split [slurp $liberty] \n] {
    if {[regexp {^\s*cell\s*\(\s*"?([^")]+)"?\s*\)} $line -> name]} {
        set current_cell $name
        set current_pin ""
    } elseif {[regexp {^\s*pin\s*\(\s*"?([^")]+)"?\s*\)} $line -> name]} {
        set current_pin $name
    } elseif {[regexp {^\s*direction\s*:\s*"?(\w+)"?} $line -> direction] && $direction eq "output"} {
        dict lappend cell_outputs $current_cell $current_pin
    }
}

# The synthesised subcircuits with an estimated wire load on each net: the kit Liberty's
# wire-load model for the logic's area (ptd_seq 1,410 and ptd_search 3,491 um2 of cells: "1k",
# 0.2 fF per unit of length, length 9.93, 59.59 and 215.6 at fanouts 1, 5 and 20, 10.9 a fanout
# beyond), as the kit's wire load (cparasitic). A port net counts one fanout more for its load
# outside the block.
proc wire_cap_ff {fanout} {
    set points {1 9.93 5 59.59 20 215.6}
    if {$fanout <= 1} {
        set length 9.93
    } elseif {$fanout <= 5} {
        set length [expr {9.93 + ($fanout - 1) * (59.59 - 9.93) / 4.0}]
    } elseif {$fanout <= 20} {
        set length [expr {59.59 + ($fanout - 5) * (215.6 - 59.59) / 15.0}]
    } else {
        set length [expr {215.6 + ($fanout - 20) * 10.9}]
    }
    return [expr {$length * 0.2}]
}
proc with_wire_loads {text} {
    global cell_pins cell_outputs
    set out {}
    set ports {}
    set fanout [dict create]
    set total 0.0
    set nets 0
    foreach line [split [string map [list "\n+" ""] $text] \n] {
        if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> plist]} {
            set ports [regexp -all -inline {\S+} $plist]
            set fanout [dict create]
        } elseif {[regexp {^X\S+\s+(.*)\s+(sg13g2_\w+)$} $line -> nodes cell]} {
            set nodes [regexp -all -inline {\S+} $nodes]
            if {![dict exists $cell_pins $cell]} { fail "cell $cell is not in the kit" }
            set pins [dict get $cell_pins $cell]
            if {[llength $pins] != [llength $nodes]} { fail "'$line' does not match $cell's pins" }
            set outputs [expr {[dict exists $cell_outputs $cell] ? [dict get $cell_outputs $cell] : {}}]
            foreach pin $pins node $nodes {
                if {$pin in {VDD VSS} || $pin in $outputs} continue
                dict incr fanout $node
            }
        } elseif {[regexp -nocase {^\.ends} $line]} {
            dict for {node n} $fanout {
                if {$node in {VDD VSS}} continue
                if {$node in $ports} { incr n }
                set c [wire_cap_ff $n]
                lappend out "XCw$nets $node VSS cparasitic C=[format %.3f $c]f"
                set total [expr {$total + $c}]
                incr nets
            }
            lappend out "* wire loads: $nets nets, [format %.0f $total] fF in all"
        }
        lappend out $line
    }
    if {$nets == 0} { fail "no net found for the wire loads" }
    return [join $out \n]
}
set cells_file [file join $work logic_cells.spice]
set f [open $cells_file w]
puts $f "* ptd_seq and ptd_search with estimated wire loads, written by benches/power_logic.tcl from build/syn"
puts $f [with_wire_loads [slurp [file join $root build syn ptd_seq.spice]]]
puts $f [with_wire_loads [slurp [file join $root build syn ptd_search.spice]]]
close $f

proc ns {t} { return [format %.10gn $t] }

# CLK: a PWL of 'cycles' pulses rising at whole microseconds, into a kit buffer
proc clock_pwl {cycles edge_ns} {
    global period_ns
    set points "0 0"
    for {set k 1} {$k <= $cycles} {incr k} {
        set r [expr {$k * $period_ns}]
        set f [expr {$r + $period_ns / 2}]
        append points " [ns [expr {$r - $edge_ns / 2.0}]] 0 [ns [expr {$r + $edge_ns / 2.0}]] {vddd}"
        append points " [ns [expr {$f - $edge_ns / 2.0}]] {vddd} [ns [expr {$f + $edge_ns / 2.0}]] 0"
    }
    return "pwl($points)"
}

set t_por_ns [expr {$t_en_ns + $por_delay_ns}]
set t_en [expr {$t_en_ns * 1e-9}]
set period [expr {$period_ns * 1e-9}]
set edge [string trimright [dict get $settings edge] n]

set n0_old [dict get $sensor N0_OLD]
set ret {}
set ics {}
for {set k 7} {$k >= 0} {incr k -1} {
    append ret "xrn$k rq$k d_$k gn vtb 0 sg13g2_dlhq_1\nxbq$k q_$k rq$k vcopy 0 sg13g2_buf_1\n"
    set bit [expr {($n0_old >> $k) & 1}]
    lappend ics "v(xrn$k.qint)=[expr {$bit * $vddd}]" "v(xrn$k.qint_b)=[expr {(1 - $bit) * $vddd}]"
}
set code_expr {}
for {set k 6} {$k >= 0} {incr k -1} {
    lappend code_expr "[expr {1 << $k}]*(v(pos_$k)-v(neg_$k))"
}
set loads {}
foreach net [concat aon we v0d v0we [lmap k {6 5 4 3 2 1 0} {string cat pos_ $k}] \
        [lmap k {6 5 4 3 2 1 0} {string cat neg_ $k}] [lmap k {7 6 5 4 3 2 1 0} {string cat d_ $k}]] {
    append loads "cl_$net $net 0 10f\n"
}
foreach net [concat busy v0 v1 [lmap k {7 6 5 4 3 2 1 0} {string cat n0_ $k}] [lmap k {7 6 5 4 3 2 1 0} {string cat n1_ $k}]] {
    append loads "cp_$net $net 0 20f\n"
}
set seq_ports "clk rst_n por_n sel q_7 q_6 q_5 q_4 q_3 q_2 q_1 q_0 v0q aon done valid\n+ code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 srst_n start d_7 d_6 d_5 d_4 d_3 d_2 d_1 d_0\n+ we v0d v0we busy n0_7 n0_6 n0_5 n0_4 n0_3 n0_2 n0_1 n0_0 v0 n1_7 n1_6 n1_5 n1_4 n1_3 n1_2 n1_1 n1_0 v1"
set search_ports "clk srst_n start hi_n lo_n pos_6 pos_5 pos_4 pos_3 pos_2 pos_1 pos_0\n+ neg_6 neg_5 neg_4 neg_3 neg_2 neg_1 neg_0 aon done valid code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0"

# One deck of three kinds.
#   ramp   vddsw ramps from zero at EN's rise (every node starts at zero, as the clamped rail
#          leaves them), to the end of the first period: the rail's charge-up and a clock in reset
#   count  vddsw up from the start, the operating point taken with por_n low (every flip-flop
#          held in reset, the clock gates' latches open with CLK low), the wake and count_sim
#          counting clocks, then CLK stopped for the leakage
#   full   the same start, the whole search to BUSY's fall and the pins read after it
# The first period's charge of a count or full deck is replaced by the ramp deck's.
proc make_deck {kind options tmax} {
    global n_wake count_sim stop_periods en_period period_ns t_en_ns t_por_ns edge vddd counts
    global env kit_spice cells_file settings ret ics code_expr loads seq_ports search_ports sensor
    switch $kind {
        ramp {
            set n_periods 1
            set cycles [expr {$en_period + 1}]
            set t_stop_ns [expr {$t_en_ns + $period_ns + 10}]
            set rail "pwl(0 0 [ns $t_en_ns] 0 [ns [expr {$t_en_ns + 100}]] $vddd)"
            set start uic
        }
        count {
            set n_periods [expr {$n_wake + $count_sim}]
            set cycles [expr {$en_period + $n_periods}]
            set t_stop_ns [expr {$t_en_ns + ($n_periods + $stop_periods) * $period_ns}]
            set rail $vddd
            set start ""
        }
        full {
            set n_periods [dict get $counts count.total]
            set cycles [expr {$en_period + $n_periods + 1}]
            set t_stop_ns [expr {$t_en_ns + ($n_periods + 1) * $period_ns}]
            set rail $vddd
            set start ""
        }
    }
    set measures {}
    for {set k 1} {$k <= $n_periods} {incr k} {
        set from [ns [expr {$t_en_ns + ($k - 1) * $period_ns}]]
        set to [ns [expr {$t_en_ns + $k * $period_ns}]]
        append measures "meas tran qp$k integ isw from=$from to=$to\necho \"q_period $k = \$&qp$k\"\n"
    }
    if {$kind ne "ramp"} {
        append measures "meas tran ta when v(aon)=\$&half rise=1\necho \"t_aon = \$&ta\"\n"
        append measures "meas tran tbr when v(busy)=\$&half rise=1\necho \"t_busy_rise = \$&tbr\"\n"
    }
    if {$kind eq "count"} {
        set from [ns [expr {$t_en_ns + ($n_periods + $stop_periods - 1) * $period_ns}]]
        set to [ns [expr {$t_en_ns + ($n_periods + $stop_periods) * $period_ns - 10}]]
        append measures "meas tran il avg isw from=$from to=$to\necho \"ileak = \$&il\"\n"
    }
    if {$kind eq "full"} {
        append measures "meas tran tbf when v(busy)=\$&half fall=1\necho \"t_busy_fall = \$&tbf\"\n"
        set to [ns [expr {$t_stop_ns - 10}]]
        set bits {}
        for {set k 7} {$k >= 0} {incr k -1} {
            append measures "meas tran b$k find v(n0_$k) at=$to\n"
            lappend bits "(b$k gt half)*[expr {1 << $k}]"
        }
        append measures "let n0c = [join $bits { + }]\nif n0c gt 127\n  let n0c = n0c - 256\nend\necho \"n0_code = \$&n0c\"\n"
        append measures "meas tran v0p find v(v0) at=$to\nlet v0b = v0p gt half\necho \"v0_pin = \$&v0b\"\n"
    }
    set vmap [list @KIND@ $kind @VDDD@ $vddd @HEADER@ $env(SIGNOFF_HEADER) @KIT@ $kit_spice @CELLS@ $cells_file \
        @OPTIONS@ $options @TSTEP@ [dict get $settings tstep] @TMAX@ $tmax @START@ $start @RAIL@ $rail \
        @TSTOP@ [ns $t_stop_ns] @TALIVE@ [ns [expr {$t_en_ns + 150}]] @TALIVE1@ [ns [expr {$t_en_ns + 151}]] \
        @TPOR@ [ns $t_por_ns] @TPOR1@ [ns [expr {$t_por_ns + $edge}]] @CLK@ [clock_pwl $cycles $edge] \
        @RET@ $ret @ICS@ [join $ics " "] @CODE@ [join $code_expr " + "] @LOADS@ $loads \
        @SEQPORTS@ $seq_ports @SEARCHPORTS@ $search_ports @MEASURES@ $measures]
    foreach {name value} $sensor { lappend vmap @$name@ $value }
    return [string map $vmap {* power_logic (@KIND@): ptd_seq and ptd_search as sg13g2 cells alone on vddsw, written by benches/power_logic.tcl
.include @HEADER@
.include @KIT@
.include @CELLS@
* simulator settings of this deck only
.option @OPTIONS@

* vddsw: the header's output, an ideal source (its drop ignored) and the only source measured.
* vcopy: the same rail for the cells that stand for other blocks' output stages on vddsw
* (ptd_lgate's por_n, ptd_lsdn); vtb: the tester's rail and ptd_ret's
vsw vddsw 0 @RAIL@
vcopy vcopy 0 @RAIL@
vtb vtb 0 {vddd}

xseq vddsw 0 @SEQPORTS@ ptd_seq
xsearch vddsw 0 @SEARCHPORTS@ ptd_search

* CLK from the tester through a kit buffer; RST_N high, SEL low through kit buffers
vclk clks 0 @CLK@
xbclk clk clks vtb 0 sg13g2_buf_1
xbrst rst_n vtb vtb 0 sg13g2_buf_1
xbsel sel 0 vtb 0 sg13g2_buf_1
* por_n as ptd_lgate gives it: low while the rail comes up, a kit buffer's edge at its release
vpor pors 0 pwl(0 0 @TPOR@ 0 @TPOR1@ {vddd})
xbpor por_n pors vcopy 0 sg13g2_buf_1

* ptd_ret: N0 and V0 kept in latches (N0 = @N0_OLD@ and V0 = 1 from an earlier calibration), written
* while the logic's strobe and alive_h are high, read back through buffers on the rail copy
valive alives 0 pwl(0 0 @TALIVE@ 0 @TALIVE1@ {vddd})
xbalive alive alives vtb 0 sg13g2_buf_1
xgn gn we alive vtb 0 sg13g2_and2_1
xgv gv v0we alive vtb 0 sg13g2_and2_1
@RET@xrv rv0 v0d gv vtb 0 sg13g2_dlhq_1
xbv v0q rv0 vcopy 0 sg13g2_buf_1
.ic @ICS@ v(xrv.qint)=@VDDD@ v(xrv.qint_b)=0

* the analog side as the comparators see it: out = VREF + S*dT - step*N with the DACs' bits,
* a comparator pair at VREF +- d held low while aon is low, 100 ns of response, and
* ptd_lsdn's output stage as a kit buffer on the rail copy
bout aout 0 v = @VREF@ + @GAIN@*@DT@ - @STEP@*(@CODE@)/{vddd}
bhi hia 0 v = max(min(v(aon)/{vddd}, 1), 0)*{vddd}*0.5*(1 + tanh((@VREF@ + @HALF_WINDOW@ - v(aout))/5m))
blo loa 0 v = max(min(v(aon)/{vddd}, 1), 0)*{vddd}*0.5*(1 + tanh((v(aout) - @VREF@ + @HALF_WINDOW@)/5m))
rhi hia hif 100k
chi hif 0 1p
rlo loa lof 100k
clo lof 0 1p
xbhi hi_n hif vcopy 0 sg13g2_buf_1
xblo lo_n lof vcopy 0 sg13g2_buf_1

* loads: each output into ptd_lsup's input (a 0.6u/0.3u lv inverter and a 6u/0.45u hv gate,
* about 9 fF) 10 fF; each pin (its hv clamp's drain, the next block's input and the route) 20 fF
@LOADS@
.control
set num_threads=1
save i(vsw) v(aon) v(busy) v(v0) v(n0_7) v(n0_6) v(n0_5) v(n0_4) v(n0_3) v(n0_2) v(n0_1) v(n0_0)
tran @TSTEP@ @TSTOP@ 0 @TMAX@ @START@
let isw = -i(vsw)
let half = @VDDD@/2
@MEASURES@rusage all
.endc
.end
}]
}

set spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
foreach lib {psp103 psp103_nqs r3_cmc mosvar} {
    append spiceinit "osdi [file join $kit libs.tech ngspice osdi $lib.osdi]\n"
}
set f [open [file join $work .spiceinit] w]; puts -nonewline $f $spiceinit; close $f

# ---------------------------------------------------------------- 3. the runs, one after the other
# runs a deck; returns {charges values}, or stops the bench
proc run_deck {kind options tmax} {
    global work cpu_limit t_en period
    set deck_file [file join $work power_logic_$kind.sp]
    set log_file [file join $work power_logic_$kind.log]
    set f [open $deck_file w]; puts -nonewline $f [make_deck $kind $options $tmax]; close $f
    set status [catch {exec sh -c "cd '$work' && ulimit -t $cpu_limit && exec ngspice -b [file tail $deck_file] > [file tail $log_file] 2>&1"} message]
    set log [slurp $log_file]
    if {$status} { fail "ngspice failed or passed its $cpu_limit s of CPU on the $kind deck ($message); see $log_file" }
    if {[catch {power_logic::read_log $log} parsed]} { fail "$parsed; see $log_file" }
    lassign $parsed charges values windows
    if {[catch {power_logic::check_windows $windows $t_en $period} message]} { fail "$message; see $log_file" }
    if {[regexp {Total analysis time \(seconds\) = ([0-9.]+)} $log -> cpu]} {
        puts "cpu_${kind}_s = $cpu"
    } else {
        fail "no analysis time in $log_file"
    }
    return [list $charges $values]
}

lassign [run_deck ramp [dict get $settings ramp_options] [dict get $settings ramp_tmax]] ramp_charges ramp_values
if {![dict exists $ramp_charges 1]} { fail "the ramp deck gave no charge for the first period" }
lassign [run_deck [expr {$mode eq "short" ? "count" : "full"}] [dict get $settings options] [dict get $settings tmax]] charges values
dict set charges 1 [dict get $ramp_charges 1]

# the cells must follow the RTL: aon and BUSY rise on the same clock edge as in Icarus
foreach {name event} {t_aon aon t_busy_rise busy_rise} {
    if {![dict exists $values $name]} { fail "no $name in the $mode run's log" }
    set spice_ns [expr {[dict get $values $name] * 1e9}]
    set rtl_ns [dict get $counts time.$event]
    if {abs($spice_ns - $rtl_ns) > 20} {
        fail "$event at [format %.1f $spice_ns] ns on the cells, at $rtl_ns ns in the RTL"
    }
}

if {$mode eq "short"} {
    if {![dict exists $values ileak]} { fail "no ileak in the count deck's log" }
    set kept {}
    for {set k [expr {$n_wake + $count_skip + 1}]} {$k <= $n_wake + $count_sim} {incr k} { lappend kept $k }
    if {[catch {power_logic::scale $counts $charges $kept [dict get $values ileak] $period} figures]} { fail $figures }
    puts "power_logic: scaled from the wake and [llength $kept] counting clocks on the cells by the RTL's clock count (corner $corner)"
    puts [power_logic::report $figures]
} else {
    foreach name {t_busy_fall n0_code v0_pin} {
        if {![dict exists $values $name]} { fail "no $name in the full run's log" }
    }
    if {[dict get $values v0_pin] != 1 || [dict get $values n0_code] != [dict get $counts code.n0]} {
        fail "the cells stored N0 = [dict get $values n0_code], V0 = [dict get $values v0_pin]; the RTL [dict get $counts code.n0], 1"
    }
    set t_search [expr {[dict get $values t_busy_fall] - $t_en}]
    set rtl_search [expr {([dict get $counts time.busy_fall] - [dict get $counts time.en]) * 1e-9}]
    if {abs($t_search - $rtl_search) > 20e-9} {
        fail "BUSY fell [expr {$t_search * 1e6}] us after EN on the cells, [expr {$rtl_search * 1e6}] us in the RTL"
    }
    if {[catch {power_logic::whole $counts $charges $t_search} figures]} { fail $figures }
    puts "power_logic: the whole search simulated on the cells (corner $corner)"
    puts [power_logic::report_whole $figures]
}
