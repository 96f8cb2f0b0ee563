* calib: N0 with Mhot 3 C above Mref, EN dropped as BUSY falls, then N1 after a 5 C step on Mhot
.include spice/ptd_analog.spice
.include spice/ptd_sense.spice
.include benches/cosim_harness.spice
.model ptd_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ptd_digital"]

* EN up at 5 us, down as BUSY falls, up again at 350 us with SEL = 1; CLK runs throughout
.param t_en2 = 350u t_sel = 345u clk_free = 1
.param dta_hot = 0 dta_ref = 0
.include benches/sequence.inc
xtop VDDA VDDD 0 VREF dclk RST_N EN SEL HEAT BUSY V0 V1
+ N0_7 N0_6 N0_5 N0_4 N0_3 N0_2 N0_1 N0_0 N1_7 N1_6 N1_5 N1_4 N1_3 N1_2 N1_1 N1_0 ptd_cosim

* ngspice re-reads an instance's temperature only when a model changes, so the step alters this one too
.model rnudge r tc1=0
rnudge nnudge 0 rnudge r=1meg

.control
save v(VDDD) v(V0) v(V1) v(BUSY) v(EN) v(xtop.xana.xsense.out)
set core = xtop.xana.xsense.xcore.
.include benches/fingers.inc
set thot = 3
.include benches/set_mhot.inc
set xtrtol = 7
tran 50n 60u 0 250n uic
rusage all
meas tran outend find v(xtop.xana.xsense.out) at = 59u
.endc
.end
