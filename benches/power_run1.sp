* power, run 1: the whole circuit with the logic as RTL in d_cosim, N0 search, power-down, wake
* The tester drops EN and CLK together as BUSY falls (about 338 us), and raises EN again at 380 us
* with SEL = 1. The logic's own cells draw nothing here (run 2 gives them); the buffers that stand
* for its input and output cells sit on vddsw, the tester's drivers on a rail of their own.
.include @HEADER@
.include @NETLIST@
.include @STDCELL@
.param t_off = 1 t_en2 = 380u t_sel = 360u clk_free = 0
.include benches/whole.inc
.model ptd_logic d_cosim simulation="ivlng" sim_args=["@ROOT@/build/rtl/ptd_digital"]

.control
save v(VDDD) v(EN) v(BUSY) v(V0) i(vdda) i(vddd) v(N0_7) v(N0_6) v(N0_5) v(N0_4) v(N0_3) v(N0_2)
+ v(N0_1) v(N0_0) v(N1_7) v(N1_6) v(N1_5) v(N1_4) v(N1_3) v(N1_2) v(N1_1) v(N1_0) v(V1)
+ v(xtop.xana.q7_h) v(xtop.xana.q6_h) v(xtop.xana.q5_h) v(xtop.xana.q4_h) v(xtop.xana.q3_h)
+ v(xtop.xana.q2_h) v(xtop.xana.q1_h) v(xtop.xana.q0_h) v(xtop.xana.v0q_h)
.include benches/whole_start.inc
tran 50n 720u uic

meas tran vdd_d find v(VDDD) at = 3u
let half = vdd_d/2
meas tran t_en_rise when v(EN) = $&half rise = 1
meas tran t_busy_fall when v(BUSY) = $&half fall = 1
meas tran t_en_fall when v(EN) = $&half fall = 1
meas tran t_en_wake when v(EN) = $&half rise = 2

* active: both rails over the N0 search, EN's rise to BUSY's fall
meas tran ia_vdda avg i(vdda) from = t_en_rise to = t_busy_fall
meas tran ia_vddd avg i(vddd) from = t_en_rise to = t_busy_fall
let iact_vdda_ua = -ia_vdda*1e6
let iact_vddd_ua = -ia_vddd*1e6
echo "iact_vdda_ua = $&iact_vdda_ua"
echo "iact_vddd_ua = $&iact_vddd_ua"

* power-down: both rails over its last 10 us; the pins held low from 2 us after EN falls
let pd_from = t_en_wake - 10u
let pd_len_us = (t_en_wake - t_en_fall)*1e6
echo "pd_len_us = $&pd_len_us"
meas tran ip_vdda avg i(vdda) from = $&pd_from to = t_en_wake
meas tran ip_vddd avg i(vddd) from = $&pd_from to = t_en_wake
let ipd_vdda_ua = -ip_vdda*1e6
let ipd_vddd_ua = -ip_vddd*1e6
echo "ipd_vdda_ua = $&ipd_vdda_ua"
echo "ipd_vddd_ua = $&ipd_vddd_ua"
let pins_from = t_en_fall + 2u
let pinmax = 0
foreach pin BUSY V0 V1 N0_7 N0_6 N0_5 N0_4 N0_3 N0_2 N0_1 N0_0 N1_7 N1_6 N1_5 N1_4 N1_3 N1_2 N1_1 N1_0
  meas tran pmax max v($pin) from = $&pins_from to = t_en_wake
  if pmax gt pinmax
    let pinmax = pmax
  end
end
let pins_pd_mv = pinmax*1000
echo "pins_pd_mv = $&pins_pd_mv"

* N0 as ptd_ret holds it in the power-down (VDDA level), and as the pins show it after the wake
let tkeep = t_en_wake - 1u
set hsuf = _h
let n0_kept = 0
let w = 1
foreach k 0 1 2 3 4 5 6 7
  meas tran bk find v(xtop.xana.q$k$hsuf) at = $&tkeep
  let n0_kept = n0_kept + (bk gt vdd_d)*w
  let w = w*2
end
meas tran v0_kept find v(xtop.xana.v0q_h) at = $&tkeep
if n0_kept gt 127
  let n0_kept = n0_kept - 256
end
let v0_kept_bit = v0_kept gt vdd_d
echo "n0_kept = $&n0_kept"
echo "v0_kept = $&v0_kept_bit"
set tread = 719u
.include benches/read_pins.inc
.endc
.end
