#!/usr/bin/env tclsh
# logic: the gated logic's own bench (rows logic_bench and logic_reset), in Icarus.
#
#   tclsh benches/logic.tcl        from the project's root, after make synth
#
# Two tests, each on the RTL (rtl/*.sv) and on the synthesised netlists (build/syn/*.v,
# turned into functional Verilog by Yosys from the kit's typical Liberty; the clock-gate
# cell from tests/lgcp_model.v), with every flop and latch unknown at each wake:
#   benches/logic/logic_bench.sv   the self-checking bench around the sensor model
#                                  (benches/logic/ptd_sensor.sv), SEARCHES random searches
#   benches/logic/logic_reset.sv   the reset test: outputs still unknown after reset
# The lists of registers made unknown are written here, from Yosys' registers of the RTL
# and from the netlists' regs, so none can be left out. Each pass's log goes to
# $SIGNOFF_DIR/logic/PASS/TEST.log (build/logic/ outside sign-off); it prints each pass's
# summary with its failed checks or its scenarios, then
#   failures = F     failed checks of the bench, RTL and gates together
#   x_outputs = X    outputs unknown after reset, RTL and gates together
# and exits non-zero when a pass cannot run: a missing tool or file, netlists older than
# the RTL, a compile error, a simulator error, a log without its summary or with counts
# that disagree (benches/logic_calc.tcl). Failed checks are figures, judged by sign-off.
#
# CPU time: see doc/failures.md ('The logic bench').
set here [file dirname [file normalize [info script]]]
source [file join $here logic_calc.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}
proc slurp {path} {
    if {[catch {open $path} f]} { fail "cannot read $path" }
    set text [read $f]; close $f
    return $text
}
proc spit {path text} {
    set f [open $path w]; puts $f $text; close $f
}

set searches 240
set root [file normalize [file join $here ..]]
cd $root
if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
set work [expr {[info exists env(SIGNOFF_DIR)] ? [file join $env(SIGNOFF_DIR) logic] : [file join $root build logic]}]
file mkdir $work
foreach tool {iverilog vvp yosys} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not installed" }
}

set liberty [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
if {![file readable $liberty]} { fail "cannot read $liberty" }
set wrapper [file join $root rtl ptd_digital.sv]
set rtl [list [file join $root rtl ptd_seq.sv] [file join $root rtl ptd_search.sv]]
set models [list [file join $root benches logic ptd_sensor.sv] [file join $root benches logic ptd_expect.sv]]
set outputs [logic_calc::output_bits [slurp $wrapper]]

# ---------------------------------------------------------------- registers made unknown
# RTL: the registers and latches that Yosys infers (read_slang without SYNTHESIS, so the
# clock gates are the RTL's latches)
set scramble_rtl {}
foreach {top instance} {ptd_seq u_seq ptd_search u_search} {
    set list_file [file join $work $top.registers]
    file delete $list_file
    set script "read_slang --no-synthesis-define [file join $root rtl $top.sv]; hierarchy -top $top;\
        proc; opt_clean; tee -q -o $list_file select -list t:*dff* t:*dlatch* %co w:* %i"
    if {[catch {exec yosys -q -p $script 2>@1} message]} { fail "yosys on the RTL of $top: $message" }
    set listing [slurp $list_file]
    if {[catch {logic_calc::register_names $listing $top} names]} { fail $names }
    foreach name $names { lappend scramble_rtl "    u_dig.$instance.$name = 'x;" }
    puts "$top: [llength $names] registers and latches in the RTL"
}
file mkdir [file join $work rtl]
spit [file join $work rtl scramble.svh] \
    "    // written by benches/logic.tcl from Yosys' registers of the RTL; do not edit\n[join $scramble_rtl \n]"

# gates: every reg of the functional netlists, and the clock gates' latches
set scramble_gates {}
set gate_sources {}
file mkdir [file join $work gates]
foreach {top instance} {ptd_seq u_seq ptd_search u_search} {
    set netlist [file join $root build syn $top.v]
    if {![file readable $netlist]} { fail "$netlist is missing (make synth)" }
    if {[file mtime $netlist] < [file mtime [file join $root rtl $top.sv]]} {
        fail "$netlist is older than rtl/$top.sv (make synth)"
    }
    set functional [file join $work gates $top.gates.v]
    set script "read_liberty -ignore_miss_func $liberty; read_verilog $netlist;\
        hierarchy -top $top; flatten; opt_clean; write_verilog -noattr $functional"
    if {[catch {exec yosys -q -p $script 2>@1} message]} { fail "yosys on $netlist: $message" }
    set regs 0
    foreach line [split [slurp $functional] \n] {
        if {[regexp {^\s*reg\s+(\\\S+|\w+)\s*;} $line -> name]} {
            lappend scramble_gates "    u_dig.$instance.$name = 1'bx;"
            incr regs
        } elseif {[regexp {^\s*reg\s} $line]} {
            fail "cannot read '$line' in $functional"
        } elseif {[regexp {^\s*(sg13g2_\w+)\s+(\S+)\s*\(} $line -> cell name]} {
            if {$cell ne "sg13g2_lgcp_1"} { fail "cell $cell in $functional has no functional model" }
            lappend scramble_gates "    u_dig.$instance.$name.int_gate = 1'bx;"
            incr regs
        }
    }
    if {$regs == 0} { fail "no flop found in $functional" }
    puts "$top: $regs flops and latches in the gate-level netlist"
    lappend gate_sources $functional
}
spit [file join $work gates scramble.svh] \
    "    // written by benches/logic.tcl from the synthesised netlists; do not edit\n[join $scramble_gates \n]"

# ---------------------------------------------------------------- compile and run
set failures 0
set x_outputs 0
foreach pass {rtl gates} {
    set dir [file join $work $pass]
    if {$pass eq "rtl"} {
        set logic [list $wrapper {*}$rtl]
        set defines {}
    } else {
        set logic [list $wrapper {*}$gate_sources [file join $root tests lgcp_model.v]]
        set defines {-DGATES}
    }
    foreach test {logic_bench logic_reset} {
        set image [file join $dir $test.vvp]
        set sources [list {*}$models {*}$logic [file join $root benches logic $test.sv]]
        set params [expr {$test eq "logic_bench" ? [list -P$test.SEARCHES=$searches] : {}}]
        if {[catch {exec iverilog -g2012 -Wall {*}$defines {*}$params -I$dir -I[file join $root benches logic] -s $test -o $image {*}$sources 2>@1} message]} {
            fail "$test on $pass: iverilog: $message"
        }
        if {[string trim $message] ne ""} { puts "iverilog ($test on $pass): $message" }
        # vvp's own exit code says nothing about the checks: the log's summary decides
        if {[catch {exec vvp -n $image 2>@1} log]} { fail "$test on $pass: vvp: $log" }
        set log_file [file join $dir $test.log]
        spit $log_file $log
        # the log's own lines are not echoed whole: only its failures and scenarios, so that
        # no line of it reads as a figure
        if {$test eq "logic_bench"} {
            if {[catch {logic_calc::read_bench $log $searches} result]} { fail "$test on $pass: $result ($log_file)" }
            puts "$test on $pass: [dict get $result passed] passed, [dict get $result failed] failed ($log_file)"
            foreach line [regexp -all -line -inline {^FAIL .*$} $log] { puts "  $line" }
            incr failures [dict get $result failed]
        } else {
            if {[catch {logic_calc::read_reset $log $outputs} result]} { fail "$test on $pass: $result ($log_file)" }
            puts "$test on $pass: [dict get $result x_outputs] outputs unknown after reset in\
                [dict get $result scenarios] scenarios ($log_file)"
            foreach line [regexp -all -line -inline {^scenario .*$} $log] { puts "  $line" }
            incr x_outputs [dict get $result x_outputs]
        }
    }
}
puts "failures = $failures"
puts "x_outputs = $x_outputs"
