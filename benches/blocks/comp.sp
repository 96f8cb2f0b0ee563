* comp: ptd_comp's input offset with its threshold error, the inverter's crowbar, delay,
* decisions at the window's input extremes, and the off state. ptd_comp takes vbn from ptd_bias,
* whose aon is the comparator's, as in ptd_sense; o_n drives its ptd_lsdn. The comparator's own
* current is read in vicomp, apart from the bias's. ib_ua (printed only) is the bias's I_B, read
* from nets: a bench-side copy of ptd_bias's vbn diode M6 (1u/4u, no mismatch draw: mm_ok=0)
* with its gate on vbn and its drain held at v(vbn), so that it runs at M6's operating point; no
* device inside ptd_bias is probed, so the figure stands once ptd_bias is extracted and its
* devices renamed. On the schematic ptd_bias it reads 1.0073, 0.52537 and 2.3469 uA at tt,
* ss_cold and ff_hot, the same to five digits as M5's drain current that this bench read before;
* in a mismatch sample it is off by M6's own draw: against M5's current over 20 samples, -4.6 to
* +7.8 % at tt (sigma 2.4 %), -2.8 to +4.6 % at ff_hot.
* CPU time: about 3 s a run (signoff sim, one thread); 2.9 CPU-minutes for tt, ss_cold and ff_hot
* with 20 mismatch samples each (63 runs, signoff sim signoff/prithermdiff.toml comp --corner
* tt,ss_cold,ff_hot -j 3, on the schematic); 3.7 CPU-minutes for signoff run signoff/ptd_comp.toml
* (60 runs on the extracted comparator, with DRC, LVS and extraction)
.include build/xschem/ptd_comp.spice

.include build/xschem/ptd_bias.spice
.include build/xschem/ptd_lsdn.spice

* the real bias, loaded by this comparator alone (its aon is the comparator's, as in ptd_sense)
xbias vdda 0 aon vg vbn vbp vcn vcp ptd_bias
* I_B's copy: M6's size, gate on vbn, drain at v(vbn) through a 0 V meter
ecopy dcopy 0 vbn 0 1
vicopy dcopy dcm 0
xmcopy dcm vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1 mm_ok=0

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* the comparator's own supply current, apart from the bias's
vicomp vdda vddc 0
* tester's stimulus: inn at VREF, inp steps 50 mV either side of it for the delay
vinn inn 0 {vdd/2}
vinp inp 0 dc {vdd/2} pulse({vdd/2-0.05} {vdd/2+0.05} 20u 10n 10n 20u 40u)
vaon aon 0 {vdd}
xdut vddc 0 inp inn vbn aon o_n ptd_comp
* o_n drives its down-shifter, as in ptd_sense
xld vdda vddd 0 o_n o_l ptd_lsdn
* o_l, the shifter's output, drives a logic input: about 5 fF
cl o_l 0 5f

.control
op
let ib_ua = i(vicopy)*1e6
echo "ib_ua = $&ib_ua"
let vddv = v(vdda)
let half = vddv/2
let lo = half - 0.03
let hi = half + 0.03
let hip1 = half + 1
let lom1 = half - 1
let lo01 = half - 0.1
set half = $&half
set lo = $&lo
set hi = $&hi
set hip1 = $&hip1
set lom1 = $&lom1
set lo01 = $&lo01
set vddv = $&vddv
* 1) offset and threshold error: inp swept through inn at VREF = vdd/2
dc vinp $lo $hi 0.05m
let vd = v(inp) - v(inn)
meas dc vos_v find vd when v(o_n)=$half cross=1
let vos_mv = vos_v*1000
echo "vos_mv = $&vos_mv"
* crowbar: a fine sweep through the crossing (the gain puts the whole swing of y within
* tens of uV); the inverter's current is the peak of the supply current above its end values
let xa = vos_v + $half - 100u
let xb = vos_v + $half + 100u
set xa = $&xa
set xb = $&xb
dc vinp $xa $xb 0.2u
let itot = i(vicomp)
let iend = itot[0]
if itot[length(itot)-1] > iend
  let iend = itot[length(itot)-1]
end
let crowbar_ua = (vecmax(itot) - iend)*1e6
echo "crowbar_ua = $&crowbar_ua"
let ion_ua = iend*1e6
echo "ion_ua = $&ion_ua"
* 2) decisions with one input 1 V from VREF (out's swing) and the other at VREF
set e1 = 0
set e2 = 0
set e3 = 0
set e4 = 0
alter vinn dc = $hip1
alter vinp dc = $half
op
if v(o_n) < $half
  set e1 = 1
end
alter vinn dc = $half
alter vinp dc = $hip1
op
if v(o_n) > $half
  set e2 = 1
end
alter vinn dc = $lom1
alter vinp dc = $half
op
if v(o_n) > $half
  set e3 = 1
end
alter vinn dc = $half
alter vinp dc = $lom1
op
if v(o_n) < $half
  set e4 = 1
end
let nerr = $e1 + $e2 + $e3 + $e4
echo "cm_errors = $&nerr"
* 3) aon = 0: o_n held low, currents off, with inp > inn and with inp < inn
alter vaon dc = 0
alter vinp dc = $lo01
op
let off_on_v = v(o_n)
let ioff_na = i(vicomp)*1e9
echo "off_o_n_v = $&off_on_v"
echo "ioff_na = $&ioff_na"
alter vaon dc = $vddv
* 4) delay: inp steps 50 mV either side of inn (pulse in its source)
alter vinn dc = $half
tran 20n 60u
meas tran tpd_fall find time when v(o_n)=$half fall=1
meas tran tpd_rise find time when v(o_n)=$half rise=1
let tfall_us = (tpd_fall - 20u)*1e6
let trise_us = (tpd_rise - 40u)*1e6
echo "tpd_fall_us = $&tfall_us"
echo "tpd_rise_us = $&trise_us"
.endc
.end
