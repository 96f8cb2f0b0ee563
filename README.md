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

The figures were made by one run of the CI script (`signoff run signoff/prithermdiff.toml`, 58.5 minutes on 8 cores) on a clean clone of commit ec8f9c9, on the schematic with estimated wire loads; nothing is extracted from a layout yet. Each corner's figure is the worst over its values (segments, start-up cases or mismatch samples).

| row (specification's limit) | figure | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| sensitivity (≥ 0.25 V/°C) | sens.s_v_per_c | 0.292 | 0.263 | 0.325 | met |
| linearity (≤ 5%) | sens.lin_pct | 1.38 | 0.91 | 2.09 | met |
| sensitivity over 2 °C (stretch, ≥ 0.5 V/°C) | sens.s2_v_per_c | 0.292 | 0.263 | 0.326 | missed, gates nothing |
| dT range (≥ 10 °C) | dtrange.range_c | 15 | 15 | 15 | met |
| dT step (0.2 to 0.5 °C/LSB) | dtrange.step_c | 0.294 to 0.333 | 0.278 to 0.313 | 0.357 to 0.385 | met |
| output step of one LSB (≤ 250 mV) | dtrange.lsb_mv | 90.1 | 73.9 | 117.3 | met |
| trimmed offset, 20 samples (≤ 150 mV) | trim.resid_mv | 67.0 | 42.6 | 89.9 | met |
| untrimmed offset, 20 samples (reported, mean ± 3 sigma) | trim.ito_c | −2.93 | | | reported; −3.34 to +2.52 °C over the three corners |
| calibration time (≤ 400 us) | calib.t_cal_us | 321.5 | 321.5 | 321.5 | met |
| function at every corner (10 to 25 LSB) | calib.dt_codes | 16 (N0 10, N1 26) | 17 (N0 11, N1 28) | 14 (N0 8, N1 22) | met |
| function at typical (10 to 25 LSB) | main.dt_codes | 16 (N0 10, N1 26) | | | met |
| active current at tt (≤ 50 uA) | power.iact_ua | not measured | | | pending: the cell-level run does not finish in CI |
| power-down current at ff_hot (≤ 1 uA) | power.ipd_ua | | | not measured | pending: same run; ptd_keep alone leaks 2.89 uA at ff_hot |
| bias start-up (≤ 20 us) | startup.t_start_us | 12.6 | 16.8 | 10.0 | met |
| model against transistors (≤ 1 LSB) | model.err_lsb | | | | pending: model not built |
| logic bench, reset test, flow, slack | logic.*, flow.* | | | | pending: not built |

The operating point at the null at tt (sens bench): vg 1.42 V, tail 1.91 uA, Mhot 0.956 uA, Mref 0.953 uA; out swings from 0.22 to 3.06 V at tt and from 0.15 to 2.84 V at ss_cold (VDDA 3.0 V). The window's half-width d is 69.5, 52.9 and 95.4 mV at tt, ss_cold and ff_hot (window bench, `signoff sim ... window`). The comparator's offset with its threshold error is within ±6.6 mV over 20 samples at tt (comp bench, 3 sigma 9 mV against 20).

Each block's shortest bench was also run once outside CI at six crossings of the ranges (slow and cold at the high supplies, fast and hot at the low supplies, and MOS against passive corners at both temperature ends): `make crossings`, about 55 CPU-minutes on two cores, writes doc/crossings.md. On commit a71bde6 every row judged there was met except vddsw_detect, missed at four crossings, and the stretch row sensitivity_2c. The ret bench stopped at ss, −40 °C, 3.6 V and 1.32 V, so its four rows were not measured there, and heater_leakage was not judged at the three cold crossings (met in a rerun once the figure was listed as printed in nA). trim ran nominal only, and retpu and dac_dnl ran two samples a crossing. doc/failures.md gives the causes.

## Layout of the core

![ptd_core layout](doc/ptd_core_layout.png)

ptd_core (the transducer pair, the mirrors, RL and both DACs) is drawn by layout/ptd_core.tcl, a Magic script that places the kit's own device generators with the schematic's sizes and wires them straight: devices in rows, Metal2 stubs from each pin to Metal3 tracks in the channel between two rows, a tap band in every channel but the one where the NMOS rows meet the PMOS rows (VSS among the NMOS rows, VDDA among the PMOS rows), and Metal4 risers in one spine in the middle where the ports are labelled. Mhot sits at the block's left end and Mref at its right end, 441 um apart edge to edge (470 um between centres), each with a 10u/1u dummy finger on both sides and the same margins; the mirrors are single fingers in a common-centroid order with dummies at both ends; RL's 48 rhigh segments lie in the row between the NMOS and PMOS mirrors; each DAC's 127 units fill a 16 x 8 array inside a ring of dummy units, each bit's units in pairs mirrored about the array's centre (bit 0 beside the centre).

    make layout     # build/layout/ptd_core.gds and the LVS schematic
    make extract    # build/extracted/ptd_core.spice, then ptd_core_temps.spice with trise on Mhot and Mref
    signoff run signoff/ptd_core.toml

One run of `make layout extract` and `signoff run signoff/ptd_core.toml` on commit 41bd5ab (50 s on 8 cores, 135 s of CPU): drc, lvs and pex pass (no error in the kit's KLayout deck; 142 devices and 77 nets match after merging), area 107,870 um² (506 x 213 um), and the extracted core's sensitivity at its null with the real bias (core_null bench) is 0.292, 0.263 and 0.325 V/°C at tt, ss_cold and ff_hot against 0.25 (against Mref's temperature −0.292, −0.263 and −0.325), with out − VREF at code 0 of −30.1, −17.6 and −40.7 mV. The run ends SIGNOFF FAIL on its lock check only: the project's copy of signoff/prithermdiff.limits.toml differs from the locked one. The whole-circuit benches above still run the schematic core.

Two of the kit's rules are measured again by the project's own scripts, on top of the kit's deck that sign-off runs (`make layout-rules`, KLayout's Python module). layout/rule_lub.py takes the distance from every point of N+ active outside NWell to the nearest substrate tie (LU.b, 20 um); the kit's deck only asks that each N+ shape touch a tie grown by 20 um. layout/rule_widemetal.py measures the space in front of every edge of a wide line: M1.e and M1.f, Mn.e and Mn.f on Metal2 to Metal5, and TM2.bR, which the kit's deck runs only as a recommended rule. Each script's comment says where its definition of width and parallel run differs from the kit's. On commit 2f6afcb the core gives lub_violations = 0, with its farthest N+ point 7.865 um from a tie (50 N+ areas, 3 tie bands), and widemetal_violations = 0 (100 wide edges each on Metal1, Metal2 and Metal3, none on Metal4, Metal5 or TopMetal2). Their tests on small layouts that the test draws pass (`make test-layout-rules`, part of `make test-units`): 171 checks on commit 2f6afcb, and 173 on commit 2809208, which adds a run with no PDK_ROOT for each script.

signoff/ptd_core.toml plants one layout fault, tests/faults/layout_slip.patch: each DAC's unit map gives both centre slots to bit 0, so bit 0 is drawn with two units. The same run of `signoff run signoff/ptd_core.toml` on commit 2f6afcb (145 s of CPU, 62 s wall) caught it by lvs in 9 s and ended SIGNOFF PASS; drc, lvs and pex passed, and core_sensitivity was 0.263 V/°C at ss_cold.

## Use

The main job, a calibration and a ΔT reading at typical (N0 with Mhot 3 °C above Mref, 100 us of power-down with N0 kept, then N1 after a 5 °C step on Mhot), prints code_n0, code_n1 and dt_codes = N1 − N0:

    make main

The tests, as CI runs them (`.ci/run` installs what is missing and calls this):

    make test

`make test` builds everything from source (xschem netlists, the RTL for the mixed-signal runs, synthesis of the logic to sg13g2 cells), runs the unit tests of the project's own measurement code and the logic's smoke test, then `signoff run signoff/prithermdiff.toml`, and prints signoff/pending. The project needs the `signoff` command (installed on this machine, read `signoff help`), ngspice 45 with XSPICE and Icarus (d_cosim), xschem, Icarus Verilog, Yosys and the IHP SG13G2 kit under $PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. Today the run ends SIGNOFF OPEN, because the items on signoff/pending are not met or not built yet.

The logic's own supply current, which the whole-circuit run with the RTL in d_cosim cannot give, is the power bench's second run: benches/power_logic.tcl simulates ptd_seq and ptd_search as their synthesised sg13g2 cells alone on vddsw (an ideal 1.2 V source for ptd_lgate's output, its drop ignored) over the wake and ten counting clocks, and scales the charge to one SEL = 0 search by the clocks that an Icarus run of the RTL counts in each phase (benches/power_logic_count.sv). The figure is scaled, not simulated over the whole search:

    make power-logic        # about 9 CPU-minutes at tt; prints ilogic_ua and its parts
    make power-logic-full   # the whole search on the cells, which bounds the scaling: about 95 CPU-minutes, not in CI

Runs of the bench on commits c9a42aa and 90a1e7a at tt (`signoff sim` of a scratch configuration holding it as a command bench) both gave ilogic_ua = 1.1809 uA: the wake 12.33 pC, 1.199 pC per counting clock over 311 counting clocks, 0.700 pC per sequencer clock over the 11 clocks of the write and readback, 333 clocks and 332.75 us from EN's rise to BUSY's fall, and 47.6 nA with the clock stopped; they took 548 and 566 s of ngspice CPU on a shared machine (56 and 71 s for the rail's ramp, 492 and 495 s for the wake and counting clocks). A reference at tighter tolerances reads the counting clock 2% lower, and a longer run over the first trial hold shows that the ten counting clocks kept miss the timer's carries and each hold's last two clocks, so the scaled figure is about 3% low, near 1.22 uA (doc/failures.md). `make power-logic-full` has not been run to the end: it was started only to check that its deck reads and takes its operating point, and stopped within two minutes of CPU.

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

`xschem/` leaf cells, schematics and symbols (ptd_bias, ptd_pair, ptd_mirror and ptd_dac are wired diagrams with the reason for each size beside its devices; ptd_dacunit, ptd_dac's unit current source, is repeated there by instance arrays), `spice/` the levels above (ptd_core, ptd_analog, prithermdiff), `rtl/` the logic, `syn/` its synthesis and SPICE netlist writer, `layout/` the core's Magic script, its GDS fix, the extraction step that writes the transducers' offsets and the layout plot, `benches/` the ngspice decks and the dtrange search, `signoff/` the sign-off configuration, the locked limits' copy and the pending list, `crossings/` the configuration and scripts of the crossings run, `tests/` unit and smoke tests with their cases, `doc/` the review tables and the failures met.
