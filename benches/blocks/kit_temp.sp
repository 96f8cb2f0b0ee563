* kit_temp: do the corner's hv MOS and rhigh models follow the simulation temperature?
* One transducer-sized hv NMOS as a diode at 1 uA (weak inversion, as the pair) and one rhigh
* segment of the shared unit, at the corner's temperature and 20 K above it; the MOS also
* with the 20 K given as its own offset (dta), as the benches heat Mhot.
vdda vdda 0 {vdd}
ibias vdda g 1u
xm g g 0 0 sg13_hv_nmos w=200u l=1u ng=20
ires vdda r 1u
xr r 0 0 rhigh w=0.5e-6 l=10.5e-6 b=0
* the circuit's temperature as a node voltage
btemp tc 0 v = temper
rtemp tc 0 1k

.control
* every value is kept in a variable: each operating point makes a new plot
op
let x = v(tc)
set t1 = $&x
let x = v(g)
set vgs1 = $&x
let x = v(r)/1u
set r1 = $&x
let x = $t1 + 20
set t2 = $&x
option temp=$t2
op
let x = v(tc)
set tr = $&x
let x = v(g)
set vgs2 = $&x
let x = v(r)/1u
set r2 = $&x
option temp=$t1
alter @n.xm.nsg13_hv_nmos[dta] = 20
op
let x = v(g)
set vgs3 = $&x
let t_step_k = $tr - $t1
let dvgs_mv_per_k = ($vgs2 - $vgs1)/t_step_k*1000
let rtc_ppm_per_k = ($r2/$r1 - 1)/t_step_k*1e6
let dta_ratio = ($vgs3 - $vgs1)/($vgs2 - $vgs1)
echo "t_step_k = $&t_step_k"
echo "dvgs_mv_per_k = $&dvgs_mv_per_k"
echo "rtc_ppm_per_k = $&rtc_ppm_per_k"
echo "dta_ratio = $&dta_ratio"
.endc
.end
