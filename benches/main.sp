* main: the tester's sequence at typical: N0, EN dropped as BUSY falls, about 100 us of power-down
* with N0 kept and CLK running, wake with SEL = 1, N1 after a 5 C step on Mhot
* EN up at 5 us, down as BUSY falls (about 338 us), up again at 445 us with SEL = 1; CLK runs throughout
.param t_off = 1 t_en2 = 445u t_sel = 400u clk_free = 1
.include benches/whole.inc
.model ptd_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ptd_digital"]

.control
save v(VDDD) v(V0) v(V1) v(BUSY) v(EN) v(N0_7) v(N0_6) v(N0_5) v(N0_4) v(N0_3) v(N0_2) v(N0_1) v(N0_0)
+ v(N1_7) v(N1_6) v(N1_5) v(N1_4) v(N1_3) v(N1_2) v(N1_1) v(N1_0) v(xtop.xana.xsense.out)
.include benches/whole_start.inc
stop when time = 400u
tran 50n 800u uic
.include benches/whole_step.inc
resume

* codes at the end: N0 kept through the power-down, N1 fresh
set tread = 799u
.include benches/read_pins.inc
.endc
.end
