* calib: N0 with Mhot 3 C above Mref, EN dropped as BUSY falls, then N1 after a 5 C step on Mhot
* EN up at 5 us, down as BUSY falls, up again at 350 us with SEL = 1; CLK runs throughout
.param t_off = 1 t_en2 = 350u t_sel = 345u clk_free = 1
.include benches/whole.inc
.model ptd_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ptd_digital"]

.control
save v(VDDD) v(V0) v(V1) v(BUSY) v(EN) v(N0_7) v(N0_6) v(N0_5) v(N0_4) v(N0_3) v(N0_2) v(N0_1) v(N0_0)
+ v(N1_7) v(N1_6) v(N1_5) v(N1_4) v(N1_3) v(N1_2) v(N1_1) v(N1_0) v(xtop.xana.xsense.out)
.include benches/whole_start.inc
stop when time = 347u
tran 50n 700u uic
.include benches/whole_step.inc
resume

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
