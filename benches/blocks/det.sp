* det: ptd_lgate's rail detector (ptd_det) alone, for its threshold under mismatch: the cell woken
* from en_h under a resistive load that falls slowly from 50 Ohm to nothing, so that vddsw creeps up
* to VDDD; det_v is vddsw where por_n rises, vth_v the detector's own reference just before
* CPU time: 4 s a run at tt (signoff sim, one thread); 20 samples at three corners about 4 minutes
.include build/xschem/ptd_lgate.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven en 0 pwl(0 0 2u 0 2.01u {vdd})
xg vdda vddd 0 en vsw por alive hold ptd_lgate
vgl gl 0 pwl(0 0.02 2u 0.02 32u 0)
bload vsw 0 i = v(vsw)*v(gl)
* por_n drives the reset pins of about 40 flip-flops (2 fF each) and their wire
cpor por 0 80f

* trtol 1 (ngspice's default is 7; the whole-circuit decks run at 1, which XSPICE sets): with 7,
* ngspice stepped into ptd_det's comparator decision, timer or latch edge with steps of 5 to 50 ns
* and stopped 'timestep too small' there in about 1 run in 6, or flipped a ptd_ret latch with no
* input moving; at 1 every such run went through (doc/failures.md, rail detector attempt 4)
.option trtol=1
.control
save vddd vsw por xg.xdet.vth
* 10 ns maximum step: with 20 ns steps up to por_n's edge, one sample at ss MOS, bcs passives,
* -40 C stopped 'timestep too small' halfway through o2's fall (doc/failures.md)
tran 20n 34u 0 10n
let hdv = v(vddd)[0]/2
set hd = $&hdv
meas tran det_v find v(vsw) when v(por)=$hd rise=1
meas tran t_det when v(por)=$hd rise=1
let t_ref = t_det - 0.1u
set tr = $&t_ref
meas tran vth_v find v(xg.xdet.vth) at=$tr
.endc
.end
