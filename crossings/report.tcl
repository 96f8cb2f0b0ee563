#!/usr/bin/env tclsh
# doc/crossings.md from the output of crossings/run.sh: signoff's own verdicts and printed figures
# usage: tclsh crossings/report.tcl OUT_DIR CONFIG DOC
if {$argc != 3} { puts stderr "usage: report.tcl OUT_DIR CONFIG DOC"; exit 2 }
lassign $argv out config doc

proc fail {message} { puts stderr "crossings report: $message"; exit 1 }
proc slurp {path} {
    if {![file exists $path]} { fail "missing $path" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# corners and rows of the configuration (flat keys only: strings, numbers, booleans)
proc read_config {path} {
    set corners {}
    set rows {}
    set block ""
    set item {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[regexp {^\[\[?([a-z_.]+)\]\]?$} $line -> name]} {
            if {$block eq "corner"} { lappend corners $item }
            if {$block eq "spec"} { lappend rows $item }
            set block $name
            set item {}
            continue
        }
        if {$block ni {corner spec}} { continue }
        if {![regexp {^([a-z_]+) = (.*)$} $line -> key value]} { fail "unread line in $path: $line" }
        if {[regexp {^"(.*)"$} $value -> text]} { set value $text }
        dict set item $key $value
    }
    if {$block eq "corner"} { lappend corners $item }
    if {$block eq "spec"} { lappend rows $item }
    if {![llength $corners] || ![llength $rows]} { fail "no corners or rows in $path" }
    return [list $corners $rows]
}

proc limit_text {row} {
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    set has_min [dict exists $row min]
    set has_max [dict exists $row max]
    if {$has_min && $has_max} { return "[dict get $row min] to [dict get $row max]$unit" }
    if {$has_min} { return "≥ [dict get $row min]$unit" }
    if {$has_max} { return "≤ [dict get $row max]$unit" }
    return "reported"
}

# the value that BENCH printed for FIGURE at a crossing, or "no figure"
proc printed {bench where figure} {
    global figures
    set value "no figure"
    if {[dict exists $figures "$bench|$where"]} {
        foreach pair [dict get $figures "$bench|$where"] {
            if {[lindex $pair 0] eq $figure} { set value [lindex $pair 1] }
        }
    }
    return $value
}

lassign [read_config $config] corners rows
set corner_names {}
foreach corner $corners { lappend corner_names [dict get $corner name] }

# every run of run.sh: NAME.cmd, NAME.log, NAME.rc, NAME.time
set runs {}
# in the order they ran
foreach cmd [glob -nocomplain -directory $out *.cmd] {
    lappend runs [list [file mtime $cmd] [file rootname [file tail $cmd]]]
}
set runs [lmap pair [lsort -integer -index 0 $runs] {lindex $pair 1}]
if {![llength $runs]} { fail "no runs in $out" }

set cpu 0.0
set wall 0.0
set commands {}
set errors {}
set notes {}
# figures: "bench|corner" -> list of {name value}; verdicts: row -> corner -> {status text}
set figures [dict create]
set verdicts [dict create]
# row -> {status crossing-named crossings-of-the-run}, for runs over several crossings
set shared [dict create]
set bench_order {}
foreach run $runs {
    set command [string trim [slurp $out/$run.cmd]]
    set rc [string trim [slurp $out/$run.rc]]
    set times [string trim [slurp $out/$run.time]]
    if {![regexp {^([0-9.]+) ([0-9.]+) ([0-9.]+)$} $times -> user system real]} {
        fail "unread CPU time of $run: $times"
    }
    set cpu [expr {$cpu + $user + $system}]
    set wall [expr {$wall + $real}]
    lappend commands [list $command $rc [expr {($user + $system)/60.0}] [expr {$real/60.0}]]
    set run_misses 0
    set run_corner ""
    set run_corners {}
    if {[regexp {\-\-corner (\S+)} $command -> named]} {
        if {$named in $corner_names} { set run_corner $named }
        set run_corners [split $named ,]
    }
    foreach line [split [slurp $out/$run.log] \n] {
        if {[string trim $line] eq ""} { continue }
        if {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> row status text]} {
            set where ""
            set qualifier ""
            foreach name $corner_names {
                if {[regexp " at $name\\M(, \[^;\]*)?" $text -> qualifier]} { set where $name; break }
            }
            # a verdict with no figure ('not measured: ...') names no crossing: the run's own
            if {$where eq "" && $run_corner ne ""} { set where $run_corner }
            if {$where eq ""} { fail "$run: verdict of $row names no crossing: $line" }
            if {[dict exists $verdicts $row $where]} { fail "$run: two verdicts of $row at $where" }
            dict set verdicts $row $where [list $status $text $qualifier]
            # a run over several crossings prints one line a row, naming its worst crossing
            if {[llength $run_corners] > 1} { dict set shared $row [list $status $where $run_corners] }
            if {![string match "met*" $status]} { incr run_misses }
            continue
        }
        if {[regexp {^(\S+) (\S+)( mismatch)?: (.*)$} $line -> bench where mismatch values] \
                && $where in $corner_names} {
            if {$bench ni $bench_order} { lappend bench_order $bench }
            # a failed run prints its fault in place of the figures
            set pairs {}
            foreach pair [split $values ,] {
                set pair [string trim $pair]
                if {![regexp {^([A-Za-z0-9_]+)=(.+)$} $pair -> name value]} { set pairs {}; break }
                if {$mismatch ne ""} { set name "$name (samples)" }
                lappend pairs [list $name $value]
            }
            if {![llength $pairs]} {
                lappend errors "$bench at $where[expr {$mismatch ne "" ? " (samples)" : ""}]: $values"
                continue
            }
            foreach pair $pairs { dict lappend figures "$bench|$where" $pair }
            continue
        }
        if {[string match "Not a sign-off.*" $line]} { continue }
        lappend notes "$run: $line"
    }
    # signoff sim exits 1 on a row not met; any other failure leaves no verdict or a status alone
    if {$rc != 0 && !($rc == 1 && $run_misses > 0)} { lappend errors "`$command` exited with status $rc" }
}

# rows of the benches that ran, each with a verdict at every crossing (none for a mismatch row
# that ran at 0 samples, where the figure printed is the nominal one)
set zero_sample_benches {}
foreach c $commands {
    if {[regexp {\--samples 0} [lindex $c 0]]} {
        foreach word [lindex $c 0] { if {$word in $bench_order} { lappend zero_sample_benches $word } }
    }
}
set misses {}
set missing {}
set lines {}
lappend lines "# Crossings" ""
lappend lines "Generated by crossings/report.tcl from the output of crossings/run.sh (`make crossings`); do not edit by hand."
lappend lines "Each block's shortest bench ran once, outside CI, at the crossings of the specification's ranges in crossings/crossings.toml, with the rows and limits of signoff/prithermdiff.toml and its limits file for those benches. The causes of the misses are in doc/failures.md." ""
set dirty [string trim [slurp $out/dirty]]
set commit [string trim [slurp $out/commit]]
lappend lines "Run: [string trim [slurp $out/date]], commit $commit[expr {$dirty eq "" ? "" : " with uncommitted changes"}]. CPU time [format %.1f [expr {$cpu/60.0}]] minutes (user and system of every process), wall [format %.1f [expr {$wall/60.0}]] minutes." ""
lappend lines "| command | exit status | CPU minutes | wall minutes |" "|---|---|---|---|"
foreach c $commands {
    lassign $c command rc cpu_min wall_min
    lappend lines "| `$command` | $rc | [format %.2f $cpu_min] | [format %.2f $wall_min] |"
}
lappend lines "" "## Crossings" ""
lappend lines "| crossing | process | VDDA (V) | VDDD (V) | temperature (°C) | res, cap, hbt |" "|---|---|---|---|---|---|"
foreach corner $corners {
    set params [expr {[dict exists $corner params] ? [dict get $corner params] : ""}]
    set vddd "?"
    regexp {vddd = ([0-9.]+)} $params -> vddd
    lappend lines "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd] | $vddd | [dict get $corner temp] | [dict get $corner res] |"
}

lappend lines "" "## Rows" ""
lappend lines "Each cell is signoff's verdict at that crossing: the figure, then met or missed. A mismatch row's figure is its statistic over the samples that ran (the row's own count where it says 20). Where one signoff sim ran a bench at several crossings, signoff prints one line a row for all of them, naming the worst crossing: a row met there is met at each of them (the cell then shows that crossing's own figure); a row that failed there has no verdict at the others." ""
set header "| row | figure | limit |"
set rule "|---|---|---|"
foreach name $corner_names { append header " $name |"; append rule "---|" }
foreach bench $bench_order {
    set bench_rows {}
    foreach row $rows {
        if {[lindex [split [dict get $row figure] .] 0] eq $bench} { lappend bench_rows $row }
    }
    lappend lines "### $bench" ""
    if {[llength $bench_rows]} {
        lappend lines $header $rule
        foreach row $bench_rows {
            set name [dict get $row name]
            set line "| $name[expr {[dict exists $row stretch] ? " (stretch)" : ""}] | [dict get $row figure] | [limit_text $row] |"
            foreach where $corner_names {
                if {[dict exists $verdicts $name $where]} {
                    lassign [dict get $verdicts $name $where] status text samples
                    regsub { on the schematic$} $status {} short
                    if {[string match "met*" $status] || [string match "missed*" $status]} {
                        set value $text
                        regexp {^(\S+ ?[^ (]*)} $text -> value
                        append line " [string trim $value]$samples, $short |"
                    } else {
                        append line " $short |"
                    }
                    if {[string match "missed*" $status] && ![dict exists $row stretch]} {
                        lappend misses "$name at $where: [string trim $value]$samples against [limit_text $row]"
                    } elseif {![string match "met*" $status] && ![string match "missed*" $status]} {
                        lappend misses "$name at $where: $status, $text"
                    }
                } elseif {$bench in $zero_sample_benches && [dict exists $row samples]} {
                    set value [printed $bench $where [lindex [split [dict get $row figure] .] 1]]
                    if {$value eq "no figure"} { lappend missing "$name at $where" }
                    append line " $value nominal, not judged (0 samples) |"
                } elseif {[dict exists $shared $name] && $where in [lindex [dict get $shared $name] 2]} {
                    # one line of signoff judged the row over every crossing of the run: met there
                    # means met at each; otherwise only the crossing it names has a verdict
                    lassign [dict get $shared $name] status named
                    set value [printed $bench $where [lindex [split [dict get $row figure] .] 1]]
                    if {[string match "met*" $status] && $value ne "no figure"} {
                        append line " $value, met (one verdict over the run's crossings) |"
                    } else {
                        append line " $value, no verdict (signoff's one line for the run names $named) |"
                        lappend missing "$name at $where"
                    }
                } else {
                    append line " no verdict |"
                    lappend missing "$name at $where"
                }
            }
            lappend lines $line
        }
        lappend lines ""
    }

    # every figure the bench printed
    set names {}
    set sample_names {}
    foreach where $corner_names {
        if {![dict exists $figures "$bench|$where"]} { lappend missing "$bench at $where (no figures)"; continue }
        foreach pair [dict get $figures "$bench|$where"] {
            set figure [lindex $pair 0]
            if {[string match "* (samples)" $figure]} {
                if {$figure ni $sample_names} { lappend sample_names $figure }
            } elseif {$figure ni $names} {
                lappend names $figure
            }
        }
    }
    set names [concat $names $sample_names]
    lappend lines "All figures that $bench printed (a figure marked samples gives least..greatest and sigma over the mismatch samples):" ""
    set header2 "| figure |"
    set rule2 "|---|"
    foreach name $corner_names { append header2 " $name |"; append rule2 "---|" }
    lappend lines $header2 $rule2
    foreach figure $names {
        set line "| $figure |"
        foreach where $corner_names {
            set value ""
            if {[dict exists $figures "$bench|$where"]} {
                foreach pair [dict get $figures "$bench|$where"] {
                    if {[lindex $pair 0] eq $figure} { set value [lindex $pair 1] }
                }
            }
            append line " $value |"
        }
        lappend lines $line
    }
    lappend lines ""
}

lappend lines "## Misses and rows not measured" ""
if {[llength $misses]} {
    foreach miss $misses { lappend lines "- $miss" }
} else {
    lappend lines "No row was missed."
}
lappend lines ""
if {[llength $missing] || [llength $errors]} {
    lappend lines "## Runs that failed or gave no verdict" ""
    foreach item $errors { lappend lines "- $item" }
    foreach item $missing { lappend lines "- $item: no verdict" }
    lappend lines ""
}
if {[llength $notes]} {
    lappend lines "## Other lines that signoff printed" ""
    foreach note $notes { lappend lines "    $note" }
    lappend lines ""
}

lappend lines "## Not run at the crossings" ""
lappend lines "- main and power (the whole circuit): main is calib's calibration and +5 °C step at tt, which calib runs here at every crossing; the power rows are stated at tt (active current) and ff_hot (power-down current, the leakiest of the three corners at the highest supplies), so power is not run at the crossings."
lappend lines "- The mismatch rows of trim (trimmed_offset, untrimmed_offset, window_margin): trim ran at 0 samples, the nominal circuit only, so its figures are printed beside the limit and not judged."
lappend lines "- retpu and dac_dnl ran 2 mismatch samples a crossing, not the rows' 20, to save CPU time; dac_dnl's 3-sigma figure over 2 samples is a rough one. comp ran its row's 20 samples, because a 3-sigma statistic over 2 samples misses ±20 mV even at tt: `signoff sim signoff/prithermdiff.toml comp --corner tt,ff_hot --samples 2` gave −21.5 mV from two samples of −6.58 and +2.58 mV at tt. det ran its row's 20 samples, each of which is judged."
lappend lines ""

set f [open $doc w]
puts -nonewline $f [join $lines \n]
close $f
puts "wrote $doc: [llength $misses] misses, [llength $missing] without a verdict, CPU [format %.1f [expr {$cpu/60.0}]] minutes"
if {[llength $missing] || [llength $errors]} { exit 1 }
