* sens: analog differential sensitivity of the sensing chain (ptd_sense) at its trim code, DC sweep of Mhot's temperature
.include spice/ptd_sense.spice

* the extracted core takes each transducer's offset from these; the benches alter each finger
.param dta_hot = 0 dta_ref = 0
.include benches/dc_pins.inc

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
  echo "sweep: Mhot $x C from the null, out $&o V"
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
destroy all

* noise estimate at the null (the datasheet's; no row): .noise of out from 1 Hz to 100 MHz, which
* holds the output node's pole; ngspice has no periodic noise analysis, so the search's clocked
* holds are not in it. Referred to Mhot's temperature through s_v_per_c.
set thot = $tnull
.include benches/set_mhot.inc
* .noise needs an AC value on its input source, which changes nothing at DC
alter vref_src ac = 1
noise v(xana.out) vref_src dec 10 1 1e8
setplot noise2
let vn_uv = onoise_total*1e6
let tn_mc = vn_uv*1e-3/$s4
echo "noise estimate: out $&vn_uv uV rms, $&tn_mc mC rms of Mhot, 1 Hz to 100 MHz"
.endc
.end
