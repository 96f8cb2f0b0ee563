Design review
=============

The plan was reviewed three times before and during the design, each time by reviewers who had no part
in it and worked concrete cases through it by reading, without simulating: the plan's review (findings
1 to 13), a second review of the plan (cases S1 to S3), the review of Revision 2, which moved every
flip-flop behind the EN-switched header and N0, V0 into hv latches (R1 to R9), and the review of
Revision 3, the drawn leaves and the ideal sources left in the benches (T1 to T4). Each finding was
adopted.
The table gives each failing case, its severity, the fix (or the reason for none), the test or run that
covers it and the result. Results name their bench; the figures of the whole-circuit and sample benches
are those of the CI run that the README's results table names, the block benches' those of the run named
in the row.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 27 17 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 1
     - Sign chain: as first written, out rose with Mhot's heat and with the code, so a +5 °C step read
       N1 − N0 ≈ −16.
     - high
     - out rises with heat; N > 0 drives DAC pos on the Mref side (out falls); a bit is cleared on lo.
     - calib (every corner) and main (tt): dt_codes at +5 °C; the logic bench's sensor model
       (benches/logic/ptd_sensor.sv) has the same chain.
     - See calib.dt_codes and main.dt_codes in the README (10 to 25 LSB).
   * - 2
     - RL rhigh against RB rppd: their spreads and temperature coefficients do not cancel, S ≈ 0.20 V/°C
       at ff_hot.
     - high
     - RB, RL and the window's Rw are one rhigh unit (0.5u/10.5u).
     - sens at three corners.
     - sens.s_v_per_c at or above 0.25 V/°C at every corner (README).
   * - 3
     - S × ±2 °C beyond the output swing at ss_cold (VDDA 3.0 V).
     - high
     - S about 0.29 V/°C at tt; swing ±0.9 V with both DACs' cascodes on out.
     - sens at ss_cold: linearity over 4 °C.
     - sens.lin_pct (README).
   * - 4
     - LSB near 0.5 °C at ff_hot, where Mhot reaches 143 °C and the pair compresses.
     - medium
     - LSB centred at 0.28-0.30 °C at 27 °C.
     - dtrange at ff_hot on every 5 °C segment to ±15 °C; the model bench fits the pair's tanh at each
       corner (tw 63, 53 and 79 K at tt, ss_cold and ff_hot) and compares its codes with the transistors'.
     - dtrange.step_c (README); model.err_lsb 0, 1 and 0 (``signoff sim ... model``, doc/model.md).
   * - 5
     - About 40 kept flip-flops leak past 1 uA at ff_hot; a gated search woke with junk.
     - high
     - First ptd_keep with ptd_search behind a header; then Revision 2 (R1 to R4).
     - See R1 to R4.
     - See R1 to R4.
   * - 6
     - A dead analog side (both comparators low) read as inside the window: N0 = +127 flagged valid.
     - medium
     - hi_n = lo_n = 0 is an error, no store, V = 0; end codes never valid.
     - The logic bench (benches/logic.tcl, row logic_bench): each comparator stuck low and stuck high and
       both together, on the RTL and the synthesised netlists; retpu: VDDA ramped with every input low,
       V0 stays 0.
     - logic.failures 0 (2,629 checks a pass, ``signoff sim ... logic``; CI's figure in the README);
       retpu.v0_ones 0 at every corner over 20 samples (ret_v0_powerup).
   * - 7
     - VDDA first with VDDD absent turned the analog side and the heater on.
     - medium
     - ptd_lsup forces y low while its input rail is absent.
     - shifters: VDDA ramped with VDDD at 0.
     - vdda_first and vdda_first_output met at every corner (11.2 nA and 0.186 V at worst).
   * - 8
     - The pair's gate and tail had no driver.
     - medium
     - ptd_bias exports vg; ptd_pair has a cascoded tail on vbn, vcn.
     - sens prints the operating point at the null.
     - At tt: vg 1.42 V, Mhot 0.956 uA, Mref 0.953 uA (sens, on the extracted core).
   * - 9
     - A start-up injector that never lets go; the DACs' gate load missing from the start-up bench.
     - medium
     - Injector off when running and when aon = 0; the bench loads the bias with the whole core.
     - startup at every corner, aon release and a 10 us VDDA ramp, no figure unless the injector ends
       below 1 % of the bias.
     - On the extracted core the ss_cold start first took 20.5 us; the vbp diode now runs at 2 I_B
       (doc/failures.md). startup.t_start_us in the README.
   * - 10
     - The logic as kit cells in every whole-circuit run costs 20-60 minutes a search.
     - medium
     - The whole-circuit runs use the RTL in d_cosim; the power bench adds a short cells-only run.
     - power (run 1 and run 2); CI's time printed by .ci/run.
     - See R5 and the README's CI time.
   * - 11
     - A DC code sweep alone cannot report the untrimmed offset in °C.
     - low
     - trim searches Mhot's dta at code 0 for the null.
     - trim, 20 samples at three corners.
     - trim.ito_c reported (README).
   * - 12
     - Re-checking lo at the ninth hold can flag a good code invalid.
     - low
     - The ninth hold reads hi_n only.
     - The logic bench: the ninth hold with out just above vlo and the comparator reading low there, out
       just below and just above vhi, codes −127, −126 and 126. The planted fault ninth_hold_lo
       (tests/faults/ninth_hold_lo.patch: the ninth hold re-reads lo_n) must fail logic_bench.
     - logic.failures 0; the fault fails 148 checks (74 a pass) and is caught (``signoff run ... --only
       faults`` on the logic bench's branch; CI's faults check in the README).
   * - 13
     - A DAC that subtracts from a mirror branch cuts it off near N ≈ 64.
     - low
     - Each DAC only adds current on its side.
     - dtrange to ±15 °C with ±3 °C offset at every corner.
     - dtrange.range_c 15 °C (README).
   * - S1
     - The rows hold on the extracted core, but the benches ran the schematic; Magic renumbers and splits
       devices and drops trise, so a bench could no longer heat Mhot.
     - high
     - ptd_core drawn (layout/ptd_core.tcl); layout/temps.tcl writes trise={dta_hot}, {dta_ref} on every
       finger and fails if one is missing, and lists the fingers; every transistor bench steps each
       finger's dta from that list.
     - tests/test_temps.tcl; signoff/ptd_core.toml (DRC, LVS, core_null); every bench of
       signoff/prithermdiff.toml on the extracted core.
     - 20 fingers of each found; the core's sign-off passes (README, Layout of the core).
   * - S2
     - CLK may stop in power-down; the always-on logic then never saw EN low.
     - high
     - Revision 2: no flip-flop stays on; the header follows EN without a clock, so CLK may stop with EN.
     - power run 1 stops CLK with EN; r6 stops it mid-search.
     - See R1 and R6.
   * - S3
     - After a recalibration V0 showed the old N0 as valid, and BUSY was low during the wake.
     - medium
     - ptd_seq clears V0 at every SEL = 0 wake and checks the clear, raises BUSY at its first clock, drops
       it only once V0 reads back, and holds the result pins low until then.
     - The logic bench: the pins watched through two recalibrations, one with a slow readback; EN
       dropped at 18 points of a calibration, during N0's write, V0's write and the readback included.
     - logic.failures 0 (row logic_bench).
   * - R1
     - The kept sg13g2 logic drew 2.89 uA from VDDD at ff_hot against the 1 uA power-down row.
     - high
     - No lv cell stays powered: ptd_seq and ptd_search on vddsw, N0 and V0 in ptd_ret on VDDA.
     - power at ff_hot: both rails over the last 10 us of the power-down, N0 and V0 read back after the
       wake, else no figure.
     - power.ipd_ua (README).
   * - R2
     - The gated logic wakes with random flip-flops.
     - high
     - por_n from ptd_lgate holds the logic in reset until vddsw is up.
     - The logic bench starts every wake with every flip-flop at X (the lists generated from Yosys'
       registers of the RTL and from the gate netlists); the Icarus reset test (row logic_reset) counts
       every output still unknown after reset in 8 wake scenarios; lgate measures por_n against alive_h.
     - logic.failures 0 and logic.x_outputs 0; por_n leads alive_h by 3.05 to 4.52 ns at the three corners
       (CI run of a61fc7b, with ptd_det; row vddsw_por_first).
   * - R3
     - Random flip-flops while vddsw ramps or collapses could write junk into N0 and V0.
     - high
     - A write needs the strobe and alive_h (and no clr_h).
     - ret (b): every write input held high while ptd_lgate collapses vddsw and wakes it again.
     - ret.r3_flips 0 at every corner (its own run; row ret_r3). A write whose inputs rise in the same
       30 ns as EN falls can still land; the logic never starts a write on that edge (doc/failures.md).
   * - R4
     - Outputs of a dead domain float; an always-on isolation gate leaks.
     - medium
     - ptd_clamp (one hv NMOS a pin) holds every output low while hold_h is high.
     - lgate: a pin in power-down with its buffer's rail off; power: every pin over the power-down.
     - lgate.pin_pd_mv below 0.01 mV (own run); power.pins_pd_mv (README).
   * - R5
     - RTL in d_cosim draws no VDDD current; the cells alone simulate at 48 to 76 s per us.
     - high
     - power = run 1 (d_cosim) + run 2 (the cells over the wake and about ten clocks, scaled by the RTL's
       clock counts), summed in one command bench; the full-length cells run is a make target.
     - power at tt.
     - power.iact_ua and its parts (README).
   * - R6
     - EN dropped mid-search: logic-fed shifters with a = ab = 0 kept aon and the code bits high, about
       28 uA for 100 us or more.
     - high
     - alive_h (EN's copy and vddsw up) forces every logic-fed shifter low and gates ptd_ret's writes.
     - shifters (one shifter, vddsw collapsing); r6 (the whole circuit, EN dropped at 100 us, both rails
       for 220 us) at ss_cold and ff_hot.
     - shifters.r6_fall_ns 25 to 31 ns (own run); r6 rows (README).
   * - R7
     - BUSY fell before N0 and V0 were written; a tester dropping EN at BUSY's fall lost N0.
     - high
     - BUSY from ptd_seq, falling only once v0q reads back; results shown only while BUSY is low.
     - calib, main and power drop EN as the tester sees BUSY fall, and read N0 after the next wake.
     - calib.dt_codes, main.dt_codes and power's N0 read back (README).
   * - R8
     - SEL was taken 1 to 3 us after EN's rise; a change then stored the idle code as N1.
     - medium
     - SEL is taken on the edge on which BUSY rises; the pin table says to keep SEL steady until then.
     - The logic bench moves SEL just after BUSY rises, both ways, and toggles it through a whole run.
     - No effect: logic.failures 0 (row logic_bench).
   * - R9
     - Bridge buffers on VDDD in the d_cosim runs hid a dead logic rail and added 0.6-0.8 uA to VDDD.
     - medium
     - Every buffer that stands for a logic cell sits on vddsw; the tester's drivers on its own rail.
     - benches/cosim_harness.spice; power's VDDD figure in power-down.
     - power.ipd_ua's VDDD part (README).
   * - T1
     - Once ptd_bias runs extracted, Magic renumbers its devices: startup.sp's probe of the injector
       (``@n.xbias.xmsi...``), window.sp's ``@n.xbias.xm5...`` and bias_loop.tcl's search for the devices
       on n1 find nothing, and bias_startup (locked) and bias_stability lose their figures.
     - high
     - Benches of a drawn cell probe nets, which keep their names, or read a device map written at
       extraction (as layout/temps.tcl does for the transducers).
     - startup, bias_loop and window on the extracted ptd_bias at three corners, before its [[cell]] lands.
     - Met. The benches probe nets: startup reads the injector's current from a replica of XMsi whose
       gate and drain follow buffered copies of the nets x and vbc (on the schematic the replica's
       current equals XMsi's over the whole run at tt, ss_cold and ff_hot); window and comp read I_B from
       a copy of M6 on a buffered vbn (comp.sp had the same probe of M5); bias_loop opens every device
       whose gate is n1 and whose drain or source is on vbc, keeps M1's diode closed, and fails on any
       other device on n1 (tests/test_bias_loop.tcl, 29 checks). On the extracted ptd_bias, before its
       [[cell]] was committed (``signoff sim signoff/prithermdiff.toml startup bias_loop window --corner
       tt,ss_cold,ff_hot`` on the tree of ee1ef0d): bias_startup 6.90 / 9.17, 10.63 / 12.65 and
       4.61 / 7.92 µs after aon's release / the VDDA ramp; bias_stability 0.347, 0.338 and 0.370, 16
       devices (M2's fingers) opened; window ib_ua 1.0073, 0.5254 and 2.3469 µA, as on the schematic.
       In the CI run of 3eb6629, with the bias's [[cell]] in place: bias_startup 6.91 / 9.16, 10.66 / 12.63
       and 4.62 / 7.92 µs, bias_stability 0.347, 0.338 and 0.370.
   * - T2
     - The plan's budget for the window's half-width d (70 to 120 mV) misses at ss_cold: 66.1 mV there
       (86.8 at tt, 119.2 at ff_hot); the rows that d serves are met.
     - medium
     - d follows its needs: 2d − step ≥ 40 mV at each corner (d ≥ 57 mV at ss_cold, ≥ 79 mV at ff_hot)
       and d ≤ 130 mV.
     - window bench on the extracted ptd_window at three corners.
     - Met (``signoff run signoff/ptd_window.toml`` on ee1ef0d, the extracted window on the extracted
       bias): d = 86.81, 66.11 and 119.22 mV at tt, ss_cold and ff_hot, against the block's rows
       window_d_min_tt (65 mV), window_d_min_ss_cold (57) and window_d_min_ff_hot (79), from each
       corner's largest LSB step (90.1, 73.9 and 117.3 mV in the CI run of a61fc7b), and window_d_max
       (130 mV), a row of signoff/prithermdiff.toml too. Extraction moved d by under 0.01 mV.
       In the CI run of 3eb6629, every block drawn: window_d_max 66.1 to 119.2 mV, and window_margin
       (2d − step, 20 samples a corner) 73.0 to 97.3, 43.8 to 71.0 and 109.9 to 134.8 mV at tt, ss_cold
       and ff_hot against 40 mV, its least margin at ss_cold.
   * - T3
     - tests/faults/bias_rb_long.patch lengthens RB in xschem/ptd_bias.sch only; with ptd_bias drawn,
       the benches would run the unpatched layout's extraction and the fault would no longer move I_B.
     - medium
     - A fault in a drawn cell is planted in its schematic and its layout script alike, so LVS matches
       and the extraction carries it; ptd_core.toml lists ptd_bias with its layout.
     - The fault caught by its row, and the model bench's S moved under the patch (one recorded run).
     - Met: the patch lengthens RB1 and RB2 in xschem/ptd_bias.sch and layout/ptd_bias.tcl
       alike (21 um), LVS still matches and the extraction carries l=21u; signoff/ptd_core.toml lists
       ptd_bias with its layout, and its fault run (``make netlists layout``, then core_null) reads
       core_sensitivity 0.154, 0.139 and 0.172 V/°C at tt, ss_cold and ff_hot against 0.25 (0.292, 0.263
       and 0.325 unpatched; ``signoff run signoff/ptd_core.toml`` on 5bf142e). The model bench under the
       patch moves with it (one run at tt on a patched clone of 9e41a15, doc/model.md): S 0.1544 V/°C
       against 0.2928, I_B 0.450 µA against 0.954, I_LSB 28.1 nA against 56.7, d 42.6 mV against 87.0,
       model_agreement 0 LSB.
   * - T4
     - benches/blocks/comp.sp biased the comparator from an ideal fixture (a B-source PTAT voltage and
       an F-source copy) standing in for ptd_bias: about 0.59 uA at ss_cold against ptd_bias's 0.54 and
       2.5 uA at ff_hot against 2.2.
     - medium
     - comp.sp biases the comparator from ptd_bias, as window.sp does, with no B- or F-source.
     - comp (comp_offset, comp_crowbar, comp_input_range) on ptd_bias at three corners, 20 samples.
     - Met (commit 4b3056b, ``signoff sim signoff/prithermdiff.toml comp --corner tt,ss_cold,ff_hot``):
       comp_offset −5.93 to +7.71, −5.94 to +7.77 and −5.86 to +7.58 mV (mean ± 3 sigma of 20) at tt,
       ss_cold and ff_hot, comp_crowbar 0.352, 0.245 and 0.416 uA, comp_input_range 0; ptd_bias gives
       1.007, 0.525 and 2.347 uA. The span moved from −9.47 to +8.43 mV because the deck's mismatched
       devices draw other values, not because of the bias: without mismatch both decks read 0.025 mV,
       and 100 samples at tt give sigma 2.44 mV. In the CI run of 3bf0bc2 comp_offset read −5.93 to +7.71 mV
       at tt and comp_crowbar 0.245 to 0.416 uA (the datasheet's electrical table).
