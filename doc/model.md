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

The figures below come from `signoff sim signoff/prithermdiff.toml model --corner C`, one corner
after the other on a machine shared with other runs: tt on commit ecf64ca, ss_cold and ff_hot on the
working copy that became commit 4e8516e (the same decks, split into benches/model_decks.tcl; the
ss_cold run before the bench's timing lines were added).

| corner | err_lsb | N1 − N0 at −10, −6, −3, 0, +3, +6, +10 °C, model | transistors | N0 (both) |
|---|---|---|---|---|
| tt | 0 | −33, −20, −10, 0, 9, 19, 31 | the same | 10 |
| ss_cold | 1 | −36, −22, −11, 0, 10, 20, 34 | −36, −22, −11, 0, 10, 21, 34 | 11 |
| ff_hot | 0 | −27, −16, −8, 0, 9, 17, 28 | the same | 8 |

At ss_cold the model keeps N = 31 where the transistors keep 32 with Mhot at +9 °C, so the row is met
there with no margin. Each code of the model agrees with the transistors' at every other point.

The parameters that the block simulations gave:

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| S = km · itail · rout / tw (V/°C) | 0.2928 | 0.263 | 0.3262 |
| itail (µA), I_B = itail / 2 | 1.909 | 0.985 | 4.485 |
| tw (K) | 62.96 | 52.78 | 78.94 |
| toff (K) | 0.033 | 0.035 | 0.025 |
| largest residual of the tanh fit (K) | 0.047 | 0.049 | 0.037 |
| km | 6.037 | 6.027 | 6.037 |
| ios (nA) | −20.1 | −8.2 | −44.7 |
| rout (MΩ) | 1.600 | 2.339 | 0.951 |
| τ (ns), cout (fF) | 188, 117 | 268, 114 | 117, 123 |
| bit 0 of pos, neg (nA) | 56.72, 56.19 | 31.77, 31.58 | 124.2, 123.0 |
| d_hi, d_lo (mV) | 87.04, 86.58 | 66.20, 66.02 | 119.5, 118.9 |
| vos_hi, vos_lo (µV) | 21, −23 | 23, −24 | 23, −25 |
| tcr (ppm/K) | −2091 | −1809 | −2464 |

out's time constant is 0.1 to 0.3 µs on the extracted core, far below the 2 to 3 µs that the
architecture's budget assumed for C_out ≤ 0.5 pF: the drawn out node carries about 0.12 pF.

## CPU time

Measured with `/usr/bin/time` around `signoff sim` (user time, so signoff's own overhead is in it):
606 s at tt, 687 s at ss_cold and 423 s at ff_hot, 29 CPU-minutes for the three corners. The
transistors' search runs beside the rest as a second ngspice process: at ff_hot 298 s of wall time,
against 116 s for the block simulation and 4 s for the seven model searches (0.4 to 0.6 s each). At
ss_cold the transistor search is about 600 s, 84 s a point, with `option noopiter` (doc/failures.md).

## Long records

`make model-linearity` and `make model-calib` (benches/model_records.tcl) run outside CI and write
doc/model_linearity.txt and doc/model_calib.txt, failures included. Each corner's parameters come
from the same block simulation as in the bench, run again for the record. The calibration's draws
take their spread from the transistor benches' 20-sample runs in the CI run of commit d3ba954, not
from mismatch in the block simulation: the untrimmed input offset (trim.ito_c) at each corner as a
spread of toff, the DACs' worst DNL (dac_dnl, 0.28 LSB at 3 sigma) as a unit spread of
0.28 / (3 √127) on each bit's weight, scaled by 1/√(2^k), and the comparators' offset
(comp_offset, −9.5 to 8.4 mV) as a spread of vos_hi and vos_lo. The last two are measured at tt only
and serve at every corner.

The records of commit 6e3dece, `make model-linearity` and `make model-calib` run side by side (six
processes, one a corner and record), written by make into
doc/model_linearity.txt, doc/model_calib.txt and doc/model/linearity.csv; both exited 0. Wall time a
corner, block simulation included: linearity 358, 348 and 305 s, calibration 416, 408 and 361 s at
tt, ss_cold and ff_hot, about 37 minutes of CPU for both records.

| corner | best-fit slope (LSB/°C) | °C/LSB | largest deviation from the line | N1 − N0 at −15 / +15 °C | 200 calibrations: N1 − N0 (count) | mean, sigma |
|---|---|---|---|---|---|---|
| tt | 3.187 | 0.314 | 1.21 LSB | −49 / +46 | 15 (10), 16 (189), 17 (1) | 15.96, 0.23 |
| ss_cold | 3.476 | 0.288 | 1.39 LSB | −53 / +50 | 17 (111), 18 (89) | 17.45, 0.50 |
| ff_hot | 2.745 | 0.364 | 0.88 LSB | −41 / +41 | 13 (54), 14 (146) | 13.73, 0.44 |

- Linearity: no falling step and no end code over ±15 °C at any corner; the deviation from the
  best-fit line is largest at the ends, where the pair's tanh compresses. One code step takes 0.3 or
  0.4 °C everywhere over ±15 °C at tt; the slopes match dtrange's step_c on transistors (0.278 to
  0.385 °C/LSB in the CI run of c427f07).
- Calibration: N0 with Mhot at +3 °C, N1 at +8 °C. Every one of the 600 draws gave N1 − N0 within the
  function row's 10 to 25 LSB with both codes valid. The calib bench on transistors read 16, 17 and 14 at
  tt, ss_cold and ff_hot in the CI run of c427f07, each among the model's most frequent values there.

## Planted fault

tests/faults/bias_rb_long.patch draws ptd_bias's two RB segments at twice the rhigh unit's length
(21 um), in its schematic (xschem/ptd_bias.sch) and its layout script (layout/ptd_bias.tcl) alike, so
that LVS still matches and Magic's extraction, which every transistor bench runs, carries it. RB
doubles and I_B falls to about half, and the model's I_B, I_LSB, d and S follow it. Its [[fault]]
entry is in signoff/ptd_core.toml, which lists ptd_bias with its layout: the core_null bench on the
extracted core and bias reads core_sensitivity 0.154, 0.139 and 0.172 V/°C at tt, ss_cold and ff_hot
against 0.25 (0.292, 0.263 and 0.325 without it; `signoff run signoff/ptd_core.toml` on 5bf142e).

The model bench under the patch (one run, `signoff sim signoff/prithermdiff.toml model --corner tt`
on a clone of 9e41a15 with the patch applied and `make all`, every drawn block extracted): the
parameters it reads from the block simulation move with the fault, I_B 0.450 µA (0.954 in the CI
run of ee1ef0d), S 0.1544 V/°C (0.2928), I_LSB 28.1 and 27.7 nA (56.7 and 56.2), d 42.6 and 42.1 mV
(87.0 and 86.6), and the model still follows the transistors: model_agreement 0 LSB. The run took
173 s of block simulation and 402 s of transistor search (wall, beside each other).
