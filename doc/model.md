# Model of the sensor core

model/ptd_core.va describes ptd_core together with the parts of the sensing chain that the search
sees, the window and both comparators. It is compiled by OpenVAF (`make model`, build/model/ptd_core.osdi)
and runs in ngspice with ptd_search's RTL in d_cosim (model/ptd_search_cosim.sv gives every bit its
own port, because Icarus maps scalar ports in order).

## Equations

With Mhot and Mref at offsets Th and Tr above the die and T the simulation temperature (K):

| part | equation |
|---|---|
| bias | b(T) = (T / T0) / (1 + tcr (T − T0)), the beta multiplier's n Ut ln K / RB with RB in rhigh; b = 1 at the corner where the parameters were measured |
| pair | ΔI = b · itail · tanh((Th − Tr − toff) / (tw · T / T0)) |
| mirrors | Iout = km · ΔI + b · ios |
| DACs | Ipos = b · Σ wp_k · pos_k, Ineg = b · Σ wn_k · neg_k, each bit a tanh step at half the logic level |
| out | (V(out) − VREF) / rout + cout · d(V(out) − VREF)/dt = Iout − Ipos + Ineg |
| window | vhi − VREF = d_hi · T / T0, VREF − vlo = d_lo · T / T0 (d = I_B · Rw) |
| comparators | lo_n = (vddd / 2)(1 + tanh((V(out) − VREF + d_lo − vos_lo) / vw)), hi_n = (vddd / 2)(1 − tanh((V(out) − VREF − d_hi − vos_hi) / vw)) |

Nothing in the model is discrete, since OpenVAF compiles cross, timer, transition, idtmod and absdelay
but ngspice then runs them wrongly. The sensitivity at the null is S = km · itail · rout / tw.

## Parameters

The model bench (benches/model.tcl) measures every parameter at its corner, on ptd_bias, the
extracted ptd_core, ptd_window and ptd_comp, before it runs the model. No value is typed in or taken
from another bench. The core's out is held at VREF through a 1 MH choke, so that the DC current into
the hold is the core's signal current and the AC impedance of out is free.

| parameter | block simulation |
|---|---|
| itail, tw, toff | code 0, Mhot at −9 to +15 °C in 4 °C steps: the transducers' currents summed over their fingers. atanh((Ih − Ir)/(Ih + Ir)) is fitted with a straight line in Th, whose slope is 1/tw and whose zero is toff. itail is the mean of Ih + Ir. |
| km, ios | the same points: current into the hold against Ih − Ir, a straight line |
| rout | the hold at VREF ± 50 mV, Mhot at +3 °C |
| cout | τ from the frequency where out's impedance has a phase of −45°, cout = τ / rout |
| wp_k, wn_k | one DC sweep that turns each bit of pos, then of neg, on alone (ramped in between, so that every point starts from the last): current into the hold less that at code 0 |
| d_hi, d_lo | vhi and vlo at the operating point |
| vos_hi, vos_lo, vw | a copy of each comparator on the window's vhi or vlo, its other input swept about it: the 50% point, and the 10% to 90% width over 2.197. The fine sweep's 4 µV step limits vw, which only needs to be small against one LSB's step at out |
| tcr | the tail at the corner's temperature and 10 K above it |

The bench prints these as lines that are not figures, with S and the DACs' bit-0 currents.

## Agreement with the transistors

At each corner the model's search and the transistors' DC search (dtrange's machinery: benches/search.inc,
set_code.inc, set_mhot.inc, fingers.inc, dc_pins.inc, unchanged) run with Mhot at 3 °C + ΔT, ΔT = −10,
−6, −3, 0, +3, +6 and +10 °C, and N0 is the code at ΔT = 0. err_lsb is the largest difference of
N1 − N0 between the two.

RESULTS
