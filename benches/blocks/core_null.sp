* core_null: the drawn core's transfer at its null, codes at 0: out - VREF with both
* transducers at the chip's temperature, and the slopes of out against Mhot's and against
* Mref's offset over +-1 C (equal and opposite when every finger of each carries its offset)
.include build/xschem/ptd_bias.spice
.param dta_hot = 0 dta_ref = 0

* the real bias, loaded by the core alone
xbias vdda 0 aon vg vbn vbp vcn vcp ptd_bias

vdda vdda 0 {vdd}
vref_src vrs 0 {vdd/2}
rref vrs vref 1k
vaon aon 0 {vdd}
vcode code 0 0
xdut vdda 0 vref out vg vbn vbp vcn vcp aon code code code code code code code
+ code code code code code code code ptd_core

.control
op
let off_mv = (v(out)-v(vref))*1000
echo "off_mv = $&off_mv"
alterparam dta_hot = 1
reset
op
let vo = v(out)
set vp = $&vo
alterparam dta_hot = -1
reset
op
let vo = v(out)
set vm = $&vo
let s_v_per_c = ($vp - $vm)/2
echo "s_v_per_c = $&s_v_per_c"
alterparam dta_hot = 0
alterparam dta_ref = 1
reset
op
let vo = v(out)
set vp = $&vo
alterparam dta_ref = -1
reset
op
let vo = v(out)
set vm = $&vo
let sref_v_per_c = ($vp - $vm)/2
echo "sref_v_per_c = $&sref_v_per_c"
.endc
.end
