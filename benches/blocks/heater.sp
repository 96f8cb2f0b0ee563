* heater: ptd_heater's power with en high (at the corner's VDDA and at 3.3 V) and its off-leakage
.include build/xschem/ptd_heater.spice
vdda vdda 0 {vdd}
* the corner's VDDA, read by the control block
vcorner vc 0 {vdd}
ven en 0 {vdd}
xh vdda 0 en ptd_heater
.control
op
let vcv = v(vc)
set vcv = $&vcv
let ih = -i(vdda)
let heat_mw = (v(vdda) - v(xh.h))*ih*1000
let ptot_mw = v(vdda)*ih*1000
let sw_drop_mv = v(xh.h)*1000
echo "heat_mw = $&heat_mw"
echo "ptot_mw = $&ptot_mw"
echo "sw_drop_mv = $&sw_drop_mv"
alter vdda dc = 3.3
alter ven dc = 3.3
op
let ih = -i(vdda)
let heat_3v3_mw = (v(vdda) - v(xh.h))*ih*1000
echo "heat_3v3_mw = $&heat_3v3_mw"
* off: en = 0 at the corner's VDDA
alter ven dc = 0
alter vdda dc = $vcv
op
let leak_na = -i(vdda)*1e9
echo "leak_na = $&leak_na"
.endc
.end
