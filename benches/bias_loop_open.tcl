# bias_loop_open.tcl: the open copy of ptd_bias for the bias_loop bench (benches/bias_loop.tcl).
#
# open_copy NETLIST returns {COPY OPENED CLOSED}: COPY is the subcircuit ptd_bias_open, ptd_bias
# with one more port, gopen, on the gate of every device of the beta multiplier's M2; OPENED is
# how many devices were moved there, CLOSED how many of M1's diode were left on n1.
#
# Devices are found by their nets, which keep their names in Magic's extraction, not by their
# names (X0, X1, ... there) nor as one device (each finger may be its own). A device here is an
# instance with four nodes (drain, gate, source, bulk; an extracted device may have drain and
# source swapped). With gate n1:
#   - drain or source on n1: M1, the diode; it stays closed;
#   - drain or source on vbc: M2 (its channel runs from vbc to RB); its gate goes to gopen;
#   - anything else is an error, as is a netlist with no device of M2.
# M2's gate draws no DC current, so the open copy sees the closed circuit's loads.

proc bias_loop_lines {text} {
    # SPICE lines with their continuations joined
    set out {}
    foreach line [split $text \n] {
        if {[string match {+*} $line] && [llength $out] > 0} {
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

proc open_copy {netlist} {
    set inside 0
    set opened 0
    set closed 0
    set copy ""
    foreach line [bias_loop_lines $netlist] {
        if {!$inside} {
            if {[regexp -nocase {^\.subckt\s+ptd_bias\s+(.*)$} $line -> ports]} {
                set inside 1
                if {[lsearch -exact [string tolower $ports] gopen] >= 0} {
                    error "ptd_bias already has a port gopen"
                }
                append copy ".subckt ptd_bias_open [string trim $ports] gopen\n"
            }
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            if {$opened == 0} { error "ptd_bias has no device with gate n1 on vbc (M2)" }
            return [list "$copy.ends ptd_bias_open\n" $opened $closed]
        }
        if {[regexp -nocase {^\.subckt} $line]} { error "a subcircuit inside ptd_bias" }
        if {[regexp {^[xX]} $line]} {
            set words [regexp -all -inline {\S+} $line]
            # the nodes: the words before the first parameter, less the name and the model
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} break
                lappend nodes $word
            }
            set nodes [lrange $nodes 0 end-1]
            if {[lsearch -exact [string tolower $nodes] gopen] >= 0} {
                error "ptd_bias already has a net gopen"
            }
            if {[llength $nodes] == 4} {
                lassign [string tolower $nodes] d g s b
                if {$g eq "n1"} {
                    if {$d eq "n1" || $s eq "n1"} {
                        incr closed
                    } elseif {$d eq "vbc" || $s eq "vbc"} {
                        set words [lreplace $words 2 2 gopen]
                        set line [join $words " "]
                        incr opened
                    } else {
                        error "[lindex $words 0] has its gate on n1 but is neither M1's diode nor on vbc (drain $d, source $s)"
                    }
                }
            }
        }
        append copy $line \n
    }
    error "no complete ptd_bias subcircuit in the netlist"
}
