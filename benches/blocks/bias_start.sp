* bias_start: ptd_bias alone, its start-up after aon's release and after a 10 us VDDA ramp
* Loads on its lines, standing in for those of the whole circuit:
* - ptd_core: the drawn core's own extraction (make extract), codes at 0, so each line sees the
*   gates and wiring that it drives in the core (both DACs' units on vbp among them);
* - ptd_window: its source (2u/4u on vbp, whose drain current is read as the bias current) and its
*   sink (1u/4u on vbn);
* - the two comparators (ptd_comp): the two 1u/4u devices on vbn of each, four in all.
* Only nets are probed: the injector Msi counts as off once its gate node x is below 100 mV.
* CPU: `signoff run signoff/ptd_bias.toml` took 290 s in all (this deck at three corners, DRC,
* LVS and extraction).
.include build/xschem/ptd_bias.spice
.include build/extracted/ptd_core_temps.spice
.param dta_hot = 0 dta_ref = 0

* VDDA at vdd; aon released at 5 us (100 ns edge); supply off at 40 us, then ramped 0 to vdd over
* 10 us from 60 us with aon high (aon follows VDDA)
vdda vdda 0 pwl(0 {vdd} 40u {vdd} 41u 0 60u 0 70u {vdd} 120u {vdd})
vaon aons 0 pwl(0 0 5u 0 5.1u {vdd} 40u {vdd} 41u 0 60u 0 70u {vdd} 120u {vdd})
raon aons aon 2k
caon aon 0 20f
vref_src vrs 0 {vdd/2}
rref vrs vref 1k
vcode code 0 0

xbias vdda 0 aon vg vbn vbp vcn vcp ptd_bias
xcore vdda 0 vref out vg vbn vbp vcn vcp aon code code code code code code code
+ code code code code code code code ptd_core

* the window's source, read as the bias current, and its sink
xwsrc icopy vbp vdda vdda sg13_hv_pmos w=2u l=4u ng=1 m=1
vcopy icopy 0 0
xwsnk vdda vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
* the comparators' four sinks on vbn
xcs1 vdda vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
xcs2 vdda vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
xcs3 vdda vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
xcs4 vdda vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1

.save v(vbp) v(vbn) v(xbias.x) i(vcopy)
.control
tran 20n 120u
let ib = i(vcopy)
let vx = v(xbias.x)

* aon release at 5 us: final at 39 us
meas tran ib1 find ib at=39u
meas tran x1 find vx at=39u
let e1 = abs(ib - ib1)/abs(ib1)
meas tran tlast1 when e1=0.05 cross=last from=5u to=39u
let t1_us = (tlast1 - 5u)*1e6
let x1_mv = x1*1000
if x1 lt 0.1
  echo "t_start_us = $&t1_us"
else
  echo "bias_start: the injector's gate x still at $&x1_mv mV after aon release; no t_start_us"
end
echo "x_aon_mv = $&x1_mv"

* VDDA ramp from 60 us: final at 119 us
meas tran ib2 find ib at=119u
meas tran x2 find vx at=119u
let e2 = abs(ib - ib2)/abs(ib2)
meas tran tlast2 when e2=0.05 cross=last from=60u to=119u
let t2_us = (tlast2 - 60u)*1e6
let x2_mv = x2*1000
if x2 lt 0.1
  echo "t_start_us = $&t2_us"
else
  echo "bias_start: the injector's gate x still at $&x2_mv mV after the VDDA ramp; no t_start_us"
end
echo "x_ramp_mv = $&x2_mv"
let ib_ua = ib2*1e6
echo "ib_final_ua = $&ib_ua"
.endc
.end
