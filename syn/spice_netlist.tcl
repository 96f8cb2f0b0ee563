#!/usr/bin/env tclsh
# Writes a SPICE subcircuit of sg13g2 cells from a netlist that syn/synth.tcl made.
#   tclsh syn/spice_netlist.tcl build/syn/ptd_seq.v build/syn/ptd_seq.ports build/syn/ptd_seq.spice
#
# The subcircuit's ports are VDD VSS, then the RTL module's ports in the order of
# its header (yosys' portlist, taken before mapping reorders them), each bus bit by
# bit from the MSB down as name_k (s_code[7] is s_code_7). Cell pins follow the .subckt lines of the kit's sg13g2_stdcell.spice,
# with directions from its typical Liberty. Any cell, pin or net that cannot be
# mapped stops the script with an error, and no output is left behind.

proc fail {message} {
  puts stderr "spice_netlist: $message"
  exit 1
}

if {[llength $argv] != 3} {
  fail "usage: tclsh syn/spice_netlist.tcl NETLIST.v PORTS OUTPUT.spice"
}
lassign $argv verilog_file ports_file spice_file
if {![info exists ::env(PDK_ROOT)]} {
  fail "PDK_ROOT is not set"
}
set cell_root [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set kit_spice [file join $cell_root spice sg13g2_stdcell.spice]
set kit_liberty [file join $cell_root lib sg13g2_stdcell_typ_1p20V_25C.lib]

proc slurp {path} {
  if {[catch {open $path r} channel]} {
    fail "cannot read $path"
  }
  set text [read $channel]
  close $channel
  return $text
}

# kit cells: pin order from SPICE, output pins from Liberty
set cell_pins [dict create]
foreach line [split [slurp $kit_spice] "\n"] {
  if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
    dict set cell_pins $cell [regexp -all -inline {\S+} $pins]
  }
}
if {[dict size $cell_pins] == 0} {
  fail "no .subckt found in $kit_spice"
}

set cell_outputs [dict create]
set current_cell ""
set current_pin ""
foreach line [split [slurp $kit_liberty] "\n"] {
  if {[regexp {^\s*cell\s*\(\s*"?([^")]+)"?\s*\)} $line -> name]} {
    set current_cell $name
    set current_pin ""
  } elseif {[regexp {^\s*pin\s*\(\s*"?([^")]+)"?\s*\)} $line -> name]} {
    set current_pin $name
  } elseif {[regexp {^\s*direction\s*:\s*"?(\w+)"?} $line -> direction]} {
    if {$direction eq "output" && $current_cell ne "" && $current_pin ne ""} {
      dict lappend cell_outputs $current_cell $current_pin
    }
  }
}

# Verilog: comments out, then one statement per semicolon
set text [slurp $verilog_file]
regsub -all {/\*.*?\*/} $text " " text
regsub -all {//[^\n]*} $text " " text

# escaped identifiers end at white space; give them plain names
proc net_name {token} {
  set token [string trim $token]
  if {$token eq ""} {
    return ""
  }
  if {[regexp {^\d*'[bBhHdDoO]} $token] || [string match "\{*" $token]} {
    fail "constant or concatenation '$token' in a connection; the synthesis must leave cells only"
  }
  if {[string index $token 0] eq "\\"} {
    set token [string range $token 1 end]
  }
  regsub -all {\[(\d+)\]} $token {_\1} token
  regsub -all {[^A-Za-z0-9_]} $token _ token
  return $token
}

set module ""
set header_ports {}
set port_width [dict create]
set instances {}

foreach statement [split $text ";"] {
  set statement [string trim [regsub -all {\s+} $statement " "]]
  if {$statement eq "" || $statement eq "endmodule"} {
    continue
  }
  if {[regexp {^endmodule\s*(.*)$} $statement -> rest]} {
    set statement [string trim $rest]
    if {$statement eq ""} continue
  }
  if {[regexp {^module\s+(\S+)\s*\((.*)\)$} $statement -> name ports]} {
    if {$module ne ""} {
      fail "more than one module in $verilog_file"
    }
    set module $name
    foreach port [split $ports ","] {
      lappend header_ports [string trim $port]
    }
    continue
  }
  if {[regexp {^(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s+)?(\S+)$} $statement -> direction msb lsb name]} {
    if {$msb eq ""} {
      dict set port_width $name {}
    } else {
      dict set port_width $name [list $msb $lsb]
    }
    continue
  }
  if {[regexp {^wire\s} $statement]} {
    continue
  }
  if {[regexp {^assign\s} $statement]} {
    fail "'$statement' in $verilog_file: wires must go through buffer cells"
  }
  if {[regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell instance connections]} {
    set pins [dict create]
    foreach connection [regexp -all -inline {\.\w+\s*\([^()]*\)} $connections] {
      regexp {^\.(\w+)\s*\(([^()]*)\)$} $connection -> pin net
      if {[dict exists $pins $pin]} {
        fail "pin $pin of $instance connected twice"
      }
      dict set pins $pin [net_name $net]
    }
    lappend instances [list $cell [net_name $instance] $pins]
    continue
  }
  fail "cannot read '$statement' in $verilog_file"
}

if {$module eq ""} {
  fail "no module in $verilog_file"
}

# port order from the RTL, which must match the netlist's ports exactly
set rtl_ports {}
foreach line [split [slurp $ports_file] "\n"] {
  if {[regexp {^\s*(input|output|inout)\s+\[(\d+):(\d+)\]\s+(\S+)\s*$} $line -> direction msb lsb name]} {
    lappend rtl_ports $name
    set width [expr {abs($msb - $lsb) + 1}]
    if {![dict exists $port_width $name]} {
      fail "port $name of $ports_file is not in $verilog_file"
    }
    set range [dict get $port_width $name]
    set netlist_width [expr {$range eq "" ? 1 : abs([lindex $range 0] - [lindex $range 1]) + 1}]
    if {$netlist_width != $width} {
      fail "port $name is $width bits in $ports_file and $netlist_width in $verilog_file"
    }
  }
}
if {[lsort $rtl_ports] ne [lsort $header_ports]} {
  fail "$ports_file and $verilog_file list different ports"
}

# subcircuit ports, buses MSB first
set spice_ports {VDD VSS}
foreach port $rtl_ports {
  if {![dict exists $port_width $port]} {
    fail "port $port of $module has no direction"
  }
  set range [dict get $port_width $port]
  if {$range eq ""} {
    lappend spice_ports [net_name $port]
  } else {
    lassign $range msb lsb
    set step [expr {$msb >= $lsb ? -1 : 1}]
    for {set bit $msb} {1} {incr bit $step} {
      lappend spice_ports [net_name "${port}\[$bit\]"]
      if {$bit == $lsb} break
    }
  }
}
if {[llength [lsort -unique $spice_ports]] != [llength $spice_ports]} {
  fail "two ports of $module share one SPICE name"
}

set lines {}
set counts [dict create]
set transistors 0
set instance_names [dict create]
foreach entry $instances {
  lassign $entry cell instance pins
  if {![dict exists $cell_pins $cell]} {
    fail "cell $cell ($instance) is not in $kit_spice"
  }
  if {[dict exists $instance_names $instance]} {
    fail "two instances map to X$instance"
  }
  dict set instance_names $instance 1
  set outputs [expr {[dict exists $cell_outputs $cell] ? [dict get $cell_outputs $cell] : {}}]
  set order [dict get $cell_pins $cell]
  dict for {pin net} $pins {
    if {$pin ni $order} {
      fail "pin $pin of $instance is not a pin of $cell in $kit_spice"
    }
  }
  set nodes {}
  foreach pin $order {
    if {$pin eq "VDD" || $pin eq "VSS"} {
      lappend nodes $pin
    } elseif {[dict exists $pins $pin] && [dict get $pins $pin] ne ""} {
      lappend nodes [dict get $pins $pin]
    } elseif {$pin in $outputs} {
      lappend nodes "nc_${instance}_$pin"
    } else {
      fail "input pin $pin of $instance ($cell) is not connected"
    }
  }
  lappend lines "X$instance [join $nodes] $cell"
  dict incr counts $cell
}

# transistor count from the kit's own subcircuits
set devices [dict create]
set current_cell ""
foreach line [split [slurp $kit_spice] "\n"] {
  if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
    set current_cell $name
    dict set devices $name 0
  } elseif {[regexp -nocase {^\s*\.ends} $line]} {
    set current_cell ""
  } elseif {$current_cell ne "" && [regexp {sg13_lv_(n|p)mos} $line]} {
    dict incr devices $current_cell
  }
}
dict for {cell count} $counts {
  incr transistors [expr {$count * [dict get $devices $cell]}]
}

set body [list \
  "* $module: sg13g2 cells, generated by syn/spice_netlist.tcl from [file tail $verilog_file]; do not edit" \
  "* ports: VDD VSS, then the RTL ports in header order, buses MSB first as name_k" \
  "* [llength $instances] cells, $transistors transistors; needs the kit's sg13g2_stdcell.spice" \
  ""]
set header ".subckt $module"
set row $header
foreach port $spice_ports {
  if {[string length "$row $port"] > 100} {
    lappend body $row
    set row "+"
  }
  append row " $port"
}
lappend body $row
lappend body {*}$lines
lappend body ".ends $module"

file mkdir [file dirname $spice_file]
set temporary "$spice_file.tmp"
set channel [open $temporary w]
puts $channel [join $body "\n"]
close $channel
file rename -force $temporary $spice_file
puts "$spice_file: [llength $instances] cells, $transistors transistors"
