* window: ptd_window's half-width d = vhi - VREF = VREF - vlo, VREF's shift, and current off
.include build/xschem/ptd_window.spice

* the real bias, loaded by the window alone
.include build/xschem/ptd_bias.spice
xbias vdda 0 aon vg vbn vbp vcn vcp ptd_bias
* I_B read from nets, which keep their names once ptd_bias is extracted (its devices do not): a
* copy of M6, vbn's diode (the same kit device and size, no mismatch draw of its own), on a
* unity buffer of vbn that loads it in no way; M6 carries M5's I_B
ecb ib6 0 vbn 0 1
xib ib6 ib6 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1 mm_ok=0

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
let ib_ua = @n.xib.nsg13_hv_nmos[ids]*1e6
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
