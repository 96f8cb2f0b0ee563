* null of out = VREF by Mhot's temperature offset at the present code, out rising with it
* In: $mhot (the list of Mhot's dta), $fstart (out - VREF at dta = 0, already simulated), $tspan (search within +-tspan).
* Out: $tnull, $nullok (1 if |out - VREF| < 20 uV was reached inside the span).
* Far from the null out clips at a rail, so the steps double from 1.5 C until out is linear
* (|out - VREF| < 0.6 V); there a secant on the last two points closes in a few operating points.
set ta = 0
set fa = $fstart
set tb = 0
set fb = 0
set nb = 0
set tlo = -$tspan
set thi = $tspan
if $fa gt 0
  set thi = 0
else
  set tlo = 0
end
set tstep = 1.5
set nullok = 0
let fav = abs($fa)
if fav lt 2e-5
  set nullok = 1
end
repeat 16
  if $nullok = 0
    let fav = abs($fa)
    let fbv = abs($fb)
    if fav lt 0.6
      if $nb = 1
        if fbv lt 0.6
          let tn = ($ta) - ($fa)*(($ta) - ($tb))/(($fa) - ($fb))
        else
          let tn = ($ta) - ($fa)/0.29
        end
      else
        let tn = ($ta) - ($fa)/0.29
      end
    else
      if $fa gt 0
        let tn = ($ta) - $tstep
      else
        let tn = ($ta) + $tstep
      end
      let tstep2 = $tstep*2
      set tstep = $&tstep2
    end
    if tn le $tlo
      let tn = ($tlo + $thi)/2
    end
    if tn ge $thi
      let tn = ($tlo + $thi)/2
    end
    set tn = $&tn
    set thot = $tn
.include set_mhot.inc
    op
    let f = v(xana.out) - v(vref)
    set tb = $ta
    set fb = $fa
    set nb = 1
    set ta = $tn
    set fa = $&f
    if f gt 0
      set thi = $tn
    else
      set tlo = $tn
    end
    let fav = abs(f)
    if fav lt 2e-5
      set nullok = 1
    end
    destroy all
  end
end
set tnull = $ta
