* successive approximation on c = N + 128, MSB first, through the window's comparators as the
* search logic does it: a trial bit is kept while lo_n = 1 (out >= vlo).
* In: $vdl (logic high level), $thd (its threshold).
* Out: $c, the code found; there $fc (out - VREF, V), $residc (|out - VREF|, mV) and $hic (hi_n/VDDD);
* $f128, out - VREF at the first trial (c = 128, code 0).
set c = 0
foreach kb 128 64 32 16 8 4 2 1
  let ctry = $c + $kb
  set ctry = $&ctry
.include set_code.inc
  op
  if $kb = 128
    let f = v(xana.out) - v(vref)
    set f128 = $&f
  end
  let lon = v(lo_n)
  if lon > $thd
    set c = $ctry
    let f = v(xana.out) - v(vref)
    set fc = $&f
    let r = abs(f)*1000
    set residc = $&r
    let h = v(hi_n)/$vdl
    set hic = $&h
  end
  destroy all
end

* a search that kept no bit ends at c = 0 (N = -128), which no trial simulated
if $c = 0
  let ctry = 0
.include set_code.inc
  op
  let f = v(xana.out) - v(vref)
  set fc = $&f
  let r = abs(f)*1000
  set residc = $&r
  let h = v(hi_n)/$vdl
  set hic = $&h
  destroy all
end
