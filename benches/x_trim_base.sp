* trim: the sensing chain (ptd_sense) at DC, one mismatch sample a run.
* 1) The search's decision at DC: a successive approximation on c = N + 128, through the
*    comparators as the logic does it (a bit is kept while lo_n = 1, i.e. out >= vlo); it prints
*    resid_mv = |out - VREF| at the code found (trimmed_offset) and that code, n_trim.
* 2) At code 0, a search of Mhot's temperature offset (PSP dta) for the null out = VREF; it
*    prints ito_c, the input temperature offset: the temperature difference that the untrimmed
*    sensor reads with both transducers at the same temperature (= -dta at the null).
* Code 0 is both the search's first trial and the untrimmed point, so one operating point
* serves both, and the code found was simulated as the search's last kept trial.
.include spice/ptd_sense.spice

* the extracted core takes each transducer's offset from these; the benches alter each finger
.param dta_hot = 0 dta_ref = 0
.include benches/dc_pins.inc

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
