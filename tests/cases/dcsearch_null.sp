* null search on a stand-in: out = VREF + slope*(t - t0), clipped to the rails like the sensor
.param slope = 0.29 t0 = 0.5
vt t 0 0
vref vref 0 1.65
xana t vref dcstandin
.subckt dcstandin t vref
bout out 0 v = min(max(1.65 + slope*(v(t) - t0), 0.2), 3.06)
rout out 0 1meg
.ends
.control
set mhot = ( @vt[dc] )
op
let f = v(xana.out) - v(vref)
set fstart = $&f
set tspan = 30
.include ../../benches/null_dta.inc
echo "tnull = $tnull"
echo "nullok = $nullok"
.endc
.end
