* calib: N0 with Mhot 3 C above Mref, then N1 after a 5 C step on Mhot, at every corner
.include spice/ptd_analog.spice
.include spice/ptd_core.spice
.include benches/cosim_harness.spice
.include build/xschem/ptd_bias.spice

.model ptd_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ptd_digital"]

* supplies, VREF through its source impedance
* supplies ramp up from zero: the circuit powers up as on the chip, and no DC operating point
* with the analog side off is needed (that one does not converge, see doc/failures.md)
vdda VDDA 0 pwl(0 0 1u {vdd})
vddd VDDD 0 pwl(0 0 1u {vddd})
vref vrefs 0 {vdd/2}
rref vrefs VREF 1k

* pins: 1 MHz clock, reset, enable with SEL, heater off
vclk clks 0 pulse(0 {vddd} 0.5u 5n 5n 0.495u 1u)
rclk clks CLK 100
vrst rsts 0 pwl(0 0 2u 0 2.005u {vddd})
rrst rsts RST_N 100
* EN: up at 5 us (N0), down at 345 us for 5 us, up at 350 us (N1)
ven ens 0 pwl(0 0 5u 0 5.005u {vddd} 345u {vddd} 345.005u 0 350u 0 350.005u {vddd})
ren ens EN 100
vsel sels 0 pwl(0 0 347u 0 347.005u {vddd})
rsel sels SEL 100
vheat HEAT 0 0

xtop VDDA VDDD 0 VREF CLK RST_N EN SEL HEAT BUSY V0 V1
+ N0_7 N0_6 N0_5 N0_4 N0_3 N0_2 N0_1 N0_0 N1_7 N1_6 N1_5 N1_4 N1_3 N1_2 N1_1 N1_0 ptd_cosim

* ngspice re-reads an instance's temperature only when a model changes, so the step alters this one too
.model rnudge r tc1=0
rnudge nnudge 0 rnudge r=1meg

.control
save v(VDDD) v(V0) v(V1) v(BUSY) v(EN) v(N0_7) v(N0_6) v(N0_5) v(N0_4) v(N0_3) v(N0_2) v(N0_1) v(N0_0)
+ v(N1_7) v(N1_6) v(N1_5) v(N1_4) v(N1_3) v(N1_2) v(N1_1) v(N1_0) v(xtop.xana.out)
alter @n.xtop.xana.xcore.xpair.xmhot.nsg13_hv_nmos[dta] = 3

* XSPICE would force trtol to 1. With 7 the run is 1.4 times faster, and the first 40 us gave the
* same output node within 1 uV; looser tolerances than reltol 1e-4 stopped on 'timestep too small'.
set xtrtol = 7
stop when time = 347u
tran 50n 700u uic
alter @n.xtop.xana.xcore.xpair.xmhot.nsg13_hv_nmos[dta] = 8
altermod rnudge tc1=0
print @n.xtop.xana.xcore.xpair.xmhot.nsg13_hv_nmos[dta]
resume

meas tran vdd_d find v(VDDD) at = 3u
let half = vdd_d / 2
meas tran t_v0 when v(V0) = $&half rise = 1
meas tran t_en when v(EN) = $&half rise = 1
let t_cal_us = (t_v0 - t_en) * 1e6
echo "t_cal_us = $&t_cal_us"

* codes at the end: N0 kept, N1 fresh, both flagged valid
meas tran v0_end find v(V0) at = 699u
meas tran v1_end find v(V1) at = 699u
meas tran n0_b0 find v(N0_0) at = 699u
meas tran n0_b1 find v(N0_1) at = 699u
meas tran n0_b2 find v(N0_2) at = 699u
meas tran n0_b3 find v(N0_3) at = 699u
meas tran n0_b4 find v(N0_4) at = 699u
meas tran n0_b5 find v(N0_5) at = 699u
meas tran n0_b6 find v(N0_6) at = 699u
meas tran n0_b7 find v(N0_7) at = 699u
meas tran n1_b0 find v(N1_0) at = 699u
meas tran n1_b1 find v(N1_1) at = 699u
meas tran n1_b2 find v(N1_2) at = 699u
meas tran n1_b3 find v(N1_3) at = 699u
meas tran n1_b4 find v(N1_4) at = 699u
meas tran n1_b5 find v(N1_5) at = 699u
meas tran n1_b6 find v(N1_6) at = 699u
meas tran n1_b7 find v(N1_7) at = 699u
let thr = vdd_d / 2
let n0 = (n0_b0 gt thr) * 1 + (n0_b1 gt thr) * 2 + (n0_b2 gt thr) * 4 + (n0_b3 gt thr) * 8 + (n0_b4 gt thr) * 16 + (n0_b5 gt thr) * 32 + (n0_b6 gt thr) * 64 + (n0_b7 gt thr) * 128
if n0 gt 127
  let n0 = n0 - 256
end
let n1 = (n1_b0 gt thr) * 1 + (n1_b1 gt thr) * 2 + (n1_b2 gt thr) * 4 + (n1_b3 gt thr) * 8 + (n1_b4 gt thr) * 16 + (n1_b5 gt thr) * 32 + (n1_b6 gt thr) * 64 + (n1_b7 gt thr) * 128
if n1 gt 127
  let n1 = n1 - 256
end
echo "code_n0 = $&n0"
echo "code_n1 = $&n1"
if v0_end gt thr
  if v1_end gt thr
    let dt_codes = n1 - n0
    echo "dt_codes = $&dt_codes"
  end
end
.endc
.end
