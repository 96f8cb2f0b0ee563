* trim: the whole analog chain (ptd_analog) at DC, one mismatch sample a run.
* 1) The search's decision at DC: a successive approximation on c = N + 128, through the
*    comparators as the logic does it (a bit is kept while lo_n = 1, i.e. out >= vlo); it prints
*    resid_mv = |out - VREF| at the code found (trimmed_offset) and that code, n_trim.
* 2) At code 0, a search of Mhot's temperature offset (PSP dta) for the null out = VREF; it
*    prints ito_c, the input temperature offset: the temperature difference that the untrimmed
*    sensor reads with both transducers at the same temperature (= -dta at the null).
* Code 0 is both the search's first trial and the untrimmed point, so one operating point
* serves both, and the code found was simulated as the search's last kept trial.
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
* Mhot's fingers in the extracted core
set core = xana.xcore.
.include benches/fingers.inc

let vdl = @vddd[dc]
set vdl = $&vdl
let thd = vdl/2
set thd = $&thd

* ---- 1) the search's decision at DC
.include benches/search.inc
let n_trim = $c - 128
let resid_mv = $residc
let hi_n_trim = $hic
echo "n_trim = $&n_trim"
echo "resid_mv = $&resid_mv"
echo "hi_n_at_trim = $&hi_n_trim"

* ---- the window against one step: (vhi - vlo) less out's move to the next code up
* An end code has no step of its own (N = -128 and -127 drive the same DAC), so it gives no figure.
if $c gt 0
  if $c lt 255
    let ctry = $c + 1
.include benches/set_code.inc
    op
    let step_mv = abs(v(xana.out) - v(vref) - $fc)*1000
    let win_mv = (v(xana.vhi) - v(xana.vlo))*1000
    let win_margin_mv = win_mv - step_mv
    echo "step_mv = $&step_mv"
    echo "win_mv = $&win_mv"
    echo "win_margin_mv = $&win_margin_mv"
    destroy all
  end
end

* ---- 2) code 0: null of out by Mhot's dta (out rises with Mhot's temperature)
foreach k 6 5 4 3 2 1 0
  alter vpos$k dc = 0
  alter vneg$k dc = 0
end
set fstart = $f128
set tspan = 30
.include benches/null_dta.inc
let ito_c = -($tnull)
* the search must have closed inside its span: no null is no figure
if $nullok = 1
  echo "ito_c = $&ito_c"
else
  echo "trim: no null of out within +-30 C of Mhot's offset; no ito_c"
end
.endc
.end
