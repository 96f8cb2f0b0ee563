* sens: analog differential sensitivity of ptd_analog at its trim code, DC sweep of Mhot's temperature
.include build/xschem/ptd_bias.spice
.include build/xschem/ptd_window.spice
.include build/xschem/ptd_comp.spice
.include build/xschem/ptd_lsup.spice
.include build/xschem/ptd_lsdn.spice
.include build/xschem/ptd_heater.spice
.include build/xschem/ptd_lgate.spice
.include spice/ptd_analog.spice

* the extracted core takes each transducer's offset from these; the benches alter each finger
.param dta_hot = 0 dta_ref = 0

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref_src vrs 0 {vdd/2}
rref vrs vref 1k

* logic pins at VDDD level, each through a gate's output resistance
vaon aons 0 {vddd}
raon aons aon 2k
vheat heats 0 0
rheat heats heat 2k
vlg lgs 0 {vddd}
rlg lgs lg_on 2k
vpos6 pos6s 0 0
rpos6 pos6s pos6 2k
vpos5 pos5s 0 0
rpos5 pos5s pos5 2k
vpos4 pos4s 0 0
rpos4 pos4s pos4 2k
vpos3 pos3s 0 0
rpos3 pos3s pos3 2k
vpos2 pos2s 0 0
rpos2 pos2s pos2 2k
vpos1 pos1s 0 0
rpos1 pos1s pos1 2k
vpos0 pos0s 0 0
rpos0 pos0s pos0 2k
vneg6 neg6s 0 0
rneg6 neg6s neg6 2k
vneg5 neg5s 0 0
rneg5 neg5s neg5 2k
vneg4 neg4s 0 0
rneg4 neg4s neg4 2k
vneg3 neg3s 0 0
rneg3 neg3s neg3 2k
vneg2 neg2s 0 0
rneg2 neg2s neg2 2k
vneg1 neg1s 0 0
rneg1 neg1s neg1 2k
vneg0 neg0s 0 0
rneg0 neg0s neg0 2k

* the search logic's inputs
chi hi_n 0 5f
clo lo_n 0 5f

xana vdda vddd 0 vref aon pos6 pos5 pos4 pos3 pos2 pos1 pos0
+ neg6 neg5 neg4 neg3 neg2 neg1 neg0 heat lg_on hi_n lo_n vddsw ptd_analog

.control
set core = xana.xcore.
.include benches/fingers.inc
let vdl = @vddd[dc]
set vdl = $&vdl
let thd = vdl/2
set thd = $&thd

* trim code: the search's decision at DC, then the null of out at that code by Mhot's offset
.include benches/search.inc
let n_trim = $c - 128
set ntrim = $&n_trim
let ctry = $c
.include benches/set_code.inc
set fstart = $fc
set tspan = 4
.include benches/null_dta.inc
if $nullok = 0
  echo "sens: no null of out within +-4 C of Mhot's offset at the trim code"
  quit 1
end

* operating point at the null
set thot = $tnull
.include benches/set_mhot.inc
op
let vg_v = v(xana.vg)
* the transducers' currents, summed over their fingers
set ids = .nsg13_hv_nmos[ids]
let ihot_ua = 0
foreach finger $mhot_fingers
  let ihot_ua = ihot_ua + $pre$finger$ids*1e6
end
let iref_ua = 0
foreach finger $mref_fingers
  let iref_ua = iref_ua + $pre$finger$ids*1e6
end
let itail_ua = ihot_ua + iref_ua
let vref_v = v(vref)
set vrefv = $&vref_v
echo "code_trim = $ntrim"
echo "null_dta_c = $tnull"
echo "vg_v = $&vg_v"
echo "itail_ua = $&itail_ua"
echo "ihot_ua = $&ihot_ua"
echo "iref_ua = $&iref_ua"
destroy all

* sweep of Mhot's offset, 4 C about the null in 0.25 C steps
set olist = ( )
set sxy4 = 0
set sxy2 = 0
foreach x -2 -1.75 -1.5 -1.25 -1 -0.75 -0.5 -0.25 0 0.25 0.5 0.75 1 1.25 1.5 1.75 2
  let t = $tnull + $x
  set t = $&t
  set thot = $t
.include benches/set_mhot.inc
  op
  let o = v(xana.out)
  set olist = ( $olist $&o )
  let sxy4 = $sxy4 + $x*(o - $vrefv)
  set sxy4 = $&sxy4
  if abs($x) < 1.01
    let sxy2 = $sxy2 + $x*(o - $vrefv)
    set sxy2 = $&sxy2
  end
  destroy all
end

* least-squares slopes about the null (sum of x^2: 25.5 over 4 C, 3.75 over 2 C)
let s_v_per_c = $sxy4/25.5
let s2_v_per_c = $sxy2/3.75
set s4 = $&s_v_per_c
let dev = 0
set first = 1
foreach o $olist
  if $first = 0
    let loc = ($o - $oprev)/0.25
    let d = abs(loc - $s4)/abs($s4)*100
    if d > dev
      let dev = d
    end
  end
  set first = 0
  set oprev = $o
end
let lin_pct = dev
echo "s_v_per_c = $&s_v_per_c"
echo "lin_pct = $&lin_pct"
echo "s2_v_per_c = $&s2_v_per_c"
destroy all

* output swing limits, Mhot 8 C either side of the null
let t = $tnull - 8
set thot = $&t
.include benches/set_mhot.inc
op
let out_min_v = v(xana.out)
echo "out_min_v = $&out_min_v"
destroy all
let t = $tnull + 8
set thot = $&t
.include benches/set_mhot.inc
op
let out_max_v = v(xana.out)
echo "out_max_v = $&out_max_v"
.endc
.end
