* calib: N0 with Mhot 3 C above Mref, EN dropped as BUSY falls, then N1 after a 5 C step on Mhot
.include spice/ptd_analog.spice
.include spice/ptd_sense.spice
.include benches/cosim_harness.spice
.model ptd_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ptd_digital"]

* EN up at 5 us, down as BUSY falls, up again at 350 us with SEL = 1; CLK runs throughout
.param t_en2 = 350u t_sel = 345u clk_free = 1
.param dta_hot = 0 dta_ref = 0
.include benches/sequence.inc
xtop VDDA VDDD 0 VREF dclk RST_N EN SEL HEAT BUSY V0 V1
+ N0_7 N0_6 N0_5 N0_4 N0_3 N0_2 N0_1 N0_0 N1_7 N1_6 N1_5 N1_4 N1_3 N1_2 N1_1 N1_0 ptd_cosim

* ngspice re-reads an instance's temperature only when a model changes, so the step alters this one too
.model rnudge r tc1=0
rnudge nnudge 0 rnudge r=1meg

.control
save v(VDDD) v(V0) v(V1) v(BUSY) v(EN) v(N0_7) v(N0_6) v(N0_5) v(N0_4) v(N0_3) v(N0_2) v(N0_1) v(N0_0)
+ v(N1_7) v(N1_6) v(N1_5) v(N1_4) v(N1_3) v(N1_2) v(N1_1) v(N1_0) v(xtop.xana.xsense.out)
set core = xtop.xana.xsense.xcore.
.include benches/fingers.inc
set thot = 3
.include benches/set_mhot.inc

* XSPICE would force trtol to 1; 7 was 1.4 times faster with the same output node
set xtrtol = 7
tran 50n 360u uic

* enable to a valid N0: V0 shows when BUSY falls, before the tester drops EN
meas tran vdd_d find v(VDDD) at = 3u
let half = vdd_d / 2
meas tran t_v0 when v(V0) = $&half rise = 1
meas tran t_en when v(EN) = $&half rise = 1
let t_cal_us = (t_v0 - t_en) * 1e6
echo "t_cal_us = $&t_cal_us"

* codes at the end: N0 kept through the power-down, N1 fresh
set tread = 699u
.include benches/read_pins.inc
.endc
.end
