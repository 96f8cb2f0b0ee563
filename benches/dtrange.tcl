#!/usr/bin/env tclsh
# dtrange: the window's DC trim search on ptd_analog at dT = -15..+15 C, offsets +3 C and -3 C
source [file join [file dirname [info script]] dtrange_calc.tcl]
source [file join [file dirname [info script]] dc_search.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} { puts stderr "dtrange: $name is not set"; exit 1 }
}
set root [pwd]
set offsets {3 -3}
set dts {-15 -10 -5 0 5 10 15}

# one deck an offset: a search at each dT, then out at N0 - 1, N0, N0 + 1
proc deck {offset} {
    global dts
    return [dc_search_deck "dtrange: trim search of the sensing chain (ptd_sense) with Mhot at offset + dT" \
        $offset $dts {set c0 = 128

foreach dt @DTS@
  let t = @OFFSET@ + $dt
  set thot = $&t
.include @ROOT@/benches/set_mhot.inc
.include @ROOT@/benches/search.inc
  echo "code @OFFSET@ $dt $c"
  if $dt = 0
    set c0 = $c
  end
end

* out either side of N0, Mhot at the offset
set thot = @OFFSET@
.include @ROOT@/benches/set_mhot.inc
foreach kk -1 0 1
  let ctry = $c0 + $kk
.include @ROOT@/benches/set_code.inc
  op
  let o = v(xana.out)
  echo "lsbout @OFFSET@ $kk $&o"
  destroy all
end
}]
}

# both offsets run side by side, each in its own folder
set spiceinit {set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
}
foreach lib {mosvar psp103 psp103_nqs r3_cmc} {
    append spiceinit "osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$lib.osdi\n"
}
set pipes {}
foreach offset $offsets {
    set folder [file join $env(SIGNOFF_DIR) [expr {$offset > 0 ? "offset_p$offset" : "offset_m[expr {-$offset}]"}]]
    file mkdir $folder
    set f [open [file join $folder .spiceinit] w]; puts -nonewline $f $spiceinit; close $f
    set f [open [file join $folder dtrange.sp] w]; puts -nonewline $f [deck $offset]; close $f
    lappend pipes $folder [open "|sh -c {cd '$folder' && exec ngspice -b dtrange.sp > dtrange.log 2>&1}" r]
}

# a failed run, an analysis error or a missing line is a failed bench
set failed 0
set text ""
foreach {folder pipe} $pipes {
    if {[catch {close $pipe} message]} {
        puts stderr "dtrange: ngspice failed in $folder: $message"
        set failed 1
    }
    set f [open [file join $folder dtrange.log]]; set log [read $f]; close $f
    # a 'singular matrix' warning inside gmin or source stepping that then completes is no failure
    # (at ff_hot RL's string warns so on the extracted core); a stepping that fails ends in one of these
    if {[regexp -line {^(Error|ERROR).*|.*(Timestep too small|no convergence|simulation\(s\) aborted).*} $log bad]} {
        puts stderr "dtrange: $folder: $bad"
        set failed 1
    }
    append text $log \n
}
if {$failed} { exit 1 }
if {[catch {dtrange::report $text} figures]} {
    puts stderr "dtrange: $figures"
    exit 1
}
puts $figures
