# prithermdiff

prithermdiff is a differential temperature sensor IP for IHP SG13G2. It sits beside a power amplifier's last stage and reports that stage's self-heating as a digital code, so that a production tester, or the chip itself, can check the amplifier's bias and output power without touching an RF node. Two sg13_hv transistors in weak inversion, Mhot beside the amplifier and Mref 60 um or more away, form a differential pair. Their current imbalance, carried by cascoded mirrors to a resistor to VREF, moves an output node by about 0.29 V/°C. Two 7-bit current DACs cancel the input temperature offset, driven by a successive-approximation search that reads a two-comparator window around VREF. The code N0 is stored with the amplifier idle and N1 with it active, and N1 − N0 is the temperature rise at about 0.3 °C per LSB. This is the technique of *Differential temperature sensor with digital offset compensation* (section 3: binary-weighted current sources beside the mirrors).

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
| ptd_lgate  header VDDD -> vddsw, por_n,       |       |  every flip-flop on vddsw: the   |
|            alive_h, hold_h     <-lsup- EN pin |       |  whole logic is off with EN low  |
| ptd_clamp  x19: output pins low in power-down |       |                                  |
| ptd_heater rppd + hv switch    <-lsup- HEAT   |       |                                  |
+-----------------------------------------------+       +----------------------------------+
```

## Results

**Verdict of the last CI run:** on a clean clone of 680d562 (5f6d03a with docs and pending reasons only) with an empty HOME, `.ci/run` exited 0 in 3,131 s (52 minutes on 8 cores, alone on the machine), both configurations SIGNOFF PASS. The run of 5f6d03a before it also exited 0 with SIGNOFF PASS on both, in 4,285 s while sharing the cores (see CI time). Both configurations ended SIGNOFF PASS: signoff/ptd_core.toml (drc, lvs, pex, its rows and both of its planted faults), and signoff/prithermdiff.toml (52 of 52 spec items at tt, ss_cold and ff_hot, model, logic and flow included, and both of its planted faults). signoff/pending still holds the project's own items below, which gate nothing: two items of the supply and temperature crossings. The figures below were read from the CI run of c427f07 (its build/signoff/prithermdiff/spec/values.csv, the run logs for the parts of a figure) and are the same to every digit shown in the run of 5f6d03a, which only moved the DC decks' solver settings, the ret bench's strobe and the benches' shared code; rows name the run.

Every transistor bench runs ptd_core (the transducer pair, the mirrors, RL and both DACs) as its extracted layout, Magic's C-only extraction with each transducer's temperature offset written on every finger ("extracted" below); the other leaves run as their schematics with estimated wire loads, which is why sign-off's own table says "schematic". The logic runs as RTL in d_cosim in the whole-circuit benches, and as its synthesised kit cells in the power bench's second run. Each corner's figure is the worst over its values (segments, start-up cases or mismatch samples).

| row (limit) | figure | tt | ss_cold | ff_hot | status, run |
|---|---|---|---|---|---|
| calibration time (≤ 400 us) | calib.t_cal_us | 331.0 | 331.0 | 331.0 | met, extracted (CI c427f07 and 5f6d03a) |
| function at every corner (10 to 25 LSB) | calib.dt_codes | 16 (N0 10, N1 26) | 17 (N0 11, N1 28) | 14 (N0 8, N1 22) | met, extracted (CI c427f07 and 5f6d03a) |
| function at typical (10 to 25 LSB) | main.dt_codes | 16 (N0 10, N1 26) | | | met, extracted (CI c427f07 and 5f6d03a) |
| active current at tt (≤ 50 uA) | power.iact_ua | 38.16 | | | met, extracted: VDDA 36.38, VDDD 0.60, logic cells 1.18 scaled from run 2 (CI c427f07 and 5f6d03a) |
| power-down current at ff_hot (≤ 1 uA) | power.ipd_ua | 0.0003 | | 0.0506 | met, extracted: VDDA 0.0354, VDDD 0.0152 at ff_hot, N0 read back after 44 us of power-down (CI c427f07 and 5f6d03a) |
| bias start-up (≤ 20 us) | startup.t_start_us | 6.2 to 10.0 | 9.4 to 12.3 | 4.2 to 8.8 | met, extracted (CI c427f07 and 5f6d03a) |
| trimmed offset, 20 samples (≤ 150 mV) | trim.resid_mv | 81.0 | 63.3 | 110.5 | met, extracted (CI c427f07 and 5f6d03a) |
| untrimmed offset, 20 samples (reported, mean ± 3 sigma) | trim.ito_c | −2.61 to 2.38 | −3.03 to 2.84 | −2.20 to 1.95 | reported (CI c427f07 and 5f6d03a; −3.10 to 2.49, −3.61 to 3.06 and −2.56 to 1.91 in CI d3ba954, before ptd_mirror's off switches) |
| sensitivity (≥ 0.25 V/°C) | sens.s_v_per_c | 0.292 | 0.263 | 0.325 | met, extracted (CI c427f07 and 5f6d03a) |
| linearity (≤ 5 %) | sens.lin_pct | 1.38 | 0.92 | 2.10 | met, extracted (CI c427f07 and 5f6d03a) |
| sensitivity over 2 °C (stretch, ≥ 0.5 V/°C) | sens.s2_v_per_c | 0.292 | 0.263 | 0.326 | missed, gates nothing (CI c427f07 and 5f6d03a) |
| dT range (≥ 10 °C) | dtrange.range_c | 15 | 15 | 15 | met, extracted (CI c427f07 and 5f6d03a) |
| dT step (0.2 to 0.5 °C/LSB) | dtrange.step_c | 0.294 to 0.333 | 0.278 to 0.313 | 0.357 to 0.385 | met, extracted (CI c427f07 and 5f6d03a) |
| output step of one LSB (≤ 250 mV) | dtrange.lsb_mv | 89.0 to 90.1 | 73.4 to 73.9 | 115.4 to 117.3 | met, extracted (CI c427f07 and 5f6d03a) |
| model against transistors (≤ 1 LSB) | model.err_lsb | 0 | 1 | 0 | met (no margin at ss_cold), model against extracted (CI c427f07 and 5f6d03a) |
| logic bench (0 failed checks) | logic.failures | 0 | | | met, RTL and gates (CI c427f07 and 5f6d03a) |
| reset test (0 unknown outputs) | logic.x_outputs | 0 | | | met, RTL and gates (same run) |
| routing violations after the stock flow (0) | flow.violations | 0 | | | met (CI c427f07 and 5f6d03a) |
| worst setup slack, slow and fast, 5 % derate (≥ 0 ns) | flow.setup_slack_ns | 47.877 | | | met (same run; 49.116 at the fast corner) |
| worst hold slack, slow and fast, 5 % derate (≥ 0 ns) | flow.hold_slack_ns | 0.117 | | | met (same run; 0.277 at the slow corner) |

The project's own rows, from the CI runs of c427f07 and 5f6d03a (the same figures):

| row (limit) | tt | ss_cold | ff_hot |
|---|---|---|---|
| window_margin: vhi − vlo less one LSB's step, 20 samples (≥ 40 mV) | 74.0 | 47.7 | 110.5 |
| dac_dnl: worst DNL, mean + 3 sigma of 20 samples (≤ 0.5 LSB) | 0.28 | | |
| comp_offset, 3 sigma of 20 samples (±20 mV) | −9.5 to 8.4 | | |
| bias_stability: the beta multiplier's DC loop gain (< 1) | 0.347 | 0.338 | 0.371 |
| kit_mos_temperature, kit_res_temperature, kit_dta | −1.31 mV/K, −2258 ppm/K, 1.00 | −1.11, −2183, 1.00 | −1.63, −2323, 1.00 |
| r6_analog_off (≤ 5 us) and r6_powerdown (≤ 1 uA): EN dropped mid-search | | 0.092 us, 0.0023 uA | 0.110 us, 0.054 uA |
| pins_low_powerdown (≤ 100 mV) | 0.0015 | | 0.0039 |
| ret_leakage (≤ 50 nA), ret_r3, ret_write, ret_clear (0) | 0.033, 0, 0, 0 | 0.015, 0, 0, 0 | 2.98, 0, 0, 0 |
| ret_v0_powerup, 20 samples (0) | 0 | | |
| header_drop (≤ 20 mV), vddsw_por_first (≥ 0 ns), alive_fall (≤ 1000 ns) | 3.4, 3.7, 29.6 | 5.2, 4.7, 29.3 | 2.9, 3.3, 33.8 |
| off_state_op: the aon = 0 operating point without the transient fallback (1) | 1 | 1 | 1 (0, 0 and 1 in CI d3ba954, before ptd_mirror's five off switches) |

Four planted faults, each a patch that sign-off applies to a copy and whose first lines say that it is a deliberate test bug: the layout slip (each DAC's centre slots both given to bit 0) caught by LVS, and ptd_bias's RB drawn twice too long (tests/faults/bias_rb_long.patch, which halves I_B and with it the model's S, I_LSB and d) caught by core_sensitivity, both in `signoff run signoff/ptd_core.toml` on c427f07 (SIGNOFF PASS, 4.4 CPU-minutes); ptd_ret's V0 capacitors on the wrong nodes caught by ret_v0_powerup (CI c427f07 and 5f6d03a); the ninth hold re-reading lo_n (tests/faults/ninth_hold_lo.patch) caught by logic_bench with 148 failed checks (CI c427f07 and 5f6d03a; ret_v0_powerup read 3 on each of the 20 samples).

The operating point at the null at tt (sens): vg 1.42 V, Mhot 0.956 uA, Mref 0.953 uA; out swings from 0.22 to 3.06 V. The window's half-width d is 86.8, 66.1 and 119.2 mV at tt, ss_cold and ff_hot (window bench, its own run). The noise estimate at the null (.noise of out from 1 Hz to 100 MHz, extracted core, the sens bench in CI c427f07 and 5f6d03a; an estimate: ngspice has no periodic noise analysis) is 8.35, 7.61 and 9.05 mV rms at tt, ss_cold and ff_hot, 28.6, 29.0 and 27.8 m°C rms of Mhot.

The datasheet, doc/datasheet.md, has the pins, timing, the tester's procedure with the heater and its thermal estimate, the area and the noise estimate; its electrical table (every row's min, typ and max over the three corners, and whether it is met), its noise table and its three plots (out against ΔT, N1 − N0 against ΔT from the model's records with the transistors' points, the trimmed residual of 20 samples a corner) are written by doc/datasheet.py (`make datasheet RUN=...`) from the CI run of 5f6d03a and the model's linearity records of 6e3dece.

The model's long records, `make model-linearity` and `make model-calib` on commit 6e3dece (doc/model_linearity.txt, doc/model_calib.txt, doc/model.md): over ±15 °C in 0.1 °C steps N1 − N0 rises by 3.19, 3.48 and 2.75 LSB/°C at tt, ss_cold and ff_hot, with no falling step and its largest deviation from the best-fit line 1.21, 1.39 and 0.88 LSB; 200 calibrations a corner with mismatch draws (N0 at +3 °C, N1 at +8 °C) gave N1 − N0 of 15 to 17, 17 to 18 and 13 to 14 LSB, every one within 10 to 25 LSB and valid.

### What stands on signoff/pending, and why

- **crossings_vddsw_detect:** ptd_lgate's rail detector trips at a share of VDDD (76.5 % to 88.7 % over the crossings), so the row's window of 0.95 to 1.06 V cannot hold over VDDD 1.08 to 1.32 V without a reference of its own (doc/crossings.md).
- **crossings_whole:** `make crossings` on 24c7927 ran calib, r6 and dtrange at the six crossings as well as the blocks (doc/crossings.md, 351 CPU-minutes, 80 minutes wall): r6 and dtrange met every row at each, calib read N1 − N0 of 13 to 17 LSB with t_cal_us 331 at five, and at ss, −40 °C, 3.6 V / 1.32 V calib stopped with 'timestep too small' in the N1 search (505 us), so its two rows have no figure there. main and power are not run at the crossings (main is calib's job at tt; the power rows are stated at tt and ff_hot). The ret bench, which stopped at that crossing before, now runs through there with its rows met (its write strobe moved 100 ns).

### CI time

The last CI run (680d562, the DC decks with `noopiter`) took 52.2 minutes (3,131 s) on 8 cores alone on the machine, against 62 minutes for c427f07 without it. The one before (5f6d03a) took 71.4 minutes (4,285 s), but not alone: for about 55 of those minutes three to four ngspice runs of another clone (a calib at two corners and a power bench, one thread each) shared the machine, so its wall time overstates the CI's own. The run before it (c427f07) took 62 minutes alone. All are over the 30 minutes aimed at.

Where the CPU goes, from the run folders' times of d3ba954 (one ngspice thread a run): trim's 60 samples 144 CPU-minutes (ss_cold's 190 to 290 s a sample), calib at three corners 63, dtrange about 47 (two processes a corner, ss_cold the longest at 25 minutes), power 42, main 22, sens 22, r6 13, the block benches about 30, and the rest synthesis, the core's sign-off, the faults and the unit tests; c427f07 added the model bench (about 29 CPU-minutes), the flow (147 s of CPU), the logic bench (under 30 s) and the sens deck's noise analysis (about 15 s a corner). The drawn core's 2,700 extracted capacitors cost a third of each simulation's time, the Revision-2 analog side more, and the whole-circuit decks keep a 50 ns maximum step and XSPICE's default trtol, because longer steps or trtol 7 made d_cosim's Icarus side meet a rejected analog step ('time reversal') or stop the run (doc/failures.md, CI time, where the levers tried are listed with their measured effect).

Since 5f6d03a the DC decks skip ngspice's first Newton pass (`option noopiter` in benches/dc_pins.inc), which fails at every operating point before gmin stepping solves it: trim at ss_cold took 39.7 CPU-minutes for its 20 samples (about 119 s a sample, against 190 to 290 s), with every code the same, and dtrange at ss_cold 12.3 minutes of wall time and 24 CPU-minutes against 25 minutes, its lines byte for byte the same (`signoff sim` runs of each, doc/failures.md). The per-bench times of the CI run of 5f6d03a were not read out, and with the other clone's runs beside it they would not be its own.

## Layout of the core

![ptd_core layout](doc/ptd_core_layout.png)

ptd_core (the transducer pair, the mirrors, RL and both DACs) is drawn by layout/ptd_core.tcl, a Magic script that places the kit's own device generators with the schematic's sizes and wires them straight: devices in rows, Metal2 stubs from each pin to Metal3 tracks in the channel between two rows, a tap band in every channel but the one where the NMOS rows meet the PMOS rows (VSS among the NMOS rows, VDDA among the PMOS rows), and Metal4 risers in one spine in the middle where the ports are labelled. Mhot sits at the block's left end and Mref at its right end, 441 um apart edge to edge (470 um between centres), each with a 10u/1u dummy finger on both sides and the same margins; the mirrors are single fingers in a common-centroid order with dummies at both ends; RL's 48 rhigh segments lie in the row between the NMOS and PMOS mirrors; each DAC's 127 units fill a 16 x 8 array inside a ring of dummy units, each bit's units in pairs mirrored about the array's centre (bit 0 beside the centre).

    make layout     # build/layout/ptd_core.gds and the LVS schematic
    make extract    # build/extracted/ptd_core.spice, then ptd_core_temps.spice with trise on Mhot and Mref
    signoff run signoff/ptd_core.toml

One run of `make layout extract` and `signoff run signoff/ptd_core.toml` on commit 41bd5ab (50 s on 8 cores, 135 s of CPU): drc, lvs and pex pass (no error in the kit's KLayout deck; 142 devices and 77 nets match after merging), area 107,870 um² (506 x 213 um), and the extracted core's sensitivity at its null with the real bias (core_null bench) is 0.292, 0.263 and 0.325 V/°C at tt, ss_cold and ff_hot against 0.25 (against Mref's temperature −0.292, −0.263 and −0.325), with out − VREF at code 0 of −30.1, −17.6 and −40.7 mV. In the CI run of commit 351aa75 the core's configuration ended SIGNOFF PASS (drc, lvs, pex, its rows and the layout fault), and every transistor bench of signoff/prithermdiff.toml ran this extracted core.

Two of the kit's rules are measured again by the project's own scripts, on top of the kit's deck that sign-off runs (`make layout-rules`, KLayout's Python module). layout/rule_lub.py takes the distance from every point of N+ active outside NWell to the nearest substrate tie (LU.b, 20 um); the kit's deck only asks that each N+ shape touch a tie grown by 20 um. layout/rule_widemetal.py measures the space in front of every edge of a wide line: M1.e and M1.f, Mn.e and Mn.f on Metal2 to Metal5, and TM2.bR, which the kit's deck runs only as a recommended rule. Each script's comment says where its definition of width and parallel run differs from the kit's. On commit 2f6afcb the core gives lub_violations = 0, with its farthest N+ point 7.865 um from a tie (50 N+ areas, 3 tie bands), and widemetal_violations = 0 (100 wide edges each on Metal1, Metal2 and Metal3, none on Metal4, Metal5 or TopMetal2). Their tests on small layouts that the test draws pass (`make test-layout-rules`, part of `make test-units`): 171 checks on commit 2f6afcb, and 173 on commit 2809208, which adds a run with no PDK_ROOT for each script.

signoff/ptd_core.toml plants one layout fault, tests/faults/layout_slip.patch: each DAC's unit map gives both centre slots to bit 0, so bit 0 is drawn with two units. The same run of `signoff run signoff/ptd_core.toml` on commit 2f6afcb (145 s of CPU, 62 s wall) caught it by lvs in 9 s and ended SIGNOFF PASS; drc, lvs and pex passed, and core_sensitivity was 0.263 V/°C at ss_cold.

## Use

The main job, a calibration and a ΔT reading at typical (N0 with Mhot 3 °C above Mref, 100 us of power-down with N0 kept, then N1 after a 5 °C step on Mhot), prints code_n0, code_n1 and dt_codes = N1 − N0:

    make main

The tests, as CI runs them (`.ci/run` installs what is missing and calls this):

    make test

`make test` builds everything from source (xschem netlists, the RTL for the mixed-signal runs, synthesis of the logic to sg13g2 cells, the core's layout and its extraction with the transducers' offsets), runs the unit tests of the project's own measurement code, the project's own layout rules on the core and the top level's load check, then `signoff run` on each configuration (signoff/ptd_core.toml, then signoff/prithermdiff.toml), and prints signoff/pending. The project needs the `signoff` command (installed on this machine, read `signoff help`), ngspice 45 with XSPICE and Icarus (d_cosim), xschem, Magic, KLayout's Python module, Icarus Verilog, Yosys, OpenVAF, OpenROAD with the flow scripts in $FLOW_HOME and the IHP SG13G2 kit under $PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. The CI run of 5f6d03a ended SIGNOFF PASS on both configurations; signoff/pending still lists the project's own open items (two of the crossings), which no check gates.

The logic's own supply current, which the whole-circuit run with the RTL in d_cosim cannot give, is the power bench's second run: benches/power_logic.tcl simulates ptd_seq and ptd_search as their synthesised sg13g2 cells alone on vddsw (an ideal 1.2 V source for ptd_lgate's output, its drop ignored) over the wake and ten counting clocks, and scales the charge to one SEL = 0 search by the clocks that an Icarus run of the RTL counts in each phase (benches/power_logic_count.sv). The figure is scaled, not simulated over the whole search:

    make power-logic        # about 9 CPU-minutes at tt; prints ilogic_ua and its parts
    make power-logic-full   # the whole search on the cells, which bounds the scaling: about 95 CPU-minutes, not in CI

Runs of the bench on commits c9a42aa and 90a1e7a at tt (`signoff sim` of a scratch configuration holding it as a command bench) both gave ilogic_ua = 1.1809 uA: the wake 12.33 pC, 1.199 pC per counting clock over 311 counting clocks, 0.700 pC per sequencer clock over the 11 clocks of the write and readback, 333 clocks and 332.75 us from EN's rise to BUSY's fall, and 47.6 nA with the clock stopped; they took 548 and 566 s of ngspice CPU on a shared machine (56 and 71 s for the rail's ramp, 492 and 495 s for the wake and counting clocks). A reference at tighter tolerances reads the counting clock 2% lower, and a longer run over the first trial hold shows that the ten counting clocks kept miss the timer's carries and each hold's last two clocks, so the scaled figure is about 3% low, near 1.22 uA (doc/failures.md). `make power-logic-full` has not been run to the end: it was started only to check that its deck reads and takes its operating point, and stopped within two minutes of CPU.

### The model, the logic and the flow

    make model              # model/ptd_core.va with OpenVAF, and the search's RTL for d_cosim
    make model-linearity    # N1 - N0 against dT over +-15 C in 0.1 C steps on the model (outside CI)
    make model-calib        # 200 mismatch draws of a calibration on the model (outside CI)
    make test-logic         # the logic bench by hand: the self-checking bench with the reset test
    make flow               # the kit's stock ORFS flow on ptd_seq and ptd_search, slow and fast, 5 % derate
    make leaf-png           # the leaves' pictures in doc/leaves (xschem's SVG export, rsvg-convert)
    make datasheet RUN=<clone>/build/signoff/prithermdiff   # the datasheet's tables and plots from a CI run

The model (doc/model.md) takes every parameter from block simulations at the corner on the extracted core, runs the search's RTL in d_cosim on it at seven ΔT points and compares N1 − N0 with the transistors' DC search at the same points. The logic bench (benches/logic.tcl) runs a self-checking SystemVerilog bench around a behavioural sensor (benches/logic/ptd_sensor.sv, also used by the power bench's clock count) and an Icarus reset test, each on the RTL and on the synthesised netlists with every flip-flop unknown at each wake. The flow script (flow/flow.tcl) leaves out the flow's `make lvs`, which fails as installed; signoff's own LVS serves the drawn core.

## Pins

| pin | dir | level | function |
|---|---|---|---|
| VDDA, VDDD, VSS | supply | 3.3 V, 1.2 V, 0 | one ground |
| VREF | in | VDDA/2 | from the bench through 1 kOhm; returns RL and centres the window |
| CLK | in | 1.2 V, 1 MHz | needed only while EN is high; may stop with EN |
| RST_N | in | 1.2 V | asynchronous reset, active low: clears N0 and V0 (also in power-down), N1 and V1 |
| EN | in | 1.2 V | high: the logic's rail on, one search, results shown; low: power-down at once, no clock needed, N0 and V0 kept, N1 and V1 cleared, every output pin held low |
| SEL | in | 1.2 V | taken at the logic's first clock, the edge on which BUSY rises: 0 stores the result in N0 (amplifier idle), 1 in N1 (active); keep it steady from before EN rises until BUSY rises |
| HEAT | in | 1.2 V | test pin: on-chip heater on |
| N0[7:0], N1[7:0] | out | 1.2 V | two's complement, −127..+127; N > 0 means Mhot reads hotter than Mref |
| V0, V1 | out | 1.2 V | N0 valid, N1 valid |
| BUSY | out | 1.2 V | rises at the logic's first clock after EN (about 3 us), falls when the result can be read: for SEL = 0 only once V0 reads back from its latch |

Every result pin (N0, N1, V0, V1) reads 0 while BUSY is high and until the first search of a wake has ended; with EN low every output pin is held low by the IP itself.

## Test procedure

1. Hold RST_N low, then release it.
2. With the amplifier idle, set SEL = 0 and raise EN with CLK running. Wait for BUSY to rise and then fall (about 333 clocks after EN), then read V0 and N0. EN may drop as soon as BUSY falls: N0 and V0 are kept in their latches on VDDA.
3. With EN low the IP is powered down and CLK may stop.
4. Turn the amplifier on (or, on the tester, raise HEAT to check the sensor with the on-chip heater), set SEL = 1 and raise EN. After BUSY rises and falls, read V1, N1 and again V0, N0. N1 − N0 is the temperature rise of Mhot over Mref, at about 0.3 °C per LSB.
5. A code is valid only if its V bit is set. The search flags an end code (N = ±127 or beyond) or a dead analog side (both comparators low) as invalid. A recalibration with SEL = 0 clears V0 first, so a stale N0 is never shown as valid.

## Layout of the repository

`xschem/` the leaf cells, schematics and symbols, each a wired circuit diagram with the reason for each size beside its devices (pictures in doc/leaves/), `model/` the Verilog-A core and its d_cosim wrapper of the search, `flow/` the stock ORFS flow's configuration, constraints and script, `spice/` the levels above (ptd_core, ptd_sense, ptd_analog, prithermdiff), `rtl/` the logic (ptd_seq, ptd_search and the d_cosim wrapper), `syn/` its synthesis and SPICE netlist writer, `layout/` the core's Magic script, its GDS fix, the extraction step that writes the transducers' offsets, the project's own layout rules and the layout plot, `benches/` the ngspice decks, their shared includes (the DC pins and search lines, the whole circuit's tester sequence) and the command benches, `signoff/` the two sign-off configurations, the locked limits' copy and the pending list, `crossings/` the configuration and scripts of the crossings run, `tests/` unit tests with their cases and the planted faults, `doc/` the datasheet and its generator, the model's description, the review table, the crossings' results and the failures met.
