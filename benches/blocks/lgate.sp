* lgate: ptd_lgate's drop with the search logic as a load (DC and clock-edge charge at 1 MHz),
* its wake time, and the off state (gate at VDDA, vddsw clamped)
.include build/xschem/ptd_lgate.spice
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
von on 0 dc {vdd} pwl(0 0 1u 0 1.01u {vdd})
xg vdda vddd 0 on vddsw ptd_lgate
* load estimate for ptd_search (about 30 flip-flops, 150 gates of sg13g2 cells): 20 uA average,
* the top of the 5-20 uA range, plus 0.2 pC drawn at each clock edge (1 MHz, two edges a period)
iload vddsw 0 dc 20u
iedge vddsw 0 dc 0 pulse(0 200u 3u 0.2n 0.2n 0.8n 0.5u)
.control
op
let drop_dc_mv = (v(vddd) - v(vddsw))*1000
echo "drop_dc_mv = $&drop_dc_mv"
let th = v(vddd)*0.9
set th = $&th
* the transient starts from the off state (its op takes the dc value) and wakes at 1 us
alter von dc = 0
tran 1n 8u
let vd = v(vddd) - v(vddsw)
meas tran drop_avg avg vd from=4u to=8u
meas tran droop max vd from=4u to=8u
let drop_mv = drop_avg*1000
let droop_mv = droop*1000
echo "drop_mv = $&drop_mv"
echo "droop_mv = $&droop_mv"
meas tran t_on when v(vddsw)=$th rise=1
let wake_ns = (t_on - 1u)*1e9
echo "wake_ns = $&wake_ns"
* off: on = 0, no load current
alter von dc = 0
alter iload dc = 0
alter iedge dc = 0
op
let off_vddsw_mv = v(vddsw)*1000
let off_iddd_na = abs(i(vddd))*1e9
let off_idda_na = abs(i(vdda))*1e9
echo "off_vddsw_mv = $&off_vddsw_mv"
echo "off_iddd_na = $&off_iddd_na"
echo "off_idda_na = $&off_idda_na"
.endc
.end
