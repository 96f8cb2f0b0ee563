* window: ptd_window's half-width d = vhi - VREF = VREF - vlo, VREF's shift, and current off
.include build/xschem/ptd_window.spice

* the real bias, loaded by the window alone
.include build/xschem/ptd_bias.spice
xbias vdda 0 aon vg vbn vbp vcn vcp ptd_bias

vdda vdda 0 {vdd}
vref_src vrs 0 {vdd/2}
rref vrs vref 1k
vaon aon 0 {vdd}
xdut vdda 0 vref vbn vbp vhi vlo aon ptd_window

.control
op
let d_hi_mv = (v(vhi)-v(vref))*1000
let d_lo_mv = (v(vref)-v(vlo))*1000
let d_mv = (d_hi_mv + d_lo_mv)/2
let dvref_mv = (v(vref)-v(vrs))*1000
let ion_ua = -i(vdda)*1e6
let ib_ua = abs(@n.xbias.xm5.nsg13_hv_pmos[ids])*1e6
echo "ib_ua = $&ib_ua"
echo "d_mv = $&d_mv"
echo "d_hi_mv = $&d_hi_mv"
echo "d_lo_mv = $&d_lo_mv"
echo "dvref_mv = $&dvref_mv"
echo "ion_ua = $&ion_ua"
* aon = 0: window and bias off together
alter vaon dc = 0
op
let ioff_na = -i(vdda)*1e9
let doff_mv = (v(vhi)-v(vlo))*1000
echo "ioff_na = $&ioff_na"
echo "doff_mv = $&doff_mv"
.endc
.end
