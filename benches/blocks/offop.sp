* offop: DC operating point of ptd_analog powered down as on the chip (aon = 0, EN low)
* Run by benches/offop.tcl, which adds the run's models and cells and reads ngspice's log for
* the transient fallback (op_direct); the deck prints the supply currents of its op and the
* retention latches' levels. A DC op does not know which state a latch holds, so these are the
* currents of one operating point, not the power-down current: that is quoted from the power
* bench's transient only (power.ipd_ua).
.include spice/ptd_analog.spice
.include spice/ptd_sense.spice
.param dta_hot = 0 dta_ref = 0

* supplies at the corner's values
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref_src vrs 0 {vdd/2}
rref vrs vref 1k

* tester pins through 100 Ohm: EN and HEAT low, RST_N high
ven ens 0 0
ren ens en 100
vheat heats 0 0
rheat heats heat 100
vrst rsts 0 {vddd}
rrst rsts rst_n 100

* logic-side inputs at 0 V, as a dead vddsw leaves them, through a gate's output resistance
vlog lg 0 0
raon lg aon 2k
rp6 lg pos6 2k
rp5 lg pos5 2k
rp4 lg pos4 2k
rp3 lg pos3 2k
rp2 lg pos2 2k
rp1 lg pos1 2k
rp0 lg pos0 2k
rm6 lg neg6 2k
rm5 lg neg5 2k
rm4 lg neg4 2k
rm3 lg neg3 2k
rm2 lg neg2 2k
rm1 lg neg1 2k
rm0 lg neg0 2k
rd7 lg d7 2k
rd6 lg d6 2k
rd5 lg d5 2k
rd4 lg d4 2k
rd3 lg d3 2k
rd2 lg d2 2k
rd1 lg d1 2k
rd0 lg d0 2k
rwe lg we 2k
rv0d lg v0d 2k
rv0we lg v0we 2k

* output pins: a logic input's load each (open in the op; kept so the deck reads as the chip)
cl_hi hi_n 0 5f
cl_lo lo_n 0 5f
cl_q7 q7 0 5f
cl_q6 q6 0 5f
cl_q5 q5 0 5f
cl_q4 q4 0 5f
cl_q3 q3 0 5f
cl_q2 q2 0 5f
cl_q1 q1 0 5f
cl_q0 q0 0 5f
cl_v0q v0q 0 5f
cl_por por_n 0 5f
cl_busy busy 0 1p
cl_v0 v0 0 1p
cl_v1 v1 0 1p
cl_n07 n0_7 0 1p
cl_n06 n0_6 0 1p
cl_n05 n0_5 0 1p
cl_n04 n0_4 0 1p
cl_n03 n0_3 0 1p
cl_n02 n0_2 0 1p
cl_n01 n0_1 0 1p
cl_n00 n0_0 0 1p
cl_n17 n1_7 0 1p
cl_n16 n1_6 0 1p
cl_n15 n1_5 0 1p
cl_n14 n1_4 0 1p
cl_n13 n1_3 0 1p
cl_n12 n1_2 0 1p
cl_n11 n1_1 0 1p
cl_n10 n1_0 0 1p

xa vdda vddd 0 vref en rst_n heat vddsw por_n aon pos6 pos5 pos4 pos3 pos2 pos1 pos0
+ neg6 neg5 neg4 neg3 neg2 neg1 neg0 d7 d6 d5 d4 d3 d2 d1 d0 we v0d v0we hi_n lo_n
+ q7 q6 q5 q4 q3 q2 q1 q0 v0q busy v0 v1 n0_7 n0_6 n0_5 n0_4 n0_3 n0_2 n0_1 n0_0
+ n1_7 n1_6 n1_5 n1_4 n1_3 n1_2 n1_1 n1_0 ptd_analog

.control
op
let ioff_vdda_na = -i(vdda)*1e9
let ioff_vddd_na = -i(vddd)*1e9
echo "ioff_vdda_na = $&ioff_vdda_na"
echo "ioff_vddd_na = $&ioff_vddd_na"
* the retention latches' nodes (ptd_ret: each q and its qb) and VDDA, their supply: the op's
* currents mean something only with every latch in a state, which benches/offop.tcl checks
let vdda_v = v(vdda)
echo "vdda_v = $&vdda_v"
let ret_q7_v = v(xa.q7_h)
echo "ret_q7_v = $&ret_q7_v"
let ret_qb7_v = v(xa.xret.qb7)
echo "ret_qb7_v = $&ret_qb7_v"
let ret_q6_v = v(xa.q6_h)
echo "ret_q6_v = $&ret_q6_v"
let ret_qb6_v = v(xa.xret.qb6)
echo "ret_qb6_v = $&ret_qb6_v"
let ret_q5_v = v(xa.q5_h)
echo "ret_q5_v = $&ret_q5_v"
let ret_qb5_v = v(xa.xret.qb5)
echo "ret_qb5_v = $&ret_qb5_v"
let ret_q4_v = v(xa.q4_h)
echo "ret_q4_v = $&ret_q4_v"
let ret_qb4_v = v(xa.xret.qb4)
echo "ret_qb4_v = $&ret_qb4_v"
let ret_q3_v = v(xa.q3_h)
echo "ret_q3_v = $&ret_q3_v"
let ret_qb3_v = v(xa.xret.qb3)
echo "ret_qb3_v = $&ret_qb3_v"
let ret_q2_v = v(xa.q2_h)
echo "ret_q2_v = $&ret_q2_v"
let ret_qb2_v = v(xa.xret.qb2)
echo "ret_qb2_v = $&ret_qb2_v"
let ret_q1_v = v(xa.q1_h)
echo "ret_q1_v = $&ret_q1_v"
let ret_qb1_v = v(xa.xret.qb1)
echo "ret_qb1_v = $&ret_qb1_v"
let ret_q0_v = v(xa.q0_h)
echo "ret_q0_v = $&ret_q0_v"
let ret_qb0_v = v(xa.xret.qb0)
echo "ret_qb0_v = $&ret_qb0_v"
let ret_v0q_v = v(xa.v0q_h)
echo "ret_v0q_v = $&ret_v0q_v"
let ret_v0qb_v = v(xa.xret.v0qb)
echo "ret_v0qb_v = $&ret_v0qb_v"
.endc
.end
