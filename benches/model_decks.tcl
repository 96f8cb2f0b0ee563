# model bench's decks and run helpers (sourced by model.tcl and model_records.tcl)
source [file join [file dirname [info script]] model_calc.tcl]
source [file join [file dirname [info script]] dc_search.tcl]
set root [pwd]

# --- block simulation: bias, extracted core with out held at VREF, window and comparators
proc blocks_deck {} {
    global env root
    set t1 [expr {$env(SIGNOFF_TEMP) + 10}]
    return [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        @ROOT@ $root @T0@ $env(SIGNOFF_TEMP) @T1@ $t1] {* model_blocks: the model's parameters from ptd_bias, ptd_core (extracted), ptd_window and ptd_comp
.include @HEADER@
.include @NETLIST@
.param dta_hot = 0 dta_ref = 0
vdda vdda 0 {vdd}
vref vref 0 {vdd/2}
vaon aonh 0 {vdd}
xbias vdda 0 aonh vg vbn vbp vcn vcp ptd_bias
xcore vdda 0 vref out vg vbn vbp vcn vcp aonh p6 p5 p4 p3 p2 p1 p0 m6 m5 m4 m3 m2 m1 m0 ptd_core

* DAC bits at the VDDA level, as the up-shifters give them: one sweep of vbits turns each bit
* of pos, then of neg, on alone at 1, 3, .., 27, ramping in between so that every point starts
* from the last one's solution
vbits bits 0 0
bp0 p0 0 v = {vdd} * (min(max(v(bits) - 0, 0), 1) - min(max(v(bits) - 1, 0), 1))
bp1 p1 0 v = {vdd} * (min(max(v(bits) - 2, 0), 1) - min(max(v(bits) - 3, 0), 1))
bp2 p2 0 v = {vdd} * (min(max(v(bits) - 4, 0), 1) - min(max(v(bits) - 5, 0), 1))
bp3 p3 0 v = {vdd} * (min(max(v(bits) - 6, 0), 1) - min(max(v(bits) - 7, 0), 1))
bp4 p4 0 v = {vdd} * (min(max(v(bits) - 8, 0), 1) - min(max(v(bits) - 9, 0), 1))
bp5 p5 0 v = {vdd} * (min(max(v(bits) - 10, 0), 1) - min(max(v(bits) - 11, 0), 1))
bp6 p6 0 v = {vdd} * (min(max(v(bits) - 12, 0), 1) - min(max(v(bits) - 13, 0), 1))
bm0 m0 0 v = {vdd} * (min(max(v(bits) - 14, 0), 1) - min(max(v(bits) - 15, 0), 1))
bm1 m1 0 v = {vdd} * (min(max(v(bits) - 16, 0), 1) - min(max(v(bits) - 17, 0), 1))
bm2 m2 0 v = {vdd} * (min(max(v(bits) - 18, 0), 1) - min(max(v(bits) - 19, 0), 1))
bm3 m3 0 v = {vdd} * (min(max(v(bits) - 20, 0), 1) - min(max(v(bits) - 21, 0), 1))
bm4 m4 0 v = {vdd} * (min(max(v(bits) - 22, 0), 1) - min(max(v(bits) - 23, 0), 1))
bm5 m5 0 v = {vdd} * (min(max(v(bits) - 24, 0), 1) - min(max(v(bits) - 25, 0), 1))
bm6 m6 0 v = {vdd} * (min(max(v(bits) - 26, 0), 1) - min(max(v(bits) - 27, 0), 1))

* out held at VREF + vhold for DC; the choke leaves it free for the AC impedance
vhold hold vref 0
lhold hold out 1e6
iac 0 out dc 0 ac 1

* window, and a copy of each comparator on a swept input
xwin vdda 0 vref vbn vbp vhi vlo aonh ptd_window
vx xin vref 0
xchi vdda 0 xin vhi vbn aonh hin ptd_comp
xclo vdda 0 vlo xin vbn aonh lon ptd_comp

.control
* the first Newton pass never converges here and gmin stepping follows anyway; same solution
option noopiter
set core = xcore.
.include @ROOT@/benches/fingers.inc
set ids = .nsg13_hv_nmos[ids]

* pair and mirrors: Mhot's offset over the search's span, out held at VREF, code 0
foreach th -9 -5 -1 3 7 11 15
  set thot = $th
.include @ROOT@/benches/set_mhot.inc
  op
  let ih = 0
  foreach finger $mhot_fingers
    let ih = ih + $pre$finger$ids
  end
  let ir = 0
  foreach finger $mref_fingers
    let ir = ir + $pre$finger$ids
  end
  let is = i(vhold)
  echo "tsweep $th $&is $&ih $&ir"
  if $th = 3
    let dhi = v(vhi) - v(vref)
    let dlo = v(vref) - v(vlo)
    echo "window $&dhi $&dlo"
  end
  destroy all
end

* at the offset: RL with the cascodes, out's time constant, both DACs
set thot = 3
.include @ROOT@/benches/set_mhot.inc
dc vhold -0.05 0.05 0.1
let iv = i(vhold)
let ia = iv[0]
let ib = iv[1]
echo "rout -0.05 $&ia 0.05 $&ib"
destroy all
ac dec 10 10k 10meg
meas ac fp when vp(out) = -0.7853981634
let tau = 1/(2*pi*fp)
echo "tau $&tau"
let zlow = vm(out)[0]
echo "out's impedance at 10 kHz: $&zlow"
destroy all
dc vbits 0 28 0.1
let iv = i(vhold)
let ik = iv[0]
echo "dacp 0 $&ik"
echo "dacn 0 $&ik"
foreach k 0 1 2 3 4 5 6
  let ik = iv[20*$k + 10]
  let code = 2^$k
  echo "dacp $&code $&ik"
  let ik = iv[20*$k + 150]
  echo "dacn $&code $&ik"
end
destroy all

* comparators: coarse, then fine about each threshold
let x = @vdda[dc]/2
set vh = $&x
let x = @vdda[dc]*0.1
set v10 = $&x
let x = @vdda[dc]*0.9
set v90 = $&x
dc vx -0.3 0.3 1m
meas dc thi when v(hin) = $vh cross = 1
meas dc tlo when v(lon) = $vh cross = 1
let lo = thi - 2m
let hi = thi + 2m
set hilo = $&lo
set hihi = $&hi
let lo = tlo - 2m
let hi = tlo + 2m
set lolo = $&lo
set lohi = $&hi
destroy all
dc vx $hilo $hihi 4u
meas dc thr when v(hin) = $vh cross = 1
meas dc x10 when v(hin) = $v10 cross = 1
meas dc x90 when v(hin) = $v90 cross = 1
echo "comp hi $&thr $&x10 $&x90"
destroy all
dc vx $lolo $lohi 4u
meas dc thr when v(lon) = $vh cross = 1
meas dc x10 when v(lon) = $v10 cross = 1
meas dc x90 when v(lon) = $v90 cross = 1
echo "comp lo $&thr $&x10 $&x90"
destroy all

* bias: the tail 10 K above the corner
set thot = 0
.include @ROOT@/benches/set_mhot.inc
op
let it = 0
foreach finger $mhot_fingers
  let it = it + $pre$finger$ids
end
foreach finger $mref_fingers
  let it = it + $pre$finger$ids
end
let ita = it
set ita = $&ita
destroy all
option temp = @T1@
op
let it = 0
foreach finger $mhot_fingers
  let it = it + $pre$finger$ids
end
foreach finger $mref_fingers
  let it = it + $pre$finger$ids
end
echo "bias @T0@ $ita @T1@ $&it"
.endc
.end
}]
}

# --- the transistors' DC search (dtrange's machinery) at offset + dT
proc search_deck {dts offset} {
    return [dc_search_deck "model_search: trim search of the sensing chain (ptd_sense) with Mhot at offset + dT" \
        $offset $dts {foreach dt @DTS@
  let t = @OFFSET@ + $dt
  set thot = $&t
.include @ROOT@/benches/set_mhot.inc
.include @ROOT@/benches/search.inc
  echo "tcode $dt $c"
end
}]
}

# --- the model with the search's RTL at one dT: EN's search from reset to done
proc model_deck {dt card {offset 3}} {
    global env
    set vddd $env(SIGNOFF_VDDD)
    set thot [expr {$offset + $dt}]
    return [string map [list @TEMP@ $env(SIGNOFF_TEMP) @CARD@ $card @THOT@ $thot @VDDD@ $vddd \
        @VDD@ $env(SIGNOFF_VDD) @HALF@ [expr {$vddd / 2.0}] @DT@ $dt] {* model_point: ptd_core's model with ptd_search in d_cosim
.temp @TEMP@
vref_src vrs 0 {@VDD@/2}
rref vrs vref 1k
ncore out vref hi_n lo_n p6 p5 p4 p3 p2 p1 p0 m6 m5 m4 m3 m2 m1 m0 ptd_core_card dta_hot=@THOT@ dta_ref=0
@CARD@

* clock, reset and a start held until the search has taken it
vclk clk 0 pulse(0 @VDDD@ 0.5u 5n 5n 495n 1u)
vrst rst 0 pwl(0 0 1u 0 1.005u @VDDD@)
vstart start 0 pwl(0 0 2u 0 2.005u @VDDD@ 6u @VDDD@ 6.005u 0)
ain [ clk rst start hi_n lo_n ] [ dclk drst dstart dhi dlo ] ptd_tobit
adig [ dclk drst dstart dhi dlo ] [ daon dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ ddone dvalid dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ] ptd_search_rtl
aout [ dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn6 dn5 dn4 dn3 dn2 dn1 dn0 ddone dvalid dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ]
+ [ p6 p5 p4 p3 p2 p1 p0 m6 m5 m4 m3 m2 m1 m0 done valid c7 c6 c5 c4 c3 c2 c1 c0 ] ptd_toana
.model ptd_tobit adc_bridge(in_low=@HALF@ in_high=@HALF@ rise_delay=10p fall_delay=10p)
.model ptd_toana dac_bridge(out_low=0 out_high=@VDDD@ t_rise=5n t_fall=5n)
* ngspice folds the model line to lower case: the RTL is copied into the run's folder
.model ptd_search_rtl d_cosim simulation="ivlng" sim_args=["search.vvp"]

.control
save v(done) v(valid) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 100n 330u
let last = length(v(done)) - 1
let code = 0
let w = 128
foreach k 7 6 5 4 3 2 1 0
  let code = code + w*(v(c$k)[last] gt @HALF@)
  let w = w/2
end
let ok = v(valid)[last] gt @HALF@
let fin = v(done)[last] gt @HALF@
echo "mcode @DT@ $&code $&ok $&fin"
.endc
.end
}]
}

proc spiceinit {osdi} {
    set text "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    foreach lib $osdi {
        append text "osdi $lib\n"
    }
    return $text
}
proc write {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }
proc slurp {path} { set f [open $path]; set text [read $f]; close $f; return $text }

# a failed run, an analysis error or a fallback to a transient operating point is a failed bench
proc check_log {what log} {
    if {[regexp -line {^(Error|ERROR).*|.*(Timestep too small|no convergence|simulation\(s\) aborted|Transient op started|mismatched XSPICE).*} $log bad]} {
        error "$what: $bad"
    }
}
proc run_bg {folder deck} {
    return [open "|sh -c {cd '$folder' && exec ngspice -b $deck.sp > $deck.log 2>&1}" r]
}
proc finish {folder deck pipe} {
    if {[catch {close $pipe} message]} { error "ngspice failed on $deck: $message" }
    set log [slurp [file join $folder $deck.log]]
    check_log $deck $log
    return $log
}


proc kit_osdi {} {
    global env
    set kit {}
    foreach lib {mosvar psp103 psp103_nqs r3_cmc} {
        lappend kit $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$lib.osdi
    }
    return $kit
}

# the block simulation in FOLDER; returns the model's parameters
proc block_params {folder} {
    file mkdir $folder
    write [file join $folder .spiceinit] [spiceinit [kit_osdi]]
    write [file join $folder blocks.sp] [blocks_deck]
    return [model::params [finish $folder blocks [run_bg $folder blocks]]]
}

# a folder for the model's searches
proc points_folder {folder} {
    global root
    file mkdir $folder
    write [file join $folder .spiceinit] [spiceinit [list $root/build/model/ptd_core.osdi]]
    file copy -force $root/build/model/ptd_search_cosim [file join $folder search.vvp]
}

# one search of the model with CARD; returns its mcode line
proc model_point {folder name dt card {offset 3}} {
    write [file join $folder $name.sp] [model_deck $dt $card $offset]
    set log [finish $folder $name [run_bg $folder $name]]
    if {![regexp -line {^mcode .*$} $log line]} { error "$name: no mcode line" }
    return $line
}
