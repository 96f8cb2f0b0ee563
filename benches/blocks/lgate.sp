* lgate: ptd_lgate waking the logic rail from the EN pin and dropping it again, with the search's
* estimated load, the output-pin clamps on hold_h, por_n's delay and edge, the cell's VDDA current
* awake and in power-down, and vddsw's detection threshold (ptd_det against its own 1.00 V)
* CPU time: 8 s at tt (signoff sim, one thread)
.include build/xschem/ptd_lgate.spice
.include build/xschem/ptd_lsup.spice
.include build/xschem/ptd_clamp.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* the cell's own VDDD and VDDA, so that its power-down currents are read apart from the shifters
vddg vddg 0 {vddd}

* EN pin from the tester through a kit buffer on the bench's rail; its shifter takes its input
* stage from VDDD and has alive_h tied to VDDA, as the pins' shifters do
ven enp 0 pwl(0 0 2u 0 2.002u {vddd} 14u {vddd} 14.002u 0)
xben EN enp vddd 0 sg13g2_buf_1
xlsen vdda vddd 0 EN vdda en_h ptd_lsup
vddag vddag 0 {vdd}
xg vddag vddg 0 en_h vddsw por_n alive_h hold_h ptd_lgate

* logic load while the rail is up: 20 uA average, the top of the search's 5-20 uA estimate, and
* 0.2 pC at each clock edge (1 MHz, two edges a period); it draws only while the logic runs
iload vddsw 0 pwl(0 0 3u 0 3.1u 20u 13.9u 20u 14u 0)
iedge vddsw 0 pulse(0 200u 4u 0.2n 0.2n 0.8n 0.5u 19)
* por_n drives the reset pins of about 40 flip-flops (2 fF each) and their wire
cpor por_n 0 80f
* alive_h drives 24 logic-fed up-shifters and ptd_ret's write gates: one shifter on transistors,
* the others as their gate capacitance (9 fF each from one shifter's input charge at tt, MNa
* 6u/0.45u and the alive_h inverter), with margin
xlsl vdda vddsw 0 0 alive_h yl ptd_lsup
cal alive_h 0 260f

* the 19 output pins: each a kit buffer on vddsw driving high, a pin load and a clamp on hold_h
.subckt pin vddsw hold_h
xb p vddsw vddsw 0 sg13g2_buf_1
cp p 0 200f
xc 0 hold_h p ptd_clamp
.ends
xp0 vddsw hold_h pin
xp1 vddsw hold_h pin
xp2 vddsw hold_h pin
xp3 vddsw hold_h pin
xp4 vddsw hold_h pin
xp5 vddsw hold_h pin
xp6 vddsw hold_h pin
xp7 vddsw hold_h pin
xp8 vddsw hold_h pin
xp9 vddsw hold_h pin
xp10 vddsw hold_h pin
xp11 vddsw hold_h pin
xp12 vddsw hold_h pin
xp13 vddsw hold_h pin
xp14 vddsw hold_h pin
xp15 vddsw hold_h pin
xp16 vddsw hold_h pin
xp17 vddsw hold_h pin
xp18 vddsw hold_h pin

* detection threshold: a second cell woken under a resistive load that falls slowly from 50 Ohm to
* nothing, so that vddsw creeps up to VDDD; vddsw is read where por_n rises
ven2 en2 0 pwl(0 0 2u 0 2.01u {vdd})
xg2 vdda vddd 0 en2 vsw2 por2 alive2 hold2 ptd_lgate
vgl gl 0 pwl(0 0.02 2u 0.02 32u 0)
bload vsw2 0 i = v(vsw2)*v(gl)
cpor2 por2 0 80f

* trtol 1 (ngspice's default is 7; the whole-circuit decks run at 1, which XSPICE sets): with 7,
* ngspice stepped into ptd_det's comparator decision, timer or latch edge with steps of 5 to 50 ns
* and stopped 'timestep too small' there in about 1 run in 6, or flipped a ptd_ret latch with no
* input moving; at 1 every such run went through (doc/failures.md, rail detector attempt 4)
.option trtol=1
.control
save vdda vddd vddsw por_n alive_h hold_h enp en_h xp0.p xp9.p xp18.p vsw2 por2 i(vddg) i(vddag)
tran 20n 40u
let hdv = v(vddd)[0]/2
let hav = v(vdda)[0]/2
set hd = $&hdv
set ha = $&hav

* header drop with the load, over 10 clocks
let vd = v(vddd) - v(vddsw)
meas tran drop_avg avg vd from=4u to=13.9u
meas tran droop max vd from=4u to=13.9u
let drop_mv = drop_avg*1000
let droop_mv = droop*1000
echo "drop_mv = $&drop_mv"
echo "droop_mv = $&droop_mv"

* wake: por_n, then alive_h
meas tran t_en when v(enp)=$hd rise=1
meas tran t_por when v(por_n)=$hd rise=1
meas tran t_alive when v(alive_h)=$ha rise=1
let wake_ns = (t_alive - t_en)*1e9
let por_lead_ns = (t_alive - t_por)*1e9
echo "wake_ns = $&wake_ns"
echo "por_lead_ns = $&por_lead_ns"

* por_n: its delay after EN's rise (the detector's reference, timer and comparator) and its
* 10-90 % edge into the reset pins' load, between levels taken from vddsw as por_n crosses half
let por_delay_us = (t_por - t_en)*1e6
echo "por_delay_us = $&por_delay_us"
meas tran sw_por find v(vddsw) when v(por_n)=$hd rise=1
let p10v = 0.1*sw_por
let p90v = 0.9*sw_por
set p10 = $&p10v
set p90 = $&p90v
meas tran t_p10 when v(por_n)=$p10 rise=1
meas tran t_p90 when v(por_n)=$p90 rise=1
let por_edge_ns = (t_p90 - t_p10)*1e9
echo "por_edge_ns = $&por_edge_ns"

* the cell's VDDA current while awake (the detector's reference, comparator and timer), once
* por_n is out and before EN falls
meas tran iaw_a avg i(vddag) from=8u to=13u
let iawake_vdda_ua = -iaw_a*1e6
echo "iawake_vdda_ua = $&iawake_vdda_ua"

* power-down: alive_h at once with EN, then the rail
meas tran t_enf when v(enp)=$hd fall=1
meas tran t_alivef when v(alive_h)=$ha fall=1
meas tran t_swf when v(vddsw)=0.1 fall=1
let alive_fall_ns = (t_alivef - t_enf)*1e9
let rail_fall_ns = (t_swf - t_enf)*1e9
echo "alive_fall_ns = $&alive_fall_ns"
echo "rail_fall_ns = $&rail_fall_ns"

* pins: driven high while awake, held low in power-down
meas tran pin0 find v(xp0.p) at=13u
meas tran pin9 find v(xp9.p) at=13u
meas tran pin18 find v(xp18.p) at=13u
meas tran sw13 find v(vddsw) at=13u
let pin_high_pct = min(min(pin0, pin9), pin18)/sw13*100
echo "pin_high_pct = $&pin_high_pct"
meas tran pd0 max v(xp0.p) from=15u to=40u
meas tran pd18 max v(xp18.p) from=15u to=40u
let pin_pd_mv = max(pd0, pd18)*1000
echo "pin_pd_mv = $&pin_pd_mv"

* the cell's currents in power-down, after the rail has collapsed
meas tran ipd_g avg i(vddg) from=30u to=40u
meas tran ipd_a avg i(vddag) from=30u to=40u
let ipd_vddd_na = -ipd_g*1e9
let ipd_vdda_na = -ipd_a*1e9
echo "ipd_vddd_na = $&ipd_vddd_na"
echo "ipd_vdda_na = $&ipd_vdda_na"

* detection threshold
meas tran det_v find v(vsw2) when v(por2)=$hd rise=1
let det_pct = det_v/v(vddd)[0]*100
echo "det_pct = $&det_pct"
.endc
.end
