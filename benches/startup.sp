* startup: ptd_bias with both DACs (in ptd_core) on its lines, aon release and a 10 us VDDA ramp
.include build/xschem/ptd_bias.spice
.param dta_hot = 0 dta_ref = 0

* VDDA at vdd; aon released at 5 us (100 ns edge); supply off at 40 us, then ramped 0 to vdd over 10 us
* from 60 us with aon high (aon follows VDDA)
vdda vdda 0 pwl(0 {vdd} 40u {vdd} 41u 0 60u 0 70u {vdd} 120u {vdd})
vaon aons 0 pwl(0 0 5u 0 5.1u {vdd} 40u {vdd} 41u 0 60u 0 70u {vdd} 120u {vdd})
raon aons aon 2k
caon aon 0 20f
vref_src vrs 0 {vdd/2}
rref vrs vref 1k

* code 0 at VDDA level
vbits bits 0 0
rp6 bits p6 2k
rp5 bits p5 2k
rp4 bits p4 2k
rp3 bits p3 2k
rp2 bits p2 2k
rp1 bits p1 2k
rp0 bits p0 2k
rm6 bits m6 2k
rm5 bits m5 2k
rm4 bits m4 2k
rm3 bits m3 2k
rm2 bits m2 2k
rm1 bits m1 2k
rm0 bits m0 2k

xbias vdda 0 aon vg vbn vbp vcn vcp ptd_bias
xcore vdda 0 vref out vg vbn vbp vcn vcp aon p6 p5 p4 p3 p2 p1 p0
+ m6 m5 m4 m3 m2 m1 m0 ptd_core

* window and comparators' share of vbn, vbp: one PMOS unit, read as the bias current
xcopy icopy vbp vdda vdda sg13_hv_pmos w=2u l=4u ng=1 m=1
vcopy icopy 0 0

* the start-up injector's current, read from nets, which keep their names once ptd_bias is
* extracted (its devices do not): a replica of XMsi, the same kit device and size with no
* mismatch draw of its own, whose gate and drain are the injector's gate x and drain vbc, copied
* by unity buffers that load neither node; its channel current is the injector's
exg xig 0 xbias.x 0 1
exd xid 0 xbias.vbc 0 1
xinj xid xig 0 0 sg13_hv_nmos w=0.3u l=2u ng=1 m=1 mm_ok=0

.save v(vbp) v(vbn) v(out) i(vcopy) @n.xinj.nsg13_hv_nmos[ids]
.control
tran 20n 120u
let ib = i(vcopy)
let inj = @n.xinj.nsg13_hv_nmos[ids]

* aon release at 5 us: final at 39 us
meas tran ib1 find ib at=39u
meas tran inj1 find inj at=39u
let e1 = abs(ib - ib1)/abs(ib1)
meas tran tlast1 when e1=0.05 cross=last from=5u to=39u
let t1_us = (tlast1 - 5u)*1e6
let r1 = abs(inj1/ib1)
if r1 < 0.01
  echo "t_start_us = $&t1_us"
else
  echo "startup: injector still at $&r1 of the bias current after aon release; no t_start_us"
end
echo "inj_ratio_aon = $&r1"

* VDDA ramp from 60 us: final at 119 us
meas tran ib2 find ib at=119u
meas tran inj2 find inj at=119u
let e2 = abs(ib - ib2)/abs(ib2)
meas tran tlast2 when e2=0.05 cross=last from=60u to=119u
let t2_us = (tlast2 - 60u)*1e6
let r2 = abs(inj2/ib2)
if r2 < 0.01
  echo "t_start_us = $&t2_us"
else
  echo "startup: injector still at $&r2 of the bias current after the VDDA ramp; no t_start_us"
end
echo "inj_ratio_ramp = $&r2"
let ib_ua = ib2*1e6
echo "ib_final_ua = $&ib_ua"
.endc
.end
