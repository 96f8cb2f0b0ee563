# prithermdiff: datasheet

Differential temperature sensor IP for IHP SG13G2. It reports the self-heating of a power amplifier's last stage as a digital code, N1 − N0, at 0.28 to 0.39 °C per LSB over process, supply and temperature, so that a production tester or the chip itself can check the amplifier's bias and output power without touching an RF node.

Every figure below names the run that made it. "CI run" is one run of `.ci/run` (which calls `make test`) on a clean clone of the named commit: ptd_core (the transducer pair, the mirrors, RL and both DACs) runs as its extracted layout, the other analog leaves as their schematics with estimated wire loads, and the logic as RTL in d_cosim, or as its synthesised sg13g2 cells where the power bench counts its current. Nothing here is measured on silicon.

## What it is

Two sg13_hv NMOS transducers in weak inversion at about 1 µA each form a differential pair: Mhot sits beside the amplifier, Mref 470 µm away (centre to centre) in the same core. Their current imbalance, carried by cascoded mirrors (gain 6) into RL (1.5 MΩ of rhigh) to VREF, moves the output node by 0.26 to 0.33 V/°C. Two binary-weighted 7-bit current DACs, one on each side of the output, cancel the input temperature offset. A successive-approximation search holds each bit for 32 clocks and reads a two-comparator window of ±d about VREF; its code N is the DAC setting that brings the output into the window. N0 is found with the amplifier idle and kept, N1 with it active, and N1 − N0 is the temperature rise of Mhot over Mref. This is the technique of *Differential temperature sensor with digital offset compensation* (section 3).

The analog side (3.0 to 3.6 V) runs only during a search. The 1.2 V logic sits on a rail (vddsw) that a header switches from VDDD with EN, so every flip-flop is off in power-down; N0 and its valid bit V0 are kept in nine hv latches on VDDA (ptd_ret). A rail detector in ptd_lgate (ptd_det) releases the logic's reset, por_n, once vddsw is above 1.00 V: the threshold comes from a bandgap of its own on VDDA (pnpMPA 1:8), on only while EN is high, so it holds over VDDD's 1.08 to 1.32 V; a timer holds the release until the reference has settled, a latch keeps it until EN falls, and a Schmitt trigger on vddsw gives por_n an edge under 1 ns, 0.3 to 2.1 µs after EN (rows vddsw_detect, por_edge and por_delay). The kit models no mismatch for pnpMPA, so the detector's mismatch row (vddsw_detect_mismatch) holds the spread of its MOS devices and resistors only.

```
 VDDA 3.0-3.6 V, sg13_hv devices                         vddsw: VDDD 1.08-1.32 V through ptd_lgate
+-----------------------------------------------+       +----------------------------------+
| ptd_sense  ptd_bias   beta multiplier, start-up|       | ptd_seq    reset, SEL, BUSY,     |
|            ptd_core   Mhot, Mref, mirrors, RL |       |            N0/V0 write, pins     |
|                       DAC pos, DAC neg  <-lsup-+-------+-- aon, pos[6:0], neg[6:0]         |
|            ptd_window vhi, vlo about VREF     |       | ptd_search SAR, 32 clocks a bit  |
|            ptd_comp x2 -> hi_n, lo_n   -lsdn->+-------+-> hi_n, lo_n                     |
| ptd_ret    9 hv latches: N0, V0 kept   <-lsup-+-------+-- d[7:0], we, v0d, v0we          |
|                                        -lsdn->+-------+-> q[7:0], v0q                    |
| ptd_lgate  header VDDD -> vddsw; bandgap rail |       |  every flip-flop on vddsw: the   |
|            detector -> por_n, alive_h, hold_h |       |  whole logic is off with EN low  |
|                                <-lsup- EN pin |       |                                  |
| ptd_clamp  x19: output pins low in power-down |       |                                  |
| ptd_heater rppd + hv switch    <-lsup- HEAT   |       |                                  |
+-----------------------------------------------+       +----------------------------------+
```

The leaf cells are xschem schematics (xschem/), drawn as circuit diagrams with the reason for each size beside its devices; pictures of them are in doc/leaves/.

## Pins

| pin | dir | level | function |
|---|---|---|---|
| VDDA, VDDD, VSS | supply | 3.0-3.6 V, 1.08-1.32 V, 0 | one ground |
| VREF | in | VDDA/2 | from the bench or a reference, through about 1 kΩ, decoupled by about 100 pF at the pin (the whole-circuit benches' source); returns RL and centres the window |
| CLK | in | 1.2 V, 1 MHz | needed only while EN is high; may stop with EN |
| RST_N | in | 1.2 V | asynchronous reset, active low: clears N0 and V0 (also in power-down), N1 and V1 |
| EN | in | 1.2 V | high: the logic's rail on, one search, results shown; low: power-down at once, no clock needed, N0 and V0 kept, N1 and V1 cleared, every output pin held low |
| SEL | in | 1.2 V | 0: the search's result goes to N0 (amplifier idle); 1: to N1 (active). Taken at the logic's first clock, the edge on which BUSY rises: keep it steady from before EN rises until BUSY rises |
| HEAT | in | 1.2 V | test pin: the on-chip rppd heater on (5.0 to 7.0 mA from VDDA, below) |
| N0[7:0], N1[7:0] | out | 1.2 V | two's complement, −127 to +127; N > 0 means Mhot reads hotter than Mref |
| V0, V1 | out | 1.2 V | N0 valid, N1 valid |
| BUSY | out | 1.2 V | high from the logic's first clock after EN until the result can be read; for SEL = 0 it falls only once V0 reads back from its latch |

Every result pin (N0, N1, V0, V1) reads 0 while BUSY is high, and every output pin is held low by the IP while EN is low (clamps on VDDA-level control, pins_low_powerdown below).

## Timing

```
EN    ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______ (may fall once BUSY falls)
CLK   ____/‾\_/‾\_/‾\_/‾\_ ... 1 MHz ... _/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\______ (may stop with EN)
SEL   ==X===valid=====X=== don't care ====================================
BUSY  ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________
V0,N0 ______________________________ 0 ___________________X== valid ==\___ (pins low with EN low;
                                                                            the latches keep N0, V0)
          |<- vddsw up, por_n, first clock: 2-4 us
          |<------------------ about 332 us: 24 clocks of bias settling, 8 bits x 32 clocks,
                                a ninth hold, the write of N0 and V0 and its readback ----->|
```

- A search from EN's rise to BUSY's fall takes 333 clocks; calibration_time (EN to a valid N0 read back) is in the table.
- A wake with SEL = 0 clears V0 first, so a stale N0 is never shown as valid; a wake with SEL = 1 shows N0 and V0 from the latches and the new N1, V1.
- EN falling at any time powers the IP down within a few µs (r6_analog_off); a search or a write cut short leaves N0 and V0 as they were before the write began.
- RST_N low clears N0 and V0 in the latches even in power-down.

## Test procedure (production tester)

1. Power VDDA and VDDD, hold RST_N low for at least 1 µs, release it. Keep EN and HEAT low.
2. With the amplifier idle and HEAT low, set SEL = 0, start CLK at 1 MHz and raise EN. Wait for BUSY to rise and fall (333 clocks), then read V0 and N0. V0 = 0 means an end code or a dead analog side: fail the part. EN may drop as soon as BUSY falls.
3. Heater check of the sensor (no amplifier needed): raise HEAT, wait for the die to settle (a few ms for the local spot; see below), set SEL = 1, raise EN, wait for BUSY to fall and read V1 and N1. Lower HEAT and EN. Expect N1 − N0 within the window of the heater estimate below for the tester's supply and temperature; a code of 0 ± 1 LSB with V1 = 1 means the transducer or the heater is open.
4. Amplifier check: turn the amplifier on at its test bias, wait for its thermal settling, then set SEL = 1 and raise EN as in step 3 (HEAT low). N1 − N0 is the rise of Mhot over Mref; compare it with the amplifier's expected dissipation (below). Repeat step 2 whenever the die temperature or the supplies have moved, so that N0 is fresh.
5. A code counts only with its V bit set.

### The heater and the expected N1 − N0

The heater is four rppd segments of 20 µm × 10 µm in series (about 536 Ω) switched by an hv NMOS to VSS, on VDDA. Its power (heater bench, CI run below; the switch drop, 78 to 151 mV, is not counted):

| corner | at the corner's VDDA | at 3.3 V |
|---|---|---|
| ss_cold (−40 °C, 3.0 V) | 14.7 mW | 17.8 mW |
| tt (27 °C, 3.3 V) | 19.1 mW | 19.1 mW |
| ff_hot (125 °C, 3.6 V) | 24.3 mW | 20.3 mW |

**Thermal estimate, not a simulation.** ngspice sets each transducer's temperature by its instance offset and knows no heat flow, so the expected code comes from a hand estimate: a point source of power P on a semi-infinite silicon die heats a point at distance r by ΔT(r) = P / (2π k r), with k the thermal conductivity of silicon, 148 W/(m·K) at 300 K, falling about as T^−1.3 (205 at −40 °C, 102 at 125 °C). Package and die attach heat Mhot and Mref alike and cancel in N1 − N0. With the heater's centre at r_h from Mhot's centre and Mref 470 µm further:

N1 − N0 ≈ P / (2π k) · (1/r_h − 1/(r_h + 470 µm)) / step

| corner | P (mW) | k (W/(m·K)) | r_h = 10 µm: ΔT, N1 − N0 | r_h = 25 µm: ΔT, N1 − N0 |
|---|---|---|---|---|
| ss_cold | 14.7 | 205 | 1.1 °C, about 4 LSB (0.26 LSB/mW) | 0.43 °C, about 1.5 LSB (0.10 LSB/mW) |
| tt | 19.1 | 148 | 2.0 °C, about 6 LSB (0.34 LSB/mW) | 0.78 °C, about 2.5 LSB (0.13 LSB/mW) |
| ff_hot | 24.3 | 102 | 3.7 °C, about 10 LSB (0.41 LSB/mW) | 1.4 °C, about 4 LSB (0.16 LSB/mW) |

The step is the dtrange bench's 0.29, 0.31 and 0.37 °C/LSB at ss_cold, tt and ff_hot (CI runs of d3ba954 and c427f07, the same figures). The heater is not part of the drawn core: place it within 10 µm of Mhot, on the side away from Mref, to get a check of several LSB; at 25 µm the heater check is only a few LSB and ±1 LSB of quantisation matters. The same formula gives the amplifier's contribution: its last stage dissipating P_PA at r from Mhot gives about P_PA / (2π k r) less the same at Mref, for example 100 mW at 50 µm about 2 °C, 6 to 7 LSB at tt. The local spot settles in microseconds to milliseconds; the die in tens of milliseconds, which cancels. These numbers are estimates to be replaced by a measurement on silicon.

## Electrical characteristics

<!-- electrical table: written by doc/datasheet.py from the CI run of 3eb6629; do not edit -->

From the CI run of commit 3eb6629 (`.ci/run` on a clean clone): ptd_core as its extracted layout, the other leaves as schematics with estimated wire loads, the logic as RTL in d_cosim (the power bench's second run: its synthesised cells). Min and max are over every value of the three corners (tt, ss_cold, ff_hot) and their samples; typ is tt's value, or the median of tt's samples; for a row judged on mean ± 3 sigma, min and max are the worst bounds and typ is tt's mean. A blank typ means the row is measured at other corners only. Met compares min and max with the limit; a stretch row is a goal beyond the specification's limits.

| row | figure | limit | min | typ | max | unit | met | corners | source |
|---|---|---|---|---|---|---|---|---|---|
| calibration_time | calib.t_cal_us | ≤ 400 | 331.0 | 332.0 | 333.0 | µs | yes | tt, ss_cold, ff_hot | specification |
| function_every_corner | calib.dt_codes | ≥ 10 and ≤ 25 | 14.0 | 16.0 | 17.0 | LSB | yes | tt, ss_cold, ff_hot | specification |
| function_typical | main.dt_codes | ≥ 10 and ≤ 25 | 16.0 | 16.0 | 16.0 | LSB | yes | tt | specification |
| active_current | power.iact_ua | ≤ 50 | 40.0 | 40.0 | 40.0 | µA | yes | tt | specification |
| powerdown_current | power.ipd_ua | ≤ 1 | 0.0538 |  | 0.0538 | µA | yes | ff_hot | specification |
| bias_startup | startup.t_start_us | ≤ 20 | 4.62 | 8.04 | 12.6 | µs | yes | tt, ss_cold, ff_hot | specification |
| trimmed_offset | trim.resid_mv | ≤ 150, 20 samples | 1.98 | 30.2 | 121.4 | mV | yes | tt, ss_cold, ff_hot | specification |
| untrimmed_offset | trim.ito_c | reported (stretch), 20 samples (3sigma) | -2.9 | -0.0017 | 3.03 | °C | no limit | tt, ss_cold, ff_hot | specification |
| dt_range | dtrange.range_c | ≥ 10 | 15.0 | 15.0 | 15.0 | °C | yes | tt, ss_cold, ff_hot | specification |
| dt_step | dtrange.step_c | ≥ 0.2 and ≤ 0.5 | 0.278 | 0.312 | 0.385 | °C/LSB | yes | tt, ss_cold, ff_hot | specification |
| lsb_output_step | dtrange.lsb_mv | ≤ 250 | 73.3 | 89.4 | 117.3 | mV | yes | tt, ss_cold, ff_hot | specification |
| sensitivity | sens.s_v_per_c | ≥ 0.25 | 0.263 | 0.292 | 0.325 | V/°C | yes | tt, ss_cold, ff_hot | specification |
| linearity | sens.lin_pct | ≤ 5 | 0.919 | 1.38 | 2.09 | % | yes | tt, ss_cold, ff_hot | specification |
| sensitivity_2c | sens.s2_v_per_c | ≥ 0.5 (stretch) | 0.263 | 0.292 | 0.326 | V/°C | no (stretch) | tt, ss_cold, ff_hot | specification |
| model_agreement | model.err_lsb | ≤ 1 | 0 | 0 | 1 | LSB | yes | tt, ss_cold, ff_hot | specification |
| logic_bench | logic.failures | ≤ 0 | 0 | 0 | 0 |  | yes | tt | specification |
| logic_reset | logic.x_outputs | ≤ 0 | 0 | 0 | 0 |  | yes | tt | specification |
| flow_violations | flow.violations | ≤ 0 | 0 | 0 | 0 |  | yes | tt | specification |
| setup_slack | flow.setup_slack_ns | ≥ 0 | 47.9 | 47.9 | 47.9 | ns | yes | tt | specification |
| hold_slack | flow.hold_slack_ns | ≥ 0 | 0.117 | 0.117 | 0.117 | ns | yes | tt | specification |
| comp_offset | comp.vos_mv | ≥ -20 and ≤ 20, 20 samples (3sigma) | -7.84 | -0.0677 | 7.71 | mV | yes | tt | project |
| comp_crowbar | comp.crowbar_ua | ≤ 2 | 0.245 | 0.352 | 0.417 | uA | yes | tt, ss_cold, ff_hot | project |
| comp_input_range | comp.cm_errors | ≤ 0 | 0 | 0 | 0 |  | yes | tt, ss_cold, ff_hot | project |
| vdda_first | shifters.f7_ivdda_end_na | ≤ 50 | 0.0129 | 0.0129 | 11.2 | nA | yes | tt, ss_cold, ff_hot | project |
| vdda_first_output | shifters.f7_y_max_v | ≤ 0.5 | 0.0736 | 0.139 | 0.186 | V | yes | tt, ss_cold, ff_hot | project |
| heater_power | heater.heat_3v3_mw | ≥ 10 and ≤ 30 | 17.8 | 19.1 | 20.3 | mW | yes | tt, ss_cold, ff_hot | project |
| heater_leakage | heater.leak_na | ≤ 50 | 9.1e-06 | 0.00651 | 10.3 | nA | yes | tt, ss_cold, ff_hot | project |
| header_drop | lgate.drop_mv | ≤ 20 | 2.84 | 3.38 | 5.34 | mV | yes | tt, ss_cold, ff_hot | project |
| vddsw_por_first | lgate.por_lead_ns | ≥ 0 | 3.05 | 3.48 | 4.52 | ns | yes | tt, ss_cold, ff_hot | project |
| alive_fall | lgate.alive_fall_ns | ≤ 1000 | 29.6 | 29.9 | 34.1 | ns | yes | tt, ss_cold, ff_hot | project |
| vddsw_detect | lgate.det_v | ≥ 0.95 and ≤ 1.06 | 0.994 | 1 | 1.02 | V | yes | tt, ss_cold, ff_hot | project |
| vddsw_detect_mismatch | det.det_v | ≥ 0.95 and ≤ 1.06, 20 samples | 0.974 | 1.01 | 1.03 | V | yes | tt, ss_cold, ff_hot | project |
| por_edge | lgate.por_edge_ns | ≤ 5 | 0.399 | 0.543 | 0.81 | ns | yes | tt, ss_cold, ff_hot | project |
| por_delay | lgate.por_delay_us | ≤ 3 | 0.335 | 1.05 | 2.06 | us | yes | tt, ss_cold, ff_hot | project |
| lgate_awake_vdda | lgate.iawake_vdda_ua | ≤ 5 | 2.55 | 2.55 | 2.55 | uA | yes | tt | project |
| lgate_powerdown_vddd | lgate.ipd_vddd_na | ≤ 100 | 1.54e-06 | 0.00542 | 1.01 | nA | yes | tt, ss_cold, ff_hot | project |
| lgate_powerdown_vdda | lgate.ipd_vdda_na | ≤ 20 | 0.00984 | 0.0145 | 1.99 | nA | yes | tt, ss_cold, ff_hot | project |
| pin_clamp_drive | lgate.pin_high_pct | ≥ 95 | 100.0 | 100.0 | 100.0 | % | yes | tt, ss_cold, ff_hot | project |
| pin_clamp_hold | lgate.pin_pd_mv | ≤ 50 | 8.48e-05 | 0.00821 | 0.00821 | mV | yes | tt, ss_cold, ff_hot | project |
| r6_shifter_release | shifters.r6_fall_ns | ≤ 1000 | 25.4 | 26.4 | 31.0 | ns | yes | tt, ss_cold, ff_hot | project |
| r6_shifter_off | shifters.r6_y_late_v | ≤ 0.5 | 7.95e-12 | 7.8e-10 | 6.2e-07 | V | yes | tt, ss_cold, ff_hot | project |
| lsup_powerdown_vdda | shifters.lsup_pd_vdda_na | ≤ 3 | 0.00651 | 0.00651 | 0.376 | nA | yes | tt, ss_cold, ff_hot | project |
| lsdn_dead_rail | shifters.lsdn_dead_pa | ≤ 100 | 4.66e-13 | 8.68e-12 | 1.74e-09 | pA | yes | tt, ss_cold, ff_hot | project |
| ret_write | ret.write_errors | ≤ 0 | 0 | 0 | 0 |  | yes | tt, ss_cold, ff_hot | project |
| ret_r3 | ret.r3_flips | ≤ 0 | 0 | 0 | 0 |  | yes | tt, ss_cold, ff_hot | project |
| ret_clear | ret.rst_errors | ≤ 0 | 0 | 0 | 0 |  | yes | tt, ss_cold, ff_hot | project |
| ret_leakage | ret.leak_na | ≤ 50 | 0.0106 | 0.0329 | 2.98 | nA | yes | tt, ss_cold, ff_hot | project |
| ret_v0_powerup | retpu.v0_ones | ≤ 0, 20 samples | 0 | 0 | 0 |  | yes | tt | project |
| off_state_op | offop.op_direct | ≥ 1 | 1 | 1 | 1 |  | yes | tt, ss_cold, ff_hot | project |
| bias_stability | bias_loop.loop_gain | ≤ 1 | 0.338 | 0.347 | 0.37 |  | yes | tt, ss_cold, ff_hot | project |
| dac_dnl | dac_dnl.dnl_lsb | ≤ 0.5, 20 samples (3sigma) | 0.01 | 0.136 | 0.263 | LSB | yes | tt | project |
| kit_mos_temperature | kit_temp.dvgs_mv_per_k | ≥ -3 and ≤ -0.5 | -1.63 | -1.31 | -1.11 | mV/K | yes | tt, ss_cold, ff_hot | project |
| kit_res_temperature | kit_temp.rtc_ppm_per_k | ≥ -4000 and ≤ -1000 | -2323.2 | -2258.0 | -2182.5 | ppm/K | yes | tt, ss_cold, ff_hot | project |
| kit_dta | kit_temp.dta_ratio | ≥ 0.95 and ≤ 1.05 | 1 | 1 | 1 |  | yes | tt, ss_cold, ff_hot | project |
| window_margin | trim.win_margin_mv | ≥ 40, 20 samples | 43.8 | 83.5 | 134.8 | mV | yes | tt, ss_cold, ff_hot | project |
| window_d_max | window.d_mv | ≤ 130 | 66.1 | 86.8 | 119.2 | mV | yes | tt, ss_cold, ff_hot | project |
| r6_analog_off | r6.r6_off_us | ≤ 5 | 0.0946 |  | 0.105 | us | yes | ss_cold, ff_hot | project |
| r6_powerdown | r6.r6_i_late_ua | ≤ 1 | 9.95e-05 |  | 0.0568 | uA | yes | ss_cold, ff_hot | project |
| pins_low_powerdown | power.pins_pd_mv | ≤ 100 | 0.00149 | 0.00149 | 0.00393 | mV | yes | tt, ff_hot | project |

Every row was measured in that run.
<!-- end of electrical table -->

### Operating point

At the null at tt (sens bench, extracted core, CI runs of c427f07 and 5f6d03a): vg 1.42 V, Mhot 0.956 µA, Mref 0.953 µA; out swings from 0.22 to 3.06 V. The window's half-width d is 86.8, 66.1 and 119.2 mV at tt, ss_cold and ff_hot (window bench, schematic, its own run).

### Power

Active current (power bench, tt): both rails over the N0 search on transistors with the RTL in d_cosim, plus the logic cells' own current from the bench's second run, scaled from its wake and ten counting clocks to one search by the RTL's clock counts (a scaled figure, not a simulation of the whole search on cells). Power-down current (power bench, ff_hot): both rails over the last 10 µs of at least 20 µs of power-down, with N0 and V0 read back after the wake. Figures in the table (active_current, powerdown_current).

### Area

| part | area | source |
|---|---|---|
| ptd_core (pair, mirrors, RL, both DACs) | 112,170 µm² (506 × 222 µm) | drawn, signoff/ptd_core.toml |
| ptd_bias | 12,561 µm² (324 × 38.5 µm) | drawn, signoff/ptd_bias.toml |
| ptd_window | 1,624 µm² (44 × 37 µm) | drawn, signoff/ptd_window.toml |
| ptd_comp (two in the IP) | 3,203 µm² each (107 × 30 µm) | drawn, signoff/ptd_comp.toml |
| the other analog leaves, ptd_ret, shifters, clamps, heater | not drawn | an estimate below |
| the logic (ptd_seq, ptd_search) | 26,955 µm² die; 6,584 µm² of cells, 41 % of a 16,047 µm² core | the stock ORFS flow (flow/), its finish report in the CI run of c427f07 |

**Whole IP, an estimate** (made while only the core was drawn; the bias, the window and the comparators, drawn since in 20,591 µm² together, are among the leaves it counts). The devices of the other analog leaves, counted from their schematics with the instance counts of spice/ptd_sense.spice and spice/ptd_analog.spice (29 ptd_lsup, 11 ptd_lsdn, 19 ptd_clamp, two comparators, the bias, the window, ptd_lgate, ptd_ret and the heater), take about 34,000 µm² as drawn devices (each finger's length plus contacts, each width plus an hv border of 1.5 µm a side; 29 up-shifters 14,500 of it, ptd_lgate's header 9,900). At a device density of 40 %, usual for analog blocks with hv wells, they need about 85,000 µm²; with the core (112,170 µm²) and the logic's die (26,955 µm²) that is about 0.22 mm² for the whole IP, before the heater's placement beside Mhot and the supply rings.

### Noise

**An estimate from .noise, not a measurement of the clocked circuit.** ngspice has no periodic noise analysis and its devices are silent in a transient, so the search's holds cannot show noise. The sens bench (CI run below) runs .noise on the sensing chain at the null of each corner, with the extracted core, from 1 Hz to 100 MHz (which holds the output node's pole), and refers the output noise to Mhot's temperature through the measured sensitivity:

<!-- noise table: written by doc/datasheet.py from the CI run of 3eb6629; do not edit -->

| corner | out, 1 Hz to 100 MHz (µV rms) | referred to Mhot (m°C rms) |
|---|---|---|
| tt | 8062 | 27.6 |
| ss_cold | 7329 | 27.9 |
| ff_hot | 8767 | 27.0 |

(sens bench, CI run of 3eb6629)
<!-- end of noise table -->

One LSB moves the output by 73 to 117 mV (lsb_output_step), so this noise is a small share of a step, and of the window's half-width d (66 to 119 mV); most of it is the transducers' and mirrors' flicker noise, which the two searches of N0 and N1 see at different times.

## Curves

Output node against Mhot's temperature about the null at the trim code, three corners (sens):

![out against dT](plots/out_vs_dt.png)

N1 − N0 against ΔT: the model's records in 0.1 °C steps (doc/model/) and the transistors' DC searches at ±5, ±10 and ±15 °C (dtrange):

![N1 - N0 against dT](plots/dn_vs_dt.png)

The trimmed residual |out − VREF| of 20 mismatch samples at each corner (trim):

![trimmed residual](plots/trim_residual.png)

The three plots and the tables above are written by doc/datasheet.py (`make datasheet RUN=path/build/signoff/prithermdiff`) from the CI run of 3bf0bc2 (its values.csv, the sens runs' sweep and noise lines, dtrange's points) and from the model's linearity records, doc/model/linearity.csv, written by `make model-linearity` on commit 6e3dece (doc/model_linearity.txt: 3.19, 3.48 and 2.75 LSB/°C at tt, ss_cold and ff_hot, no falling step). The model's records and the transistors' points come from different runs and commits; the analog netlist is the same in both.

## Layout

![ptd_core layout](ptd_core_layout.png)

ptd_core (the transducer pair, the mirrors, RL and both DACs) is drawn by layout/ptd_core.tcl, a Magic script on the drawing scheme of layout/common.tcl that places the kit's own device generators with the schematic's sizes and wires them straight: devices in rows, Metal2 stubs from each pin to Metal3 tracks in the channel between two rows, a tap band in every channel but the one where the NMOS rows meet the PMOS rows (VSS among the NMOS rows, VDDA among the PMOS rows), and Metal4 risers in one spine in the middle where the ports are labelled. Mhot sits at the block's left end and Mref at its right end, 441 um apart edge to edge (470 um between centres), each with a 10u/1u dummy finger on both sides and the same margins; the mirrors are single fingers in a common-centroid order with dummies at both ends; RL's 48 rhigh segments lie in the row between the NMOS and PMOS mirrors; each DAC's 127 units fill a 16 x 8 array inside a ring of dummy units, each bit's units in pairs mirrored about the array's centre (bit 0 beside the centre). In power-down no node of the core rests on leakage: nine 0.5u/0.5u PMOS in one row pull the mirrors' gates, their cascode nodes, sref and the pair's tail and tb to VDDA while aon is low, and in each DAC seven 0.5u/0.5u NMOS, driven by the DAC's own inverse of aon, pull the steering nodes d0-d6 to VSS (doc/failures.md, off-state operating point).

    make layout     # build/layout/BLOCK.gds and BLOCK_sch.spice (the LVS schematic) of each drawn block
    make extract    # build/extracted/ptd_core.spice, then ptd_core_temps.spice with trise on Mhot and Mref
    signoff run signoff/ptd_core.toml

One run of `make layout extract` and `signoff run signoff/ptd_core.toml` on commit 41bd5ab (50 s on 8 cores, 135 s of CPU): drc, lvs and pex pass (no error in the kit's KLayout deck; 142 devices and 77 nets match after merging; the area is in the table above), and the extracted core's sensitivity at its null with the real bias (core_null bench) is 0.292, 0.263 and 0.325 V/°C at tt, ss_cold and ff_hot against 0.25 (against Mref's temperature −0.292, −0.263 and −0.325), with out − VREF at code 0 of −30.1, −17.6 and −40.7 mV. In the CI run of commit 351aa75 the core's configuration ended SIGNOFF PASS (drc, lvs, pex, its rows and the layout fault), and every transistor bench of signoff/prithermdiff.toml ran this extracted core.

### The drawn leaves: bias, window, comparator

ptd_bias, ptd_window and ptd_comp are drawn by their own short scripts (layout/ptd_bias.tcl, ptd_window.tcl, ptd_comp.tcl) on the core's drawing scheme, which the four scripts share in layout/common.tcl. Each has its own configuration of kind analog (signoff/ptd_bias.toml, ptd_window.toml, ptd_comp.toml: DRC, LVS, C-only extraction and one row on the block alone), and signoff/prithermdiff.toml lists each as a [[cell]] with its layout, so every transistor bench runs its extraction, without its estimated wire loads.

![ptd_bias layout](ptd_bias_layout.png)

**ptd_bias** (324 × 38.5 µm, 12,561 µm², 813 fF of wiring): the K = 8 pair as 18 single 5u/1u fingers in the order B B B B A B B B B B B B B A B B B B (M1 = A, M2 = B, both centroids at the middle) with a dummy at each end; RB's two segments between three dummy segments (heads on VSS); the PMOS mirror and the copies gated by vbc (M3, M4, M5, M7, M11) in one group with a dummy at each end; the start-up (Msu1-Msu4, Msc, Mss, Msi) at the block's far end, about 250 µm from the pair. Its row, bias_start (benches/blocks/bias_start.sp: the extracted bias alone, its lines loaded by the core's extraction, the window's source and sink and the comparators' vbn devices): 6.88 / 9.26, 10.60 / 13.98 and 4.60 / 7.93 µs after aon's release / the VDDA ramp at tt, ss_cold and ff_hot against 20 µs, with I_B 1.040, 0.544 and 2.402 µA (`signoff run signoff/ptd_bias.toml` on 5bf142e).

![ptd_window layout](ptd_window_layout.png)

**ptd_window** (44 × 37 µm, 1,624 µm²): the eight rhigh segments of Rt (vhi to VREF) and Rb (VREF to vlo) in one row in the common-centroid order T B B T T B B T, a dummy segment at each end; the source MPs and the sink MNs, single fingers of the bias's own units (2u/4u PMOS, 1u/4u NMOS), each between two dummies at the block's left edge, the side that faces ptd_bias. Its rows: d on the real bias (the drawn ptd_bias) is 86.81, 66.11 and 119.22 mV at tt, ss_cold and ff_hot, against d ≥ 65, 57 and 79 mV (2d − step ≥ 40 mV with each corner's largest LSB step, 90.1, 73.9 and 117.3 mV) and d ≤ 130 mV (`signoff run signoff/ptd_window.toml` on ee1ef0d); extraction moved none of them by 0.01 mV from the schematic's.

![ptd_comp layout](ptd_comp_layout.png)

**ptd_comp** (107 × 30 µm, 3,203 µm², 167 fF of wiring): the input pair M1/M2 as two 4u/2u fingers a side and the load M3/M4 as two 1u/8u fingers a side, each in A B B A order, mirrored about the group's centre, with a dummy at each end; both sides' drains (n1, x) on tracks of the same channels and neighbouring risers. Its row, comp_offset over 20 mismatch samples at each corner on the drawn bias: −6.90 to +6.50, −6.88 to +6.43 and −6.93 to +6.62 mV (mean ± 3 sigma) at tt, ss_cold and ff_hot against ±20 mV (`signoff run signoff/ptd_comp.toml` on 57b159c). The wiring slows it: at tt its fall and rise delays are 0.43 and 0.85 µs, against 0.29 and 0.61 µs on the schematic (the comp bench's tpd_fall_us, tpd_rise_us, 50 mV of overdrive), well inside the 32 clocks for which the search holds each bit before it reads the window.

Two of the kit's rules are measured again by the project's own scripts, on top of the kit's deck that sign-off runs (`make layout-rules`, KLayout's Python module). layout/rule_lub.py takes the distance from every point of N+ active outside NWell to the nearest substrate tie (LU.b, 20 um); the kit's deck only asks that each N+ shape touch a tie grown by 20 um. layout/rule_widemetal.py measures the space in front of every edge of a wide line: M1.e and M1.f, Mn.e and Mn.f on Metal2 to Metal5, and TM2.bR, which the kit's deck runs only as a recommended rule. Each script's comment says where its definition of width and parallel run differs from the kit's. On commit 2f6afcb the core gives lub_violations = 0, with its farthest N+ point 7.865 um from a tie (50 N+ areas, 3 tie bands), and widemetal_violations = 0 (100 wide edges each on Metal1, Metal2 and Metal3, none on Metal4, Metal5 or TopMetal2). Their tests on small layouts that the test draws pass (`make test-layout-rules`, part of `make test-units`): 171 checks on commit 2f6afcb, and 173 on commit 2809208, which adds a run with no PDK_ROOT for each script.

## Verification

Four planted faults, each a patch that sign-off applies to a copy and whose first lines say that it is a deliberate test bug: the layout slip (tests/faults/layout_slip.patch: each DAC's centre slots both given to bit 0, so bit 0 is drawn with two units) caught by LVS in 9 s (`signoff run signoff/ptd_core.toml` on 2f6afcb), and ptd_bias's RB drawn twice too long (tests/faults/bias_rb_long.patch, which halves I_B and with it the model's S, I_LSB and d) caught by core_sensitivity, both in `signoff run signoff/ptd_core.toml` on c427f07 (SIGNOFF PASS, 4.4 CPU-minutes); ptd_ret's V0 capacitors on the wrong nodes caught by ret_v0_powerup (CI c427f07 and 5f6d03a); the ninth hold re-reading lo_n (tests/faults/ninth_hold_lo.patch) caught by logic_bench with 148 failed checks (CI c427f07 and 5f6d03a; ret_v0_powerup read 3 on each of the 20 samples).

The logic's own supply current, which the whole-circuit run with the RTL in d_cosim cannot give, is the power bench's second run: benches/power_logic.tcl simulates ptd_seq and ptd_search as their synthesised sg13g2 cells alone on vddsw (an ideal 1.2 V source for ptd_lgate's output, its drop ignored) over the wake and ten counting clocks, and scales the charge to one SEL = 0 search by the clocks that an Icarus run of the RTL counts in each phase (benches/power_logic_count.sv). The figure is scaled, not simulated over the whole search:

    make power-logic        # about 9 CPU-minutes at tt; prints ilogic_ua and its parts
    make power-logic-full   # the whole search on the cells, which bounds the scaling: about 95 CPU-minutes, not in CI

Runs of the bench on commits c9a42aa and 90a1e7a at tt (`signoff sim` of a scratch configuration holding it as a command bench) both gave ilogic_ua = 1.1809 uA: the wake 12.33 pC, 1.199 pC per counting clock over 311 counting clocks, 0.700 pC per sequencer clock over the 11 clocks of the write and readback, 333 clocks and 332.75 us from EN's rise to BUSY's fall, and 47.6 nA with the clock stopped; they took 548 and 566 s of ngspice CPU on a shared machine (56 and 71 s for the rail's ramp, 492 and 495 s for the wake and counting clocks). A reference at tighter tolerances reads the counting clock 2% lower, and a longer run over the first trial hold shows that the ten counting clocks kept miss the timer's carries and each hold's last two clocks, so the scaled figure is about 3% low, near 1.22 uA (doc/failures.md). `make power-logic-full` has not been run to the end: it was started only to check that its deck reads and takes its operating point, and stopped within two minutes of CPU.

The model, the logic and the flow have make targets of their own besides sign-off's benches:

    make model              # model/ptd_core.va with OpenVAF, and the search's RTL for d_cosim
    make model-linearity    # N1 - N0 against dT over +-15 C in 0.1 C steps on the model (outside CI)
    make model-calib        # 200 mismatch draws of a calibration on the model (outside CI)
    make test-logic         # the logic bench by hand: the self-checking bench with the reset test
    make flow               # the kit's stock ORFS flow on ptd_seq and ptd_search, slow and fast, 5 % derate
    make leaf-png           # the leaves' pictures in doc/leaves (xschem's SVG export, rsvg-convert)
    make datasheet RUN=<clone>/build/signoff/prithermdiff   # the datasheet's tables and plots from a CI run

The model (doc/model.md) takes every parameter from block simulations at the corner on the extracted core, runs the search's RTL in d_cosim on it at seven ΔT points and compares N1 − N0 with the transistors' DC search at the same points. The logic bench (benches/logic.tcl) runs a self-checking SystemVerilog bench around a behavioural sensor (benches/logic/ptd_sensor.sv, also used by the power bench's clock count) and an Icarus reset test, each on the RTL and on the synthesised netlists with every flip-flop unknown at each wake. The flow script (flow/flow.tcl) leaves out the flow's `make lvs`, which fails as installed; signoff's own LVS serves the drawn core.

## CI time

The last CI run (3eb6629, `.ci/run` on a clean clone with an empty HOME) took 3,997 s (66.6 minutes) on 8 cores, with all five configurations at SIGNOFF PASS. `make crossings` of the same commit ran beside it: started at nice 19 in a session of its own, it formed its own scheduling group, and Linux's autogroups shared the cores between the two groups as equals for the first 32 minutes (CI's ngspice processes at about 60 % of a core, load 12 to 19); after the crossings' group was set to nice 19 the CI's processes ran at 97 to 99 %. The run of ee1ef0d, alone on the machine, took 2,993 s (49.9 minutes), against 52.2 minutes for 680d562 before the drawn leaves; since then the core has gained its 18 off-switch devices (869 in its extraction) and nothing else that a simulation carries. A second run, of f0f97f4 (3eb6629 with documents only), beside the crossings run at nice 19 for its whole time, had not finished after 60 minutes, since the crossings' twelve processes took the logical cores that CI's tail left idle; it was stopped then, with its four block configurations passed. All are over the 30 minutes aimed at.

What each configuration costs (`/usr/bin/time` of `signoff run` on 3eb6629, one run each, beside the crossings run): signoff/ptd_core.toml 4.1 CPU-minutes (99 s wall; its faults, bias_rb_long and the layout slip, 95 s of it), ptd_window.toml 0.2 (5 s), ptd_comp.toml 5.1 (43 s; 60 sample runs of the comp bench), ptd_bias.toml 5.5 (129 s; bias_start carries the core's extraction). The four run one after another before the whole circuit's, 4.6 minutes of CI's wall time. Drawing the leaves added little to the whole circuit's runs: in calib's netlist the extracted bias, window and two comparators hold 51 devices more than their schematics (dummies and split fingers) and 1.25 pF of wiring in 400 capacitors, against the core's 869 devices and 8.0 pF in 2,269 capacitors.

Where the time goes, from the 3eb6629 run's folders (each run's time from its deck to the end of its log, one ngspice thread a run, wall time, so inflated by the sharing above; 446 minutes in all): trim's 60 samples 112 minutes, calib at three corners 82, power 54, dtrange 48 (two processes a corner), the model bench 43, main 28, sens 23, r6 13, startup 9, ret 9, shifters 7, the rail detector's 60 samples (det) 4, the flow 4, and the other block benches (comp, dac_dnl, offop, lgate, retpu, the logic's benches) about 9; synthesis, the block configurations, the faults and the unit tests take the rest of the wall time. ret and shifters run at trtol 1, and ret with a 10 ns maximum step, for ptd_det's edges (doc/failures.md). The drawn core's extracted capacitors cost a third of each simulation's time, and the whole-circuit decks keep a 50 ns maximum step and XSPICE's default trtol, because longer steps or trtol 7 made d_cosim's Icarus side meet a rejected analog step ('time reversal') or stop the run (doc/failures.md, CI time, where the levers tried are listed with their measured effect). The DC decks skip ngspice's first Newton pass (`option noopiter`, benches/dc_pins.inc), which never converges on the extracted core: trim at ss_cold took about 119 s a sample with it, against 190 to 290 s.

## Open items

What is not met or not built stands on signoff/pending, which CI prints; the README lists it with reasons. A part with an item open there is not signed off.
