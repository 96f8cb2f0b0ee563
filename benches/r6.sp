* r6: EN dropped in the middle of a search; both rails watched for 220 us after it
* The tester drops EN at 100 us, during the search's third trial hold, and CLK stops with it.
* The analog side must be off (both rails below 2 uA) within a few us, as alive_h forces every
* logic-fed shifter low, and both rails must stay at the power-down current from then on.
.param t_off = 100u t_en2 = 1 t_sel = 1 clk_free = 0
.include benches/whole.inc
.model ptd_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ptd_digital"]

.control
save v(VDDD) v(EN) v(BUSY) i(vdda) i(vddd) v(xtop.xana.alive_h) v(xtop.xana.xsense.aonh)
.include benches/whole_start.inc
tran 50n 320u uic

* both rails' current, and the analog side's aon at VDDA level
let itot = -i(vdda) - i(vddd)
meas tran vdd_a find v(VDDD) at = 3u
let half = vdd_a/2
meas tran t_en_fall when v(EN) = $&half fall = 1
meas tran i_before avg itot from = 80u to = 99u
meas tran t_below when itot = 2u fall = last from = 100u to = 320u
let r6_off_us = (t_below - t_en_fall)*1e6
meas tran i_late max itot from = 105u to = 320u
meas tran aon_late max v(xtop.xana.xsense.aonh) from = 105u to = 320u
let i_before_ua = i_before*1e6
let r6_i_late_ua = i_late*1e6
echo "i_before_ua = $&i_before_ua"
echo "r6_off_us = $&r6_off_us"
echo "r6_i_late_ua = $&r6_i_late_ua"
echo "r6_aon_late_v = $&aon_late"
.endc
.end
