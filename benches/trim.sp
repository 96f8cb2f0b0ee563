* trim: the whole analog chain (ptd_analog) at DC, one mismatch sample a run.
* 1) The search's decision at DC: a successive approximation on c = N + 128, through the
*    comparators as the logic does it (a bit is kept while lo_n = 1, i.e. out >= vlo); it prints
*    resid_mv = |out - VREF| at the code found (trimmed_offset) and that code, n_trim.
* 2) At code 0, a bisection of Mhot's temperature offset (PSP dta) for the null out = VREF; it
*    prints ito_c, the input temperature offset: the temperature difference that the untrimmed
*    sensor reads with both transducers at the same temperature (= -dta at the null).
.include build/xschem/ptd_bias.spice
.include build/xschem/ptd_pair.spice
.include build/xschem/ptd_mirror.spice
.include build/xschem/ptd_dac.spice
.include build/xschem/ptd_window.spice
.include build/xschem/ptd_comp.spice
.include build/xschem/ptd_lsup.spice
.include build/xschem/ptd_lsdn.spice
.include build/xschem/ptd_heater.spice
.include build/xschem/ptd_lgate.spice
.include spice/ptd_core.spice
.include spice/ptd_analog.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* VREF from the bench through 1 kOhm
vref_src vrs 0 {vdd/2}
rref vrs vref 1k
* logic pins at VDDD level, each through a gate's output resistance (2 kOhm)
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
* the logic's inputs: a gate's input capacitance on hi_n, lo_n
chi hi_n 0 5f
clo lo_n 0 5f
xana vdda vddd 0 vref aon pos6 pos5 pos4 pos3 pos2 pos1 pos0
+ neg6 neg5 neg4 neg3 neg2 neg1 neg0 heat lg_on hi_n lo_n vddsw ptd_analog

.control
* Mhot: the transducer XMhot of ptd_pair inside ptd_core (instance xpair) of ptd_analog (xcore)
set mhot = @n.xana.xcore.xpair.xmhot.nsg13_hv_nmos[dta]
op
let vdl = v(vddd)
set vdl = $&vdl
let thd = v(vddd)/2
set thd = $&thd

* ---- 1) successive approximation on c = N + 128, MSB first, as the search logic
set c = 0
foreach kb 128 64 32 16 8 4 2 1
  let ctry = $c + $kb
  set ctry = $&ctry
  * code N = c - 128: N > 0 drives DAC pos (out falls), N < 0 drives DAC neg (out rises)
  let n = ctry - 128
  let mp = 0
  let mn = 0
  if n > 0
    let mp = n
  else
    let mn = -n
    if mn > 127
      let mn = 127
    end
  end
  let w = 64
  foreach k 6 5 4 3 2 1 0
    let bp = floor(mp/w)
    let mp = mp - bp*w
    let bn = floor(mn/w)
    let mn = mn - bn*w
    let w = w/2
    let vp = bp*$vdl
    let vn = bn*$vdl
    alter vpos$k dc = $&vp
    alter vneg$k dc = $&vn
  end
  op
  if v(lo_n) > $thd
    set c = $ctry
  end
  destroy all
end

* ---- the code found: set it, and read out there
let n = $c - 128
let n_trim = n
set ntrim = $&n_trim
let mp = 0
let mn = 0
if n > 0
  let mp = n
else
  let mn = -n
  if mn > 127
    let mn = 127
  end
end
let w = 64
foreach k 6 5 4 3 2 1 0
  let bp = floor(mp/w)
  let mp = mp - bp*w
  let bn = floor(mn/w)
  let mn = mn - bn*w
  let w = w/2
  let vp = bp*$vdl
  let vn = bn*$vdl
  alter vpos$k dc = $&vp
  alter vneg$k dc = $&vn
end
op
let resid_mv = abs(v(xana.out) - v(vref))*1000
let n_trim = $ntrim
echo "n_trim = $&n_trim"
echo "resid_mv = $&resid_mv"
let hi_n_trim = v(hi_n)/$vdl
echo "hi_n_at_trim = $&hi_n_trim"

* ---- 2) code 0: bisection of Mhot's dta for out = VREF (out rises with Mhot's temperature)
foreach k 6 5 4 3 2 1 0
  alter vpos$k dc = 0
  alter vneg$k dc = 0
end
set tlo = -30
set thi = 30
repeat 24
  let tm = ($tlo + $thi)/2
  set tm = $&tm
  alter $mhot = $tm
  op
  if v(xana.out) > v(vref)
    set thi = $tm
  else
    set tlo = $tm
  end
  destroy all
end
let tnull = ($tlo + $thi)/2
let ito_c = -tnull
* the bisection must have closed inside its interval: a null at either end is no figure
if abs(tnull) > 29.9
  echo "trim: no null of out within +-30 C of Mhot's offset; no ito_c"
else
  echo "ito_c = $&ito_c"
end
.endc
.end
