* the tester's sequence for the whole-circuit runs (calib, main, power), the IP in xtop
* The deck sets .param t_off (the tester drops EN there at the latest), t_en2 (EN's second rise),
* t_sel (SEL to 1) and clk_free (1: CLK runs through power-down; 0: it stops with EN).

* supplies from zero in 1 us, as the chip powers up; the tester's pin drivers on a rail of their own
vdda VDDA 0 pwl(0 0 1u {vdd})
vddd VDDD 0 pwl(0 0 1u {vddd})
vtst VTST 0 pwl(0 0 1u {vddd})
vref vrefs 0 {vdd/2}
rref vrefs VREF 1k
* the reference's decoupling at the pin, as any board has: 1k x 100p = 100 ns, far under a
* 32 us hold and far over the logic's 5 ns edges. Without it VREF had a few fF behind 1k
* (5 ps), and calib at ss, -40 C, 3.6/1.32 V stopped 'timestep too small' at a code edge
cref VREF 0 100p

* RST_N released at 2 us; SEL and HEAT through the tester's source impedance
vrst rsts 0 pwl(0 0 2u 0 2.005u {vddd})
rrst rsts RST_N 100
vsel sels 0 pwl(0 0 {t_sel} 0 {t_sel + 5n} {vddd})
rsel sels SEL 100
vheat heats 0 0
rheat heats HEAT 100

* EN: raised at 5 us, dropped as soon as the tester sees BUSY fall (or at t_off), raised again at t_en2
vreq1 req1 0 pwl(0 0 5u 0 5.005u 1 {t_off} 1 {t_off + 5n} 0)
vreq2 req2 0 pwl(0 0 {t_en2} 0 {t_en2 + 5n} 1)
varm arm 0 pwl(0 0 4u 0 4.005u 1)
vfree free 0 {clk_free}
atreq [req1 req2 arm free] [dreq1 dreq2 darm dfree] tst_level
atbusy [BUSY] [dbusy] tst_pin
atbusyn dbusy dbusyn tst_inv
atarmn darm dnarm tst_inv
atone dhigh tst_one
atfell dhigh dbusyn null dnarm dfell dfelln tst_flop
aten1 [dreq1 dfelln] den1 tst_and
aten [den1 dreq2] den tst_or
atendrv [den] [en_t] tst_drive
xtben en_b en_t VTST 0 sg13g2_buf_1
ren en_b EN 100

* CLK: 1 MHz straight into the logic (an analog clock would stop the whole analog matrix at every
* edge); it runs on, or stops with EN
vclkc clkc 0 1
atosc clkc dosc tst_osc
atclkon [dfree den] dclkon tst_or
atclk [dosc dclkon] dclk tst_and

.model tst_level adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1n fall_delay=1n)
.model tst_pin adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n)
.model tst_inv d_inverter(rise_delay=1n fall_delay=1n)
.model tst_and d_and(rise_delay=1n fall_delay=1n)
.model tst_or d_or(rise_delay=1n fall_delay=1n)
.model tst_flop d_dff(clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n)
.model tst_one d_pullup
.model tst_drive dac_bridge(out_low=0 out_high={vddd} t_rise=5n t_fall=5n)
.model tst_osc d_osc(cntl_array=[0 2] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=180
+ rise_delay=1e-10 fall_delay=1e-10)
