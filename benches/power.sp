* power: supply currents of the whole circuit, logic as synthesised kit cells
.include spice/prithermdiff.spice
.include spice/ptd_analog.spice
.include spice/ptd_core.spice
.include build/syn/ptd_keep.spice
.include build/syn/ptd_search.spice
.include build/xschem/ptd_bias.spice

* the kit cells' flip-flops flipped ahead of their clock edge with trtol 7 (keep_leak, cells_time)
.option trtol=1

* supplies of the IP, measured; the bench's own drivers sit on a rail of their own. Both
* ramp up from zero: the circuit powers up as on the chip, and no DC operating point
* with the analog side off is needed (that one does not converge, see doc/failures.md)
vdda VDDA 0 pwl(0 0 1u {vdd})
vddd VDDD 0 pwl(0 0 1u {vddd})
vbench VB 0 pwl(0 0 1u {vddd})
vref vrefs 0 {vdd/2}
rref vrefs VREF 1k

* pins through kit buffers: 1 MHz clock stopping at 375.5 us (30 cycles after EN falls), reset, EN, SEL = 0
vclk clks 0 pulse(0 {vddd} 0.5u 5n 5n 0.495u 1u 375)
xbclk CLK clks VB 0 sg13g2_buf_1
vrst rsts 0 pwl(0 0 2u 0 2.005u {vddd})
xbrst RST_N rsts VB 0 sg13g2_buf_1
ven ens 0 pwl(0 0 5u 0 5.005u {vddd} 345u {vddd} 345.005u 0)
xben EN ens VB 0 sg13g2_buf_1
xbsel SEL 0 VB 0 sg13g2_buf_1
xbheat HEAT 0 VB 0 sg13g2_buf_1

xdut VDDA VDDD 0 VREF CLK RST_N EN SEL HEAT
+ N0_7 N0_6 N0_5 N0_4 N0_3 N0_2 N0_1 N0_0 N1_7 N1_6 N1_5 N1_4 N1_3 N1_2 N1_1 N1_0 V0 V1 BUSY prithermdiff

* pins read by a tester: a kit buffer on each
xo0 N0r_0 N0_0 VB 0 sg13g2_buf_1
xo1 N0r_1 N0_1 VB 0 sg13g2_buf_1
xo2 N0r_2 N0_2 VB 0 sg13g2_buf_1
xo3 N0r_3 N0_3 VB 0 sg13g2_buf_1
xo4 N0r_4 N0_4 VB 0 sg13g2_buf_1
xo5 N0r_5 N0_5 VB 0 sg13g2_buf_1
xo6 N0r_6 N0_6 VB 0 sg13g2_buf_1
xo7 N0r_7 N0_7 VB 0 sg13g2_buf_1
xov V0r V0 VB 0 sg13g2_buf_1

.control
save i(vdda) i(vddd) v(V0r) v(EN) v(BUSY) v(VDDD)
+ v(N0r_0) v(N0r_1) v(N0r_2) v(N0r_3) v(N0r_4) v(N0r_5) v(N0r_6) v(N0r_7)
alter @n.xdut.xana.xcore.xpair.xmhot.nsg13_hv_nmos[dta] = 3
tran 50n 416u uic
let isup = -(i(vdda) + i(vddd))
meas tran vdd_d find v(VDDD) at = 3u
let half = vdd_d / 2
meas tran t_en when v(EN) = $&half rise = 1
meas tran t_v0 when v(V0r) = $&half rise = 1
meas tran iact avg isup from = $&t_en to = $&t_v0
meas tran ia_vdda avg i(vdda) from = $&t_en to = $&t_v0
meas tran ia_vddd avg i(vddd) from = $&t_en to = $&t_v0
meas tran ipd_clk avg isup from = 355u to = 375u
meas tran ipd_stop avg isup from = 395u to = 415u
meas tran v0_end find v(V0r) at = 415u
meas tran n0_b0 find v(N0r_0) at = 415u
meas tran n0_b1 find v(N0r_1) at = 415u
meas tran n0_b2 find v(N0r_2) at = 415u
meas tran n0_b3 find v(N0r_3) at = 415u
meas tran n0_b4 find v(N0r_4) at = 415u
meas tran n0_b5 find v(N0r_5) at = 415u
meas tran n0_b6 find v(N0r_6) at = 415u
meas tran n0_b7 find v(N0r_7) at = 415u
let n0 = (n0_b0 gt half) * 1 + (n0_b1 gt half) * 2 + (n0_b2 gt half) * 4 + (n0_b3 gt half) * 8 + (n0_b4 gt half) * 16 + (n0_b5 gt half) * 32 + (n0_b6 gt half) * 64 + (n0_b7 gt half) * 128
if n0 gt 127
  let n0 = n0 - 256
end
echo "code_n0 = $&n0"
let ia_vdda_ua = -ia_vdda * 1e6
let ia_vddd_ua = -ia_vddd * 1e6
echo "iact_vdda_ua = $&ia_vdda_ua"
echo "iact_vddd_ua = $&ia_vddd_ua"

* no figure unless N0 came back valid after the power-down
if v0_end gt half
  let iact_ua = iact * 1e6
  let ipd_clk_ua = ipd_clk * 1e6
  let ipd_stop_ua = ipd_stop * 1e6
  echo "iact_ua = $&iact_ua"
  echo "ipd_ua = $&ipd_clk_ua"
  echo "ipd_ua = $&ipd_stop_ua"
end
.endc
.end
