* keep_leak: ptd_keep on kit cells, VDDD current in power-down with N0 stored
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/syn/ptd_keep.spice

* ptd_keep alone on VDDD; the stimulus buffers have their own rail
vddd VDDD 0 {vddd}
vdrv VDRV 0 {vddd}

* pins: 1 MHz clock that stops at 60 us, reset, EN with SEL = 0
vclk clks 0 pulse(0 {vddd} 0.5u 5n 5n 0.495u 1u 60)
vrst rsts 0 pwl(0 0 2.2u 0 2.205u {vddd})
ven ens 0 pwl(0 0 5.2u 0 5.205u {vddd} 25.2u {vddd} 25.205u 0)
xbclk CLK clks VDRV 0 sg13g2_buf_1
xbrst RST_N rsts VDRV 0 sg13g2_buf_1
xben EN ens VDRV 0 sg13g2_buf_1
xbsel SEL 0 VDRV 0 sg13g2_buf_1

* ptd_search stand-in: one done with store0 and code 11 (0000_1011) over the edge at 20.5 us
vdone dones 0 pwl(0 0 20.2u 0 20.205u {vddd} 21.2u {vddd} 21.205u 0)
xbdone DONE dones VDRV 0 sg13g2_buf_1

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

.control
set num_threads=1
save i(vddd) v(CLK) v(EN) v(lg_on) v(iso) v(busy) v(v0) v(n0_7) v(n0_6) v(n0_5) v(n0_4) v(n0_3) v(n0_2) v(n0_1) v(n0_0)
tran 5n 90u

* N0 read back after 30 us of clock-stopped power-down
let half = {vddd} / 2
let code = 0
let weight = 1
foreach bit n0_0 n0_1 n0_2 n0_3 n0_4 n0_5 n0_6
  let code = code + weight * (v($bit)[length(v($bit)) - 1] > half)
  let weight = weight * 2
end
let code = code - 128 * (v(n0_7)[length(v(n0_7)) - 1] > half)
let valid = v(v0)[length(v(v0)) - 1] > half
let header = v(lg_on)[length(v(lg_on)) - 1] > half
echo "n0_read = $&code"
echo "v0_read = $&valid"
echo "lg_on_read = $&header"

* leakage only counts with N0 and V0 read back and the header off
meas tran i_clk avg i(vddd) from = 35u to = 55u
meas tran i_stop avg i(vddd) from = 70u to = 90u
if code = 11 & valid = 1 & header = 0
  let ileak_clk_ua = -i_clk * 1e6
  let ileak_ua = -i_stop * 1e6
  echo "ileak_clk_ua = $&ileak_clk_ua"
  echo "ileak_ua = $&ileak_ua"
else
  echo "keep_leak: N0 or V0 not read back, no leakage figure"
end
.endc
.end
