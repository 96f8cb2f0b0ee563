* retpu: ptd_ret's V0 latch when VDDA ramps from 0 (VDDD present, EN low, so every input of the
* cell is low); no clear helps it here (clr_h at 0), so V0 = 0 rests on the latch's own skew.
* Three ramps: 100 ns, 10 us and 50 us. Run over mismatch samples.
* CPU time: about 4 s a sample, 84 s for the 20 samples at ss_cold (signoff sim)
.include build/xschem/ptd_ret.spice

vdda1 vdda1 0 pwl(0 0 1u 0 1.1u {vdd})
xr1 vdda1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 q17 q16 q15 q14 q13 q12 q11 q10 v01 ptd_ret
vdda2 vdda2 0 pwl(0 0 1u 0 11u {vdd})
xr2 vdda2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 q27 q26 q25 q24 q23 q22 q21 q20 v02 ptd_ret
vdda3 vdda3 0 pwl(0 0 1u 0 51u {vdd})
xr3 vdda3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 q37 q36 q35 q34 q33 q32 q31 q30 v03 ptd_ret

.control
save v01 v02 v03 vdda1
tran 200n 60u uic
let vh = v(vdda1)[length(vdda1) - 1]/2
meas tran e1 find v(v01) at=58u
meas tran e2 find v(v02) at=58u
meas tran e3 find v(v03) at=58u
let v0_ones = (e1 gt vh) + (e2 gt vh) + (e3 gt vh)
echo "v0_ones = $&v0_ones"
meas tran m1 max v(v01) from=0 to=60u
meas tran m2 max v(v02) from=0 to=60u
meas tran m3 max v(v03) from=0 to=60u
let v0q_max_v = max(max(m1, m2), m3)
echo "v0q_max_v = $&v0q_max_v"
.endc
.end
