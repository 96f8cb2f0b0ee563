* cells_time: ptd_keep and ptd_search on kit cells for 20 us of a wake and search start
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/syn/ptd_keep.spice
.include build/syn/ptd_search.spice

* ptd_search sits straight on VDDD here: no header, its rail is always up
vddd VDDD 0 {vddd}
vdrv VDRV 0 {vddd}

* pins through 1k into kit buffers: 1 MHz clock, reset, EN with SEL = 0
vclk clks 0 pulse(0 {vddd} 0.5u 20n 20n 0.48u 1u)
vrst rsts 0 pwl(0 0 1.2u 0 1.22u {vddd})
ven ens 0 pwl(0 0 2.2u 0 2.22u {vddd})
rclk clks clkr 1k
cclk clkr 0 10f
rrst rsts rstr 1k
ren ens enr 1k
xbclk CLK clkr VDRV 0 sg13g2_buf_1
xbrst RST_N rstr VDRV 0 sg13g2_buf_1
xben EN enr VDRV 0 sg13g2_buf_1
xbsel SEL 0 VDRV 0 sg13g2_buf_1

* comparators: output inside the window (both high)
xbhi HI_N VDRV VDRV 0 sg13g2_buf_1
xblo LO_N VDRV VDRV 0 sg13g2_buf_1

xkeep VDDD 0 CLK RST_N EN SEL s_done
+ s_code_7 s_code_6 s_code_5 s_code_4 s_code_3 s_code_2 s_code_1 s_code_0
+ s_store0 s_aon s_busy
+ s_pos_6 s_pos_5 s_pos_4 s_pos_3 s_pos_2 s_pos_1 s_pos_0
+ s_neg_6 s_neg_5 s_neg_4 s_neg_3 s_neg_2 s_neg_1 s_neg_0
+ s_n1_7 s_n1_6 s_n1_5 s_n1_4 s_n1_3 s_n1_2 s_n1_1 s_n1_0 s_v1
+ srst_n start sel_q iso lg_on
+ N0_7 N0_6 N0_5 N0_4 N0_3 N0_2 N0_1 N0_0 V0
+ AON POS_6 POS_5 POS_4 POS_3 POS_2 POS_1 POS_0 NEG_6 NEG_5 NEG_4 NEG_3 NEG_2 NEG_1 NEG_0 BUSY
+ N1_7 N1_6 N1_5 N1_4 N1_3 N1_2 N1_1 N1_0 V1 ptd_keep

xsearch VDDD 0 CLK srst_n start sel_q HI_N LO_N
+ s_pos_6 s_pos_5 s_pos_4 s_pos_3 s_pos_2 s_pos_1 s_pos_0
+ s_neg_6 s_neg_5 s_neg_4 s_neg_3 s_neg_2 s_neg_1 s_neg_0
+ s_aon s_busy s_done
+ s_code_7 s_code_6 s_code_5 s_code_4 s_code_3 s_code_2 s_code_1 s_code_0
+ s_store0 s_n1_7 s_n1_6 s_n1_5 s_n1_4 s_n1_3 s_n1_2 s_n1_1 s_n1_0 s_v1 ptd_search

* see keep_leak.sp: trtol=1 keeps the flops' state across the clock edges. Without
* cclk the clock's falling edge at clkr stopped the run with 'timestep too small',
* and with it a 50 ns step still stopped at 5.5 us; 10 ns passed the first 6 us.
.option trtol=1

.control
set num_threads=1
save v(VDDD) v(AON) v(BUSY) v(lg_on) v(start) i(vddd)
tran 10n 20u

* the search must have started: header on, BUSY and AON high at 20 us
meas tran vdd_d find v(VDDD) at = 1u
let half = vdd_d / 2
let last = length(time) - 1
let started = (v(AON)[last] gt half) and (v(BUSY)[last] gt half) and (v(lg_on)[last] gt half)
meas tran t_start when v(start) = half rise = 1
meas tran i_avg avg i(vddd) from = 12u to = 20u
let idd_search_ua = -i_avg * 1e6
echo "search_started = $&started"
echo "idd_search_ua = $&idd_search_ua"
.endc
.end
