* shifters: ptd_lsup and ptd_lsdn in a loop (a -> lsup -> lsdn), at VDDA 3.6 V and at the corner's
* VDDA; static currents in both states; VDDA ramped with VDDD at 0 (lsup driving the heater); a
* logic-fed lsup whose input rail collapses after a high (R6); ptd_lsdn with its supply at 0
* CPU time: 44 s at tt (signoff sim, one thread), most of it the 1.1 ms VDDA ramp
.include build/xschem/ptd_lsup.spice
.include build/xschem/ptd_lsdn.spice
.include build/xschem/ptd_heater.spice
.include build/xschem/ptd_lgate.spice

vdda vdda 0 3.6
vddd vddd 0 {vddd}
* the corner's VDDA, read by the control block
vcorner vc 0 {vdd}
* logic input through a real source impedance (a gate's output resistance)
va as 0 dc 0 pulse(0 {vddd} 5u 2n 2n 10u 20u)
ra as a 2k
xup vdda vddd 0 a vdda yh ptd_lsup
xdn vdda vddd 0 yh y ptd_lsdn
* yh drives a DAC switch's or a block's hv gates in use: about 20 fF; y a logic input, 5 fF
cyh yh 0 20f
cy y 0 5f

* finding 7: a second VDDA domain ramped from 0 with its VDDD at 0; lsup drives the heater
vdda2 vdda2 0 pwl(0 0 10u 3.6)
xup2 vdda2 0 0 0 vdda2 en2 ptd_lsup
xh2 vdda2 0 en2 ptd_heater
* the same with a 1 ms ramp
vdda3 vdda3 0 pwl(0 0 1m 3.6)
xup3 vdda3 0 0 0 vdda3 en3 ptd_lsup
xh3 vdda3 0 en3 ptd_heater

* R6: a logic output held high (a kit buffer on vddsw) into a logic-fed lsup; EN's copy falls at
* 10 us, ptd_lgate drops alive_h and collapses vddsw. xr6o is the same shifter with alive_h tied
* high, as the shifters were before alive_h, for comparison
vdda6 vdda6 0 {vdd}
ven6 en6s 0 pwl(0 0 2u 0 2.002u {vdd} 10u {vdd} 10.002u 0)
ren6 en6s en6 2k
xg6 vdda6 vddd 0 en6 vsw6 por6 alive6 hold6 ptd_lgate
xb6 a6 vddd vsw6 0 sg13g2_buf_1
* xr6 on its own VDDA, for a logic-fed shifter's current in power-down
vdda6r vdda6r 0 {vdd}
xr6 vdda6r vsw6 0 a6 alive6 y6 ptd_lsup
cy6 y6 0 20f
xr6o vdda6 vsw6 0 a6 vdda6 y6o ptd_lsup
cy6o y6o 0 20f

* ptd_lsdn with its supply (vddsw in use) at 0 and a = VDDA: a is a gate only
vdead dead 0 0
xdn0 vdda dead 0 vdda ydead ptd_lsdn

* trtol 1 (ngspice's default is 7; the whole-circuit decks run at 1, which XSPICE sets): with 7,
* ngspice stepped into ptd_det's comparator decision, timer or latch edge with steps of 5 to 50 ns
* and stopped 'timestep too small' there in about 1 run in 6, or flipped a ptd_ret latch with no
* input moving; at 1 every such run went through (doc/failures.md, rail detector attempt 4)
.option trtol=1
.control
* ---- static currents at VDDA 3.6 V, a = 0 and a = 1 (the ramped domains are at 0 here)
op
let vdv = v(vddd)
set vdv = $&vdv
let vcv = v(vc)
set vcv = $&vcv
let iq = (abs(i(vdda)) + abs(i(vddd)))*1e9
echo "iq_a0_na = $&iq"
alter va dc = $vdv
op
let iq = (abs(i(vdda)) + abs(i(vddd)))*1e9
echo "iq_a1_na = $&iq"
alter va dc = 0
* ---- function, VDDA 3.6 V; the finding-7 ramp of vdda2 runs in the same transient
tran 50n 45u
let th = $vdv/2
set th = $&th
meas tran up_rise trig v(a) val=$th rise=1 targ v(yh) val=1.8 rise=1
meas tran up_fall trig v(a) val=$th fall=1 targ v(yh) val=1.8 fall=1
meas tran dn_rise trig v(yh) val=1.8 rise=1 targ v(y) val=$th rise=1
meas tran dn_fall trig v(yh) val=1.8 fall=1 targ v(y) val=$th fall=1
meas tran yh_hi find v(yh) at=14u
meas tran yh_lo find v(yh) at=24u
meas tran y_hi find v(y) at=14u
meas tran y_lo find v(y) at=24u
let up_ns = max(up_rise, up_fall)*1e9
let dn_ns = max(dn_rise, dn_fall)*1e9
echo "lsup_tpd_ns = $&up_ns"
echo "lsdn_tpd_ns = $&dn_ns"
meas tran f7_y_max_v max v(en2) from=0 to=45u
let f7i = -i(vdda2)
meas tran f7_imax max f7i from=0 to=45u
let f7_ivdda_max_ua = f7_imax*1e6
echo "f7_ivdda_max_ua = $&f7_ivdda_max_ua"
meas tran f7_i_end find f7i at=40u
let f7_ivdda_end_na = f7_i_end*1e9
echo "f7_ivdda_end_na = $&f7_ivdda_end_na"
* ---- R6: y low within 1 us of EN's copy falling, and low while the rail is dead
let ha6 = v(vdda6)[0]/2
let tenth6 = v(vdda6)[0]/10
set ha6 = $&ha6
set tenth6 = $&tenth6
meas tran r6_t_en when v(en6s)=$ha6 fall=1
meas tran r6_t_y when v(y6)=$tenth6 fall=1
let r6_fall_ns = (r6_t_y - r6_t_en)*1e9
echo "r6_fall_ns = $&r6_fall_ns"
meas tran r6_y_late_v max v(y6) from=11u to=45u
meas tran r6_old_y_v find v(y6o) at=45u
meas tran r6_y_awake_v find v(y6) at=9u
meas tran r6_i avg i(vdda6r) from=30u to=45u
let lsup_pd_vdda_na = -r6_i*1e9
echo "lsup_pd_vdda_na = $&lsup_pd_vdda_na"
meas tran dead_i avg i(vdead) from=30u to=45u
let lsdn_dead_pa = abs(dead_i)*1e12
echo "lsdn_dead_pa = $&lsdn_dead_pa"
meas tran lsdn_dead_y_v max v(ydead) from=30u to=45u
* ---- function at the corner's VDDA
alter vdda dc = $vcv
tran 50n 30u
meas tran upc_rise trig v(a) val=$th rise=1 targ v(yh) val=$vcv/2 rise=1
meas tran upc_fall trig v(a) val=$th fall=1 targ v(yh) val=$vcv/2 fall=1
let upc_ns = max(upc_rise, upc_fall)*1e9
echo "lsup_tpd_vdd_ns = $&upc_ns"
* ---- finding 7 with a slow ramp: VDDA over 1 ms, VDDD at 0
tran 200n 1.1m
meas tran f7_slow_y_max_v max v(en3) from=0 to=1.1m
let f7s = -i(vdda3)
meas tran f7s_imax max f7s from=0 to=1.1m
let f7_slow_ivdda_max_ua = f7s_imax*1e6
echo "f7_slow_ivdda_max_ua = $&f7_slow_ivdda_max_ua"
meas tran f7_slow_i_end find f7s at=1.05m
let f7_slow_ivdda_end_na = f7_slow_i_end*1e9
echo "f7_slow_ivdda_end_na = $&f7_slow_ivdda_end_na"
.endc
.end
