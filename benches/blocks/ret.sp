* ret: ptd_ret written and read through the shifters with the logic rail up (a); every write input
* held high while ptd_lgate collapses vddsw and wakes it again (b, finding R3); RST_N low in
* power-down (d); the cell's VDDA current in power-down in three stored states (e)
* CPU time: 355 s for tt, ss_cold and ff_hot together with the 10 ns step, before trtol 1 was added (signoff sim -j 3;
* 208 s before both); in the CI run of a61fc7b, on a machine shared with make crossings, 19 minutes of wall time for the three
.include build/xschem/ptd_ret.spice
.include build/xschem/ptd_lsup.spice
.include build/xschem/ptd_lsdn.spice
.include build/xschem/ptd_lgate.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* ptd_ret's own VDDA, for its power-down current
vddar vddar 0 {vdd}

* ---- tester side: EN and RST_N through kit buffers on VDDD, then the pins' up-shifters
* (input stage on VDDD, alive_h tied to VDDA)
xben EN ens vddd 0 sg13g2_buf_1
xbrst RST_N rsts vddd 0 sg13g2_buf_1
xlsen vdda vddd 0 EN vdda en_h ptd_lsup
xlsrst vdda vddd 0 RST_N vdda rst_h ptd_lsup
* clr_h = not rst_h: an hv inverter on VDDA, as the top level must place between RST_N's shifter
* and ptd_ret (the shifter's output is high while RST_N is high)
xki clr_h rst_h vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1 m=1
xkn clr_h rst_h 0 0 sg13_hv_nmos w=0.5u l=1u ng=1 m=1

* ---- the logic rail
xg vdda vddd 0 en_h vddsw por_n alive_h hold_h ptd_lgate
cpor por_n 0 80f
* the other 13 logic-fed shifters on alive_h (9 fF each)
cal alive_h 0 150f

* ---- logic outputs: kit buffers on vddsw driven by the bench's pattern (VDDD level), then
* the logic-fed up-shifters
* R3's stress: from the moment the rail starts to collapse (2% down, after 29.5 us) until it is
* back above 60% of VDDD at the next wake, every write input is high at the logic side, as random
* flip-flops could leave it before the logic's reset takes hold (a smooth step, 10 mV wide).
* The stress ends at 44.9 us and the next write strobe rises at 45.1 us: with both at 45 us the
* transient stopped on 'timestep too small' at ss, -40 C, 3.6 V / 1.32 V (doc/failures.md)
bjunk junk 0 v = {vddd}*((time > 29.5u && time < 35u) ? 0.5*(1 - tanh((v(vddsw) - 0.98*{vddd})/0.01)) : ((time >= 35u && time < 44.9u) ? 0.5*(1 - tanh((v(vddsw) - 0.6*{vddd})/0.01)) : 0))
vd7 dp7 0 pwl(0 0 15u 0 15.002u {vddd} 18u {vddd} 18.002u 0 44u 0 44.002u {vddd} 47u {vddd} 47.002u 0)
vd6 dp6 0 pwl(0 0 5u 0 5.002u {vddd} 8u {vddd} 8.002u 0 23u 0 23.002u {vddd} 26u {vddd} 26.002u 0)
vd5 dp5 0 pwl(0 0 15u 0 15.002u {vddd} 18u {vddd} 18.002u 0 44u 0 44.002u {vddd} 47u {vddd} 47.002u 0)
vd4 dp4 0 pwl(0 0 5u 0 5.002u {vddd} 8u {vddd} 8.002u 0 23u 0 23.002u {vddd} 26u {vddd} 26.002u 0)
vd3 dp3 0 pwl(0 0 5u 0 5.002u {vddd} 8u {vddd} 8.002u 0 23u 0 23.002u {vddd} 26u {vddd} 26.002u 0)
vd2 dp2 0 pwl(0 0 15u 0 15.002u {vddd} 18u {vddd} 18.002u 0 44u 0 44.002u {vddd} 47u {vddd} 47.002u 0)
vd1 dp1 0 pwl(0 0 5u 0 5.002u {vddd} 8u {vddd} 8.002u 0 23u 0 23.002u {vddd} 26u {vddd} 26.002u 0)
vd0 dp0 0 pwl(0 0 15u 0 15.002u {vddd} 18u {vddd} 18.002u 0 44u 0 44.002u {vddd} 47u {vddd} 47.002u 0)
vwe wep 0 pwl(0 0 6u 0 6.002u {vddd} 7u {vddd} 7.002u 0 16u 0 16.002u {vddd} 17u {vddd} 17.002u 0 24u 0 24.002u {vddd} 25u {vddd} 25.002u 0 45.1u 0 45.102u {vddd} 46u {vddd} 46.002u 0)
vv0d v0dp 0 pwl(0 0 10u 0 10.002u {vddd} 13u {vddd} 13.002u 0 23u 0 23.002u {vddd} 26u {vddd} 26.002u 0 44u 0 44.002u {vddd} 47u {vddd} 47.002u 0)
vv0we v0wep 0 pwl(0 0 11u 0 11.002u {vddd} 12u {vddd} 12.002u 0 20u 0 20.002u {vddd} 21u {vddd} 21.002u 0 24u 0 24.002u {vddd} 25u {vddd} 25.002u 0 45.1u 0 45.102u {vddd} 46u {vddd} 46.002u 0)
ven ens 0 pwl(0 0 3u 0 3.002u {vddd} 30u {vddd} 30.002u 0 40u 0 40.002u {vddd} 50u {vddd} 50.002u 0)
vrst rsts 0 pwl(0 0 2u 0 2.002u {vddd} 60u {vddd} 60.002u 0 62u 0 62.002u {vddd})
bd7 ds7 0 v = max(v(dp7), v(junk))
bd6 ds6 0 v = max(v(dp6), v(junk))
bd5 ds5 0 v = max(v(dp5), v(junk))
bd4 ds4 0 v = max(v(dp4), v(junk))
bd3 ds3 0 v = max(v(dp3), v(junk))
bd2 ds2 0 v = max(v(dp2), v(junk))
bd1 ds1 0 v = max(v(dp1), v(junk))
bd0 ds0 0 v = max(v(dp0), v(junk))
bwe wes 0 v = max(v(wep), v(junk))
bv0d v0ds 0 v = max(v(v0dp), v(junk))
bv0we v0wes 0 v = max(v(v0wep), v(junk))
xbd7 dl7 ds7 vddsw 0 sg13g2_buf_1
xlsd7 vdda vddsw 0 dl7 alive_h dh7 ptd_lsup
xbd6 dl6 ds6 vddsw 0 sg13g2_buf_1
xlsd6 vdda vddsw 0 dl6 alive_h dh6 ptd_lsup
xbd5 dl5 ds5 vddsw 0 sg13g2_buf_1
xlsd5 vdda vddsw 0 dl5 alive_h dh5 ptd_lsup
xbd4 dl4 ds4 vddsw 0 sg13g2_buf_1
xlsd4 vdda vddsw 0 dl4 alive_h dh4 ptd_lsup
xbd3 dl3 ds3 vddsw 0 sg13g2_buf_1
xlsd3 vdda vddsw 0 dl3 alive_h dh3 ptd_lsup
xbd2 dl2 ds2 vddsw 0 sg13g2_buf_1
xlsd2 vdda vddsw 0 dl2 alive_h dh2 ptd_lsup
xbd1 dl1 ds1 vddsw 0 sg13g2_buf_1
xlsd1 vdda vddsw 0 dl1 alive_h dh1 ptd_lsup
xbd0 dl0 ds0 vddsw 0 sg13g2_buf_1
xlsd0 vdda vddsw 0 dl0 alive_h dh0 ptd_lsup
xbwe wel wes vddsw 0 sg13g2_buf_1
xlswe vdda vddsw 0 wel alive_h weh ptd_lsup
xbv0d v0dl v0ds vddsw 0 sg13g2_buf_1
xlsv0d vdda vddsw 0 v0dl alive_h v0dh ptd_lsup
xbv0we v0wel v0wes vddsw 0 sg13g2_buf_1
xlsv0we vdda vddsw 0 v0wel alive_h v0weh ptd_lsup

* ---- the cell, read through down-shifters on vddsw into logic inputs (5 fF)
xr vddar 0 dh7 dh6 dh5 dh4 dh3 dh2 dh1 dh0 weh v0dh v0weh clr_h alive_h q7 q6 q5 q4 q3 q2 q1 q0 v0q ptd_ret
xdn7 vdda vddsw 0 q7 r7 ptd_lsdn
cr7 r7 0 5f
xdn6 vdda vddsw 0 q6 r6 ptd_lsdn
cr6 r6 0 5f
xdn5 vdda vddsw 0 q5 r5 ptd_lsdn
cr5 r5 0 5f
xdn4 vdda vddsw 0 q4 r4 ptd_lsdn
cr4 r4 0 5f
xdn3 vdda vddsw 0 q3 r3 ptd_lsdn
cr3 r3 0 5f
xdn2 vdda vddsw 0 q2 r2 ptd_lsdn
cr2 r2 0 5f
xdn1 vdda vddsw 0 q1 r1 ptd_lsdn
cr1 r1 0 5f
xdn0 vdda vddsw 0 q0 r0 ptd_lsdn
cr0 r0 0 5f
xdnv vdda vddsw 0 v0q rv ptd_lsdn
crv rv 0 5f

* trtol 1 (ngspice's default is 7; the whole-circuit decks run at 1, which XSPICE sets): with 7,
* ngspice stepped into ptd_det's comparator decision, timer or latch edge with steps of 5 to 50 ns
* and stopped 'timestep too small' there in about 1 run in 6, or flipped a ptd_ret latch with no
* input moving; at 1 every such run went through (doc/failures.md, rail detector attempt 4)
.option trtol=1
.control
save vdda vddd vddsw alive_h en_h EN junk weh q7 q6 q5 q4 q3 q2 q1 q0 v0q r7 r6 r5 r4 r3 r2 r1 r0 rv i(vddar)
* 10 ns maximum step: with ngspice's default (200 ns here) the steps reached 20 to 50 ns just before
* ptd_det's comparator decides at each wake, and 3 of 18 runs of this deck (9 corners and crossings,
* tstep 150 and 250 ns) stopped 'timestep too small' there (doc/failures.md, rail detector attempt 4)
tran 200n 72u 0 10n
let vh = v(vdda)[0]/2
let vl = v(vddd)[0]/2
let tenth = v(vdda)[0]/10
set tenth = $&tenth
set vhs = $&vh

* stored code on the VDDA side and as the logic reads it
let n0 = 128*(v(q7) gt vh) + 64*(v(q6) gt vh) + 32*(v(q5) gt vh) + 16*(v(q4) gt vh) + 8*(v(q3) gt vh) + 4*(v(q2) gt vh) + 2*(v(q1) gt vh) + (v(q0) gt vh)
let v0 = v(v0q) gt vh
let n0l = 128*(v(r7) gt vl) + 64*(v(r6) gt vl) + 32*(v(r5) gt vl) + 16*(v(r4) gt vl) + 8*(v(r3) gt vl) + 4*(v(r2) gt vl) + 2*(v(r1) gt vl) + (v(r0) gt vl)
let v0l = v(rv) gt vl

* (a) write and read back: 0x5A, V0 = 1, 0xA5, V0 = 0, then 0x5A with V0 = 1 and 0xA5 with V0 = 1
let write_errors = 0
let expn = vector(6)
let expv = vector(6)
let expn[0] = 90
let expv[0] = 0
let expn[1] = 90
let expv[1] = 1
let expn[2] = 165
let expv[2] = 1
let expn[3] = 165
let expv[3] = 0
let expn[4] = 90
let expv[4] = 1
let expn[5] = 165
let expv[5] = 1
let tread = vector(6)
let tread[0] = 9.5e-6
let tread[1] = 14e-6
let tread[2] = 19e-6
let tread[3] = 22e-6
let tread[4] = 27e-6
let tread[5] = 48e-6
let i = 0
while i lt 6
  let tr = tread[i]
  meas tran rn find n0 at=$&tr
  meas tran rv0 find v0 at=$&tr
  meas tran rnl find n0l at=$&tr
  meas tran rvl find v0l at=$&tr
  let bad = (abs(rn - expn[i]) gt 0.5) + (abs(rv0 - expv[i]) gt 0.5) + (abs(rnl - expn[i]) gt 0.5) + (abs(rvl - expv[i]) gt 0.5)
  let write_errors = write_errors + bad
  echo "read $&i at $&tr: N0 $&rn V0 $&rv0, through the down-shifters N0 $&rnl V0 $&rvl"
  let i = i + 1
end
echo "write_errors = $&write_errors"

* (b) R3: 0x5A and V0 = 1 stored; EN falls at 30 us and rises at 40 us with every write input
* high at the logic side while the rail collapses, stays off and wakes (bjunk). Bits that differ
* from the stored code after the collapse (38 us), when alive_h starts to rise again, and before
* the next deliberate write (43.5 us) are flips
meas tran t_wake when v(alive_h)=$tenth rise=2
let r3_flips = 0
let i = 0
while i lt 3
  if i eq 0
    let tc = 38e-6
  end
  if i eq 1
    let tc = t_wake
  end
  if i eq 2
    let tc = 43.5e-6
  end
  meas tran cnf find n0 at=$&tc
  meas tran cvf find v0 at=$&tc
  let cn = floor(cnf + 0.5)
  let cv = floor(cvf + 0.5)
  let k = 0
  let flips = abs(cv - 1)
  while k lt 8
    let bk = floor(cn/(2^k)) - 2*floor(cn/(2^(k+1)))
    let ek = floor(90/(2^k)) - 2*floor(90/(2^(k+1)))
    let flips = flips + abs(bk - ek)
    let k = k + 1
  end
  echo "r3 check $&i at $&tc: N0 $&cn V0 $&cv"
  let r3_flips = r3_flips + flips
  let i = i + 1
end
echo "r3_flips = $&r3_flips"

* (d) RST_N low at 60 us in power-down clears V0 (and N0)
meas tran rst_n0 find n0 at=64u
meas tran rst_v0 find v0 at=64u
let rst_errors = (rst_v0 gt 0.5) + (rst_n0 gt 0.5)
echo "rst_errors = $&rst_errors"

* (e) ptd_ret's VDDA current in power-down: 0x5A and V0 = 1, 0xA5 and V0 = 1, 0 and V0 = 0
meas tran lk1 avg i(vddar) from=34u to=38u
meas tran lk2 avg i(vddar) from=54u to=59.5u
meas tran lk3 avg i(vddar) from=66u to=72u
let leak_na = -lk1*1e9
echo "leak_na = $&leak_na"
let leak_na = -lk2*1e9
echo "leak_na = $&leak_na"
let leak_na = -lk3*1e9
echo "leak_na = $&leak_na"
.endc
.end
