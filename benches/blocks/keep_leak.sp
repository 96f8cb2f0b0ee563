* keep_leak: ptd_keep on kit cells, VDDD current in power-down with N0 stored
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/syn/ptd_keep.spice

* ptd_keep alone on VDDD; the stimulus buffers have their own rail
vddd VDDD 0 {vddd}
vdrv VDRV 0 {vddd}

* pins through 1k into kit buffers: 1 MHz clock that stops at 25 us, reset, EN with SEL = 0
vclk clks 0 pulse(0 {vddd} 0.5u 20n 20n 0.48u 1u 25)
vrst rsts 0 pwl(0 0 1.2u 0 1.22u {vddd})
ven ens 0 pwl(0 0 2.2u 0 2.22u {vddd} 14.2u {vddd} 14.22u 0)
rclk clks clkr 1k
rrst rsts rstr 1k
ren ens enr 1k
xbclk CLK clkr VDRV 0 sg13g2_buf_1
xbrst RST_N rstr VDRV 0 sg13g2_buf_1
xben EN enr VDRV 0 sg13g2_buf_1
xbsel SEL 0 VDRV 0 sg13g2_buf_1

* ptd_search stand-in: one done with store0 and code 11 (0000_1011) over the edge at 12.5 us
vdone dones 0 pwl(0 0 12.2u 0 12.22u {vddd} 13.2u {vddd} 13.22u 0)
rdone dones doner 1k
xbdone DONE doner VDRV 0 sg13g2_buf_1

* Every other ptd_search output sits at 0 V: that block is off in power-down.
xdut VDDD 0 CLK RST_N EN SEL DONE
+ 0 0 0 0 DONE 0 DONE DONE
+ DONE 0 0
+ 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ srst_n start sel_q iso lg_on n0_7 n0_6 n0_5 n0_4 n0_3 n0_2 n0_1 n0_0 v0
+ aon pos_6 pos_5 pos_4 pos_3 pos_2 pos_1 pos_0 neg_6 neg_5 neg_4 neg_3 neg_2 neg_1 neg_0 busy
+ n1_7 n1_6 n1_5 n1_4 n1_3 n1_2 n1_1 n1_0 v1 ptd_keep

* With the default trtol, a 50 ns step let Newton flip several flops at once on a
* clock edge at ff_hot; trtol=1 keeps the state.
.option trtol=1

.control
set num_threads=1
save i(vddd) v(VDDD) v(lg_on) v(busy) v(v0) v(n0_7) v(n0_6) v(n0_5) v(n0_4) v(n0_3) v(n0_2) v(n0_1) v(n0_0)
tran 50n 38u

* N0 read back at the end, after 13 us with the clock stopped
meas tran vdd_d find v(VDDD) at = 1u
let half = vdd_d / 2
let last = length(time) - 1
let code = 0
let weight = 1
foreach bit n0_0 n0_1 n0_2 n0_3 n0_4 n0_5 n0_6
  let code = code + weight * (v($bit)[last] gt half)
  let weight = weight * 2
end
let code = code - 128 * (v(n0_7)[last] gt half)
let valid = v(v0)[last] gt half
let header = v(lg_on)[last] gt half
meas tran busy_mid find v(busy) at = 11u
echo "n0_read = $&code"
echo "v0_read = $&valid"
echo "lg_on_read = $&header"

* leakage counts only with N0 and V0 read back, the header off and BUSY seen
meas tran i_clk avg i(vddd) from = 18u to = 24u
meas tran i_stop avg i(vddd) from = 28u to = 38u
if code eq 11 and valid eq 1 and header eq 0 and busy_mid gt half
  let ileak_clk_ua = -i_clk * 1e6
  let ileak_ua = -i_stop * 1e6
  echo "ileak_clk_ua = $&ileak_clk_ua"
  echo "ileak_ua = $&ileak_ua"
else
  echo "keep_leak: N0, V0 or BUSY not as driven, no leakage figure"
end
.endc
.end
