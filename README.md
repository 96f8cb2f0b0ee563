# prithermdiff

prithermdiff is a differential temperature sensor IP for IHP SG13G2. It sits beside a power amplifier's last stage and reports that stage's self-heating as a digital code, so that a production tester, or the chip itself, can check the amplifier's bias and output power without touching an RF node. Two sg13_hv transistors in weak inversion, Mhot beside the amplifier and Mref 470 µm away, form a differential pair whose imbalance, carried by cascoded mirrors to a resistor to VREF, moves an output node by about 0.29 V/°C. Two 7-bit current DACs, driven by a successive-approximation search that reads a two-comparator window around VREF, cancel the input temperature offset. N0 is stored with the amplifier idle and N1 with it active; N1 − N0 is the temperature rise at about 0.3 °C per LSB. This is the technique of *Differential temperature sensor with digital offset compensation* (section 3). The datasheet, [doc/datasheet.md](doc/datasheet.md), holds the pins, timing, the tester's procedure, every row's figures, power, area, noise, the layout and where CI's time goes.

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

## Results

The CI run of commit 3eb6629 (`.ci/run` on a clean clone beside ../shared, with an empty HOME, 2026-12-25): the drawn blocks' configurations, `signoff run signoff/ptd_core.toml` (drc, lvs, pex, its rows and both faults), ptd_window.toml, ptd_comp.toml and ptd_bias.toml (drc, lvs, pex and the block's own rows), each ended **SIGNOFF PASS**, and `signoff run signoff/prithermdiff.toml` **SIGNOFF PASS**; only SIGNOFF PASS is signed off, and a part whose item stands on signoff/pending below is not. The make crossings run of 3eb6629 (276.8 CPU-minutes, beside the CI runs) is in doc/crossings.md: every row measured there is met at every crossing, but the stretch row sensitivity_2c; dtrange at ss_cold_hi, mss_pbcs_cold and mff_pwcs_cold ran out of its 60 minutes, starved of CPU beside CI, and its rerun alone is in doc/failures.md (Crossings).

ptd_core (the pair, the mirrors, RL and both DACs), ptd_bias, ptd_window and ptd_comp ran as their drawn layouts, Magic's C-only extraction, in every bench that holds them; the table's 'extracted' column names them bench by bench, from the cells that signoff gave each run. The other analog leaves (shifters, header and rail detector, clamps, retention latches, heater) ran as schematics with estimated wire loads, and the logic as RTL in d_cosim (as synthesised cells in the power bench's second run). signoff marks such a run 'schematic' in the netlist column, since some of its leaves ran from schematics, and 'configured' where none did: startup's runs hold only the drawn bias and core, and the logic's benches and the flow run no transistors. Min and max are over the three corners and their segments, start-up cases or mismatch samples. The specification's rows:

<!-- results table: written by doc/datasheet.py from the CI run of 3eb6629; do not edit -->

| row | limit | min | max | unit | met | netlist | extracted | bench, corners |
|---|---|---|---|---|---|---|---|---|
| calibration_time | ≤ 400 | 331.0 | 333.0 | µs | yes | schematic | bias, comp, core, window | calib, tt, ss_cold, ff_hot |
| function_every_corner | ≥ 10 and ≤ 25 | 14.0 | 17.0 | LSB | yes | schematic | bias, comp, core, window | calib, tt, ss_cold, ff_hot |
| function_typical | ≥ 10 and ≤ 25 | 16.0 | 16.0 | LSB | yes | schematic | bias, comp, core, window | main, tt |
| active_current | ≤ 50 | 40.0 | 40.0 | µA | yes | schematic | bias, comp, core, window | power, tt |
| powerdown_current | ≤ 1 | 0.0538 | 0.0538 | µA | yes | schematic | bias, comp, core, window | power, ff_hot |
| bias_startup | ≤ 20 | 4.62 | 12.6 | µs | yes | configured | bias, core | startup, tt, ss_cold, ff_hot |
| trimmed_offset | ≤ 150, 20 samples | 1.98 | 121.4 | mV | yes | schematic | bias, comp, core, window | trim, tt, ss_cold, ff_hot |
| untrimmed_offset | reported (stretch), 20 samples (3sigma) | -2.9 | 3.03 | °C | no limit | schematic | bias, comp, core, window | trim, tt, ss_cold, ff_hot |
| dt_range | ≥ 10 | 15.0 | 15.0 | °C | yes | schematic | bias, comp, core, window | dtrange, tt, ss_cold, ff_hot |
| dt_step | ≥ 0.2 and ≤ 0.5 | 0.278 | 0.385 | °C/LSB | yes | schematic | bias, comp, core, window | dtrange, tt, ss_cold, ff_hot |
| lsb_output_step | ≤ 250 | 73.3 | 117.3 | mV | yes | schematic | bias, comp, core, window | dtrange, tt, ss_cold, ff_hot |
| sensitivity | ≥ 0.25 | 0.263 | 0.325 | V/°C | yes | schematic | bias, comp, core, window | sens, tt, ss_cold, ff_hot |
| linearity | ≤ 5 | 0.919 | 2.09 | % | yes | schematic | bias, comp, core, window | sens, tt, ss_cold, ff_hot |
| sensitivity_2c | ≥ 0.5 (stretch) | 0.263 | 0.326 | V/°C | no (stretch) | schematic | bias, comp, core, window | sens, tt, ss_cold, ff_hot |
| model_agreement | ≤ 1 | 0 | 1 | LSB | yes | schematic | bias, comp, core, window | model, tt, ss_cold, ff_hot |
| logic_bench | ≤ 0 | 0 | 0 |  | yes | configured | none | logic, tt |
| logic_reset | ≤ 0 | 0 | 0 |  | yes | configured | none | logic, tt |
| flow_violations | ≤ 0 | 0 | 0 |  | yes | configured | none | flow, tt |
| setup_slack | ≥ 0 | 47.9 | 47.9 | ns | yes | configured | none | flow, tt |
| hold_slack | ≥ 0 | 0.117 | 0.117 | ns | yes | configured | none | flow, tt |

(CI run of 3eb6629)
<!-- end of results table -->

The project's own rows (comparator, window, shifters, header and rail detector, retention latches, heater, kit checks) are in the datasheet's electrical table, from the same run.

## Use

    make main    # the main job at typical: N0, 100 us of power-down, N1 after a 5 C step; prints dt_codes
    make test    # what CI runs: the build from source, the unit tests, the layout rules, then signoff

The project needs the `signoff` command (installed here; `signoff help`), ngspice 45 with XSPICE, xschem, Magic, KLayout's Python module, Icarus Verilog, Yosys, OpenVAF, OpenROAD with the flow scripts in $FLOW_HOME, and the IHP SG13G2 kit under $PDK_ROOT. `.ci/run` installs what is missing and calls `make test`. `make test` ends with `signoff run` on each drawn block's configuration (signoff/ptd_core.toml, ptd_window.toml, ptd_comp.toml, ptd_bias.toml) and on signoff/prithermdiff.toml, and prints signoff/pending.

## signoff/pending

CI prints this list; every item on it is unmet or not built, with its reason. It is empty: every row of the specification is built and met at the three corners, and the rail detector's crossings item left it with attempt 4 (doc/failures.md).

## CI time

The CI run of 3eb6629 took 3,997 s (66.6 minutes) on 8 cores; for its first 32 minutes `make crossings` of the same commit shared the cores as an equal (doc/datasheet.md, CI time). The run of ee1ef0d, alone on the machine, took 2,993 s (49.9 minutes; its one miss, off_state_op at ss_cold, is mended since by the core's off switches), within the 52 minutes of the run before the drawn leaves and over the 30 minutes aimed at.

## Repository

`xschem/` the leaf cells (schematics with the reason for each size beside its devices; pictures in doc/leaves/), `spice/` the levels above, `rtl/` the logic, `syn/` its synthesis, `flow/` the stock ORFS flow, `model/` the Verilog-A core, `layout/` the drawn blocks' Magic scripts on their shared drawing scheme (layout/common.tcl), the core's extraction step and the project's layout rules, `benches/` the ngspice decks and command benches, `signoff/` the configurations (the whole circuit and each drawn block), the locked limits' copy and the pending list, `crossings/` the crossings run (doc/crossings.md), `tests/` unit tests, their cases and the planted faults, `doc/` the datasheet and its generator, the model, the review table (doc/design_review.rst) and the failures met (doc/failures.md).
