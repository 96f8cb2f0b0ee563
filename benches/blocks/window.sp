* window: ptd_window's half-width d = vhi - VREF = VREF - vlo, VREF's shift, and current off
.include build/xschem/ptd_window.spice

* ---- BENCH FIXTURE (stands in for ptd_bias until it netlists) ----------------------------
* I_B = Vt_PTAT / RB with RB = 5 rhigh units (w=1u l=10u), as the beta-multiplier's
* n*Ut*ln(K)/RB would give: 1.0 uA at 27 C (tt), proportional to absolute temperature over the
* rhigh spread. Copied once into a diode-connected NMOS unit (vbn) and PMOS unit (vbp).
bptat np 0 v = 0.0747*(temper+273.15)/300.15
vfix np r0 0
xfrb1 r0 r1 0 rhigh w=1e-6 l=10e-6 m=1 b=0
xfrb2 r1 r2 0 rhigh w=1e-6 l=10e-6 m=1 b=0
xfrb3 r2 r3 0 rhigh w=1e-6 l=10e-6 m=1 b=0
xfrb4 r3 r4 0 rhigh w=1e-6 l=10e-6 m=1 b=0
xfrb5 r4 0 0 rhigh w=1e-6 l=10e-6 m=1 b=0
ffn vdda vbn vfix 1
xfmn vbn vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
ffp vbp 0 vfix 1
xfmp vbp vbp vdda vdda sg13_hv_pmos w=2u l=4u ng=1 m=1
* ---- end of bench fixture ---------------------------------------------------------------

vdda vdda 0 {vdd}
vref_src vrs 0 {vdd/2}
rref vrs vref 1k
vaon aon 0 {vdd}
xdut vdda 0 vref vbn vbp vhi vlo aon ptd_window

.control
op
let ib_ua = i(vfix)*1e6
let d_hi_mv = (v(vhi)-v(vref))*1000
let d_lo_mv = (v(vref)-v(vlo))*1000
let d_mv = (d_hi_mv + d_lo_mv)/2
let dvref_mv = (v(vref)-v(vrs))*1000
let ion_ua = -i(vdda)*1e6
echo "ib_ua = $&ib_ua"
echo "d_mv = $&d_mv"
echo "d_hi_mv = $&d_hi_mv"
echo "d_lo_mv = $&d_lo_mv"
echo "dvref_mv = $&dvref_mv"
echo "ion_ua = $&ion_ua"
* aon = 0: window current off (the fixture's own current is taken away)
alter vaon dc = 0
op
let ioff_na = (-i(vdda) - 2*i(vfix))*1e9
let doff_mv = (v(vhi)-v(vlo))*1000
echo "ioff_na = $&ioff_na"
echo "doff_mv = $&doff_mv"
.endc
.end
