# Design failures

Each entry gives what failed, why, and what fixed it. Figures name the bench and corner that showed them.

## Blocks

**Comparator misread with the OTA driving the inverter directly.** The five-transistor OTA's low level cannot go below the higher input minus a gate-source voltage, so with out at VREF + 1 V the inverter saw a level above its threshold and the "lo" comparator read out < vlo. Found by hand analysis before the first run. A PMOS common-source stage between the OTA and the inverter gives a rail-to-rail level; the comparator bench's cm_errors case covers it.

**Level shifter with two stable states while VDDD is absent.** With a and its complement both low, a plain cross-coupled shifter can come up with y high, so aon, heat or a code bit could turn on with VDDA alone (design review, finding 7). MN3 makes the latch's two sides complementary, two MOS capacitors steer it during the VDDA ramp, and MPL's leakage holds it at DC. The shifters bench's VDDA-first case measures it.

**DAC unit as a stack of four l = 4u devices.** One DC operating point of the core took about 50 s. The unit is now one 0.5u/20u device with the same W/L, about 35 times faster, at the cost of a different channel length from the bias unit (dtrange passes at every corner with it).

**Start-up injector stuck on at ss_cold.** A single 0.3u/50u pull-up drew 0.6 uA and the sense device could not pull its node low, so the injector stayed at 13% of I_B. Four pull-ups in series (0.15 uA) and a 4u/4u sense device fixed it; in every startup case the injector now ends below 2e-6 of the bias.

**Slow bias settling with the DACs on the loop's diode.** Both DACs' gates (about 9 pF) on the beta multiplier's own PMOS diode made the ff_hot VDDA-ramp start take 19.1 us against 20. A separate vbp diode fed by a copy current brought it to 10.0 us.

**Floating DAC nodes when off.** With vbp at VDDA the cascode sources floated and the aon = 0 operating point failed outright. Pull-ups to VDDA on aon = 0 fixed the block's own runs.

**Window half-width against the output step.** The plan's d of 70 to 120 mV assumed an output step of about 85 mV at every corner. With the real step (73 mV at ss_cold, 116 mV at ff_hot in dtrange) and six 1u/10u rhigh segments per side, d was 143 mV at ff_hot, and the trimmed output could then sit up to d from VREF, too close to the 150 mV limit. Rw is now two segments of the shared rhigh unit (0.5u/10.5u, the same as RB and RL), so d = n*Ut*ln(K)*Rw/RB tracks the step: 69.5, 52.9 and 95.4 mV at tt, ss_cold and ff_hot (window bench). The window then always holds one step with margin (2d - step = 52, 32 and 74 mV), and the trimmed output stays within d of VREF.

**Clock gate cut short on transistors.** The latch-and-AND clock gate, mapped to dlhq and and2 cells, let the enable fall before the latch closed, so only some flip-flops took the last edge: BUSY fell but N0 and V0 were not stored. Under SYNTHESIS both modules now use the kit's sg13g2_lgcp_1, and the EN synchroniser is clocked through an always-on lgcp too, so that its clock has the same insertion delay. (ptd_keep and its EN synchroniser are gone since; ptd_seq and ptd_search keep one lgcp_1 each.)

**ptd_keep leaks too much at ff_hot.** The kept logic in sg13g2 cells draws 2.89 uA from VDDD at ff_hot with the clock stopped (keep_leak bench), against its 0.45 uA budget. Single-cell operating points at fast, 1.32 V, 125 °C give about 100 nA for dfrbpq_1, 58 nA for lgcp_1 and 27 nA for mux2_1, so the nine N0 and V0 flip-flops alone take about 0.9 uA. The plan moved every flip-flop behind the header: ptd_keep is removed, ptd_seq and ptd_search both sit on vddsw, and N0 and V0 go into hv latches on VDDA (ptd_ret). The keep_leak and cells_time decks, which instantiated ptd_keep, went with it. Whether the power-down row is met is for the power bench to show.

**ptd_keep leaks too much at ff_hot.** The kept logic in sg13g2 cells draws 2.89 uA from VDDD at ff_hot with the clock stopped (keep_leak bench), against its 0.45 uA budget. Single-cell operating points at fast, 1.32 V, 125 °C give about 100 nA for dfrbpq_1, 58 nA for lgcp_1 and 27 nA for mux2_1, so the nine N0 and V0 flip-flops alone take about 0.9 uA. N0 and V0 now sit in ptd_ret, nine hv latches on VDDA that leak 1.0 to 3.0 nA at ff_hot (ret bench); ptd_ret is not yet part of ptd_analog and the whole-circuit runs.

**Port order after a second read_slang.** Reading the second module in the same Yosys session reordered its ports. syn/synth.tcl starts one Yosys per module and records the RTL's port order, and the SPICE writer checks it against the netlist.

**Off-state operating point.** With aon = 0 the DC operating point of the analog side fails gmin and source stepping and converges only through ngspice's transient fallback (signoff notes it on the startup bench). The offop bench (benches/offop.tcl on benches/blocks/offop.sp: ptd_analog with EN and HEAT low, RST_N high, every logic-side input at 0 V through 2 kOhm, both supplies on) shows it at tt (47 s of CPU) and at ss_cold, where the fallback ran for over 20 minutes and was stopped; at ff_hot, where leakage is large, the op converged by gmin stepping. Two ops of the same deck, one with a 1 GOhm shunt on every node (`option rshunt=1e9`, which converges directly) and one without, moved 131 nodes by more than 20 mV; read against the circuit with aon = 0, the nodes held only by leakage are: in ptd_bias the start-up chain's su1, su2, su3 (between PMOS that are all off) and vgs (M12 and M13 with no current); in ptd_comp n1, t, ts and ys (the OTA's diode and tail and both switch stacks, off with vbn and aon at 0); in ptd_window nsp and nsn (between each current source and its switch); in ptd_mirror ah, ar, bh, br (between the off mirror devices and the off cascodes) and sref with an and bn below it; in ptd_pair tail and tb; in ptd_dac the 14 steering nodes d0-d6, held near |Vtp| only by the dump switch's subthreshold current; in ptd_lgate pn and sx (between two off devices each); in ptd_lsdn z, which sits at -0.10 V with its supply vddsw at 0. Fixed in the leaves that could change: 0.5u/0.5u switches on each node, on when aon = 0 (ptd_bias Mc8 to VSS, Mc9-Mc11 to VDDA; ptd_comp MPn1, MPt, MPts, MPys to VDDA; ptd_window MPo to VDDA and MNo to VSS). That is not enough: with them the op still falls back at tt and ss_cold (offop: op_direct 0 at both, 1 at ff_hot; the ss_cold fallback now finishes, in 246 to 254 s of CPU). Trials on a copy of the netlist (one op at tt each, 12 to 76 s of CPU, with the first form of the bias fix below) found the nodes that decide it: the leaf switches with five 0.5u/0.5u PMOS in ptd_mirror, ah, ar, bh, br and sref to VDDA gated by aon (sref high turns Mn1 and Mn2 on and grounds an and bn), converge by gmin stepping; the leaf switches with the pair's tail and tb grounded (through an inverter of aon), or with the DACs' 14 d nodes grounded, still fall back. With the leaves as they are now and those five PMOS added to a copy of the extracted core's netlist, offop's deck converges by gmin stepping at all three corners (15, 33 and 16 s of CPU at tt, ss_cold and ff_hot); the op's currents are 0.034, 0.0009 and 38.4 nA from VDDA and 0.066, 0.0027 and 15.2 nA from VDDD (one DC state, not the power-down current, which is quoted from the power bench's transient). The fallback's own figures are no DC state: at tt it gave 17.7 nA from VDDA where the converged op gives 0.034 nA. ptd_mirror is drawn in the core's layout, so the row off_state_op stays open until those five devices are added there (the pair's tail and tb and the DACs' d nodes then still rest on leakage, and want switches too when the core is redrawn). The added switches change the off-state op's currents little: offop at ff_hot (a converged op) gives 37.6 nA from VDDA and 15.2 nA from VDDD, against 39.9 and 15.2 nA before them; each comparator's off current at ff_hot rose from 0.080 to 0.194 nA (comp bench), as its switch stacks now stand across VDDA as single devices.

**Off-state operating point, closed in the drawn core.** The five 0.5u/0.5u hv PMOS (Mk3-Mk7: ah, bh, ar, br and sref to VDDA while aon is low) are now in xschem/ptd_mirror.sch and in the core's layout (layout/ptd_core.tcl: one row of seven off switches with Mk1 and Mk2, beside the PMOS mirror; the block's outline and area did not change, 1.0863e5 um2). signoff/ptd_core.toml: DRC clean, LVS match, SIGNOFF PASS. offop on the new extraction (`signoff sim ... offop`, one run a corner): op_direct 1 at tt, ss_cold and ff_hot, with op currents of 0.034, 0.0009 and 38.4 nA from VDDA and 0.066, 0.0027 and 15.2 nA from VDDD, as in the trial on the copy. The pair's tail and tb and the DACs' steering nodes still rest on leakage in power-down; the op converges without them.

**Off-state operating point, the pair's tail and the DAC steering nodes.** With ptd_bias, ptd_window and ptd_comp drawn, offop's op at ss_cold fell back to ngspice's transient again (CI run of ee1ef0d: op_direct 0, the fallback unfinished after 300 s; tt and ff_hot converged). Trials on copies of that run's netlist (one op at ss_cold each, up to 300 s): with any two of the three leaves extracted it converged or not by which two; with the extracted comparator's device lines in reverse order it converged; 1000 Newton iterations (itl1), 100 gmin and source steps, or noopiter did not help, and KLU converged. So convergence hung on the order of the equations, not on one leaf: the nodes that rest on leakage, found by the earlier note and by the converged op (the pair's tail at 2.37 V and tb at 1.15 V; each DAC's d0-d6 at 0.97 to 1.06 V, held near |Vtp| by the dump PMOS's subthreshold current), are defined at -40 C by currents far under ngspice's abstol. Fixed in the circuit: ptd_pair's Mofft and Mofftb (0.5u/0.5u PMOS, tail and tb to VDDA while aon is low; ptd_pair gets VDDA and aon ports) and in each ptd_dac an inverter of aon (Maip, Main) driving Mdo0-Mdo6 (0.5u/0.5u NMOS, dk to VSS), drawn in the core (layout/ptd_core.tcl: the off-switch row and the DACs' NMOS and PMOS periphery; the core grows from 213 to 221 um high, 112,170 um2). With switches on both sets, the trial converged in either device order; on the redrawn core (DRC, LVS, SIGNOFF PASS of signoff/ptd_core.toml) offop gives op_direct 1 at tt, ss_cold and ff_hot, with 0.051, 0.0015 and 41.7 nA from VDDA.

CPU time of the offop bench (one `signoff sim ... offop` a corner, on the leaves with the switches): 66 s at tt and 246 s at ss_cold (both through the fallback), 25 s at ff_hot (gmin stepping); about 6 CPU-minutes a CI run while the fallback stays, about 1 once ptd_mirror has its switches (15 to 33 s a corner in the trial above). The bench gives ngspice 300 s: a run that the limit ends after the fallback has begun prints op_direct = 0 and no currents, and one that it ends before fails. Rows re-run after the change, each at the corners named, against the same bench on the leaves before it: startup (tt 6.24 and 9.96 us, 137 s of CPU; ss_cold 9.43 and 12.29 us, 167 s; ff_hot 4.16 and 8.77 us, 109 s; before 7.2 and 9.6, 10.4 and 12.3, 5.2 and 8.6 us), window (d 86.8, 66.1 and 119.2 mV at tt, ss_cold and ff_hot, the same to 0.1 uV; about 1 s each), comp with 20 samples (3 sigma offset -9.47 to +8.43 mV at tt and -9.48 to +8.51 mV at ff_hot, the same; crowbar 0.354 and 0.417 uA; 34 and 31 s), heater (19.1 mW, leakage 0.0065 nA at tt; leaf unchanged), bias_loop (0.347, 0.338 and 0.3705 at tt, ss_cold and ff_hot, the same) and sens at tt (s_v_per_c 0.29206, lin_pct 1.3751, as before; 266 s of CPU) and at ff_hot (0.32512 and 2.0918, against 0.325 and 2.09 in the README's run; 261 s). Not re-run: sens at ss_cold, heater at ss_cold and ff_hot (its leaf is unchanged), the whole-circuit benches.

**Start-up chain's gates on VSS.** The first fix of su1-su3 tied the gates of Msu2-Msu4 to VSS, so that with aon = 0 Msu1 alone is off and Msc holds the chain at x = 0, with no new device. The startup bench at tt then stopped at the aon release with 'timestep too small' at node aon (5.03 us); the same deck with the gates back on aonn ran through (7.23 and 9.57 us). The chain keeps its gates on aonn and gets three PMOS clamps to VDDA instead (Mc9-Mc11), which leave it where its leakage used to take it: 6.24 and 9.96 us at tt.


**A one-clock start pulse between two gated clocks.** Found by reading, not by a run: ptd_keep's start was a pulse of one clock into ptd_search, whose gated clock comes from a different lgcp_1. The cell netlists have no clock tree, and an lgcp_1 driving the search's 35 flip-flops likely has a slower edge than one driving a dozen (not measured), so the search's flops could take the clock after start had already fallen again, miss it, and stop their own clock: a hang with BUSY high. In ptd_seq, start is held until the search answers with aon, done stays high until the next start, and the sequencer reads code and valid a clock after it sees done, so a skew between the two clocks costs a clock and loses nothing. The reset, released on a falling edge, reaches both blocks half a period before either is clocked.

**Reset released on an arbitrary edge.** por_n and RST_N are asynchronous; released close to a clock edge, some of ptd_seq's flops would leave reset a clock before the others, and BUSY could rise with the state machine still in its first state. Also found by reading. Two flops on the falling edge of the free-running clock now release the reset for both blocks.

**One-hot recoding by Yosys.** synth turned ptd_seq's three state flops into eight (18 flip-flops in all). syn/synth.tcl now passes -nofsm: ptd_seq has 13 flip-flops, ptd_search 35 (95 and 221 cells, 906 and 2,260 transistors).

**Start-up slower with the drawn core.** On the extracted core the bias took 20.0 and 20.5 us to start at ss_cold (startup bench, aon release and VDDA ramp) against the 20 us row, and the aon release first stopped with 'timestep too small' at node aon under gear. The core's wiring adds about 2 pF on vbp (7.4 pF of extracted capacitance in all), and the vbp diode, fed by one I_B copy (0.54 uA at ss_cold), slewed the DACs' gates and that wiring. The copy current and the diode are now two units each (the diode keeps the unit's VGS, so the LSB current is unchanged): 10.4 and 12.3 us at ss_cold, 7.2 and 9.6 us at tt, 5.2 and 8.6 us at ff_hot, and gear runs through at ss_cold again. It costs one I_B (about 1 uA at tt).

**Window narrow against the step at ss_cold.** The trim bench now also prints the window's width less one LSB's output step at the trim code. Nominal: 48.7 mV at tt, 31.7 mV at ss_cold, 73.4 mV at ff_hot, against the two comparators' error budget of 40 mV (20 mV each, the comp_offset row). The window's d is I_B times two rhigh units, but the DAC's unit (0.5u/20u) has another channel length than the bias unit (2u/4u), so the LSB current over I_B, and with it 2d over the step, moves with the corner (1.54 at tt, 1.43 at ss_cold, 1.63 at ff_hot). Not fixed yet: the row window_margin is listed on signoff/pending. A wider window moves the trimmed output further from VREF at ff_hot, where the trimmed_offset row has about 60 mV of margin today.

**ptd_dac's units missing from its netlist.** In the first netlist of ptd_dac drawn with instance arrays of ptd_dacunit, all 127 units were absent: the kit's xschemrc does not put xschem/ on the symbol path, so xschem wrote a comment 'ptd_dacunit IS MISSING' for each array and still closed `.subckt ptd_dac`, which passed the Makefile's check of the .subckt line. The netlist rule now adds xschem/ to XSCHEM_LIBRARY_PATH and fails on 'IS MISSING'.

**Rail detector that could not tell vddsw from VDDD.** ptd_lgate's first detector had its sense PMOS at a quarter of the reference diode and its sink at a quarter of the reference sink, so the two ratios cancelled and det tripped only with vddsw at 97-100% of VDDD (scratch DC sweep). The sense device is now 1.4 times the diode with the sink at a quarter, both long (8 um) so that the offset is about half the diode's overdrive: vddsw at 88% of VDDD at ss_cold in a DC sweep, about 92% (1.00 V) in the lgate bench's slow ramp.

**Rail detector latched at a low rail.** With the detector's sinks gated by n1 (on vddsw), det floated at the start of a wake and the latch PMOS (MFB) pulled it up with the rail, so por_n rose with vddsw at 40% of VDDD at ff_hot and 50% at tt. The sinks now take en_d, an hv inverter on VDDD driven from g, so they hold det low from the moment en_h rises.

**Pin clamps against a waking logic.** Clamps of 1u/0.45u on 19 pins that the logic drives high before alive_h rises pulled the header down to vddsw = 0.75 V at ss_cold (335 mV drop in the lgate bench), por_n stayed too low to set the alive latch and alive_h never rose. A pin only needs holding against leakage, so the clamp is now 0.3u/20u (4 uA at VDDA on its gate): 5.2 mV drop and a normal wake at ss_cold.

**A write started at EN's falling edge can land.** With every write input raised at the logic side at the same instant as EN falls (before the rail has moved), the ret bench stored 0xFF over 0x5A: through a logic-fed shifter the write is as fast as EN's path through its shifter, g and the NOR to alive_h (about 30 ns). No flip-flop on vddsw can change at that instant unless a clock edge writes, so the bench now raises the inputs once vddsw has drooped by 2% and keeps them high until the rail is back above 60% at the next wake: no flips at any corner. The same run with alive_h tied high on ptd_ret and its shifters (outside CI, tt) gave 0xFF, so the check does catch a missing gate. A write strobe must not coincide with EN's fall.

## Crossings

**dtrange starved at three cold crossings.** In `make crossings` on 3eb6629, which ran beside two CI runs, dtrange at ss_cold_hi, mss_pbcs_cold and mff_pwcs_cold hit signoff's 60 minutes (doc/crossings.md: not measured). Its processes had a few percent of a core for most of that hour: they were in the crossings' own autogroup at nice 19 while a CI run filled the cores. The cause is the scheduling, not the circuit. The same three alone on the machine, `signoff sim crossings/crossings.toml dtrange --corner ss_cold_hi,mss_pbcs_cold,mff_pwcs_cold -j 3` on 3eb6629, took about 14 minutes and met every row: dt_range 15 °C at each, dt_step 0.2778 to 0.3333 °C/LSB, and lsb_output_step 77.0 to 79.6 mV.

`make crossings` ran each block's shortest bench once at six crossings of the specification's ranges (crossings/crossings.toml): ss at −40 °C with VDDA 3.6 V and VDDD 1.32 V, ff at 125 °C with 3.0 V and 1.08 V, and ss MOS with bcs passives and ff MOS with wcs passives at both temperature ends, at 3.3 V and 1.2 V. The run of commit a71bde6 on 2026-12-24 (54.6 CPU-minutes, 30 minutes wall on two cores) is in doc/crossings.md. These are its failures.

**calib stopped at ss, −40 °C, 3.6 V and 1.32 V.** In `make crossings` on 24c7927 (calib, r6 and dtrange at the six crossings, six at a time) calib at ss_cold_hi stopped with 'timestep too small' at 505.0 us (step 6.25e-20 s, 'cause unrecorded'), in the N1 search that starts at 350 us; the calibration before it had ended with V0 high at 336 us (t_cal_us 331). The other five crossings ran through: t_cal_us 331 and N1 − N0 of 14, 17, 13, 17 and 15. The ret bench met a stop of the same kind at the same crossing (below), on a strobe edge. Cause: a copy of signoff's deck for that run (6d60a8a), run by ngspice with `save all` from 336 us (878 s of CPU), stopped at the same place, 505.004 us, 'cause unrecorded'. 505 us is the N1 search's trial of bit 3: pos3 and d3 begin their 5 ns bridge ramps into their kit buffers at 505.002 us, and the step fell from 0.79 ns to nothing 1.9 ns into the ramp, with pos3 at 0.49 V and no other node moving (doc/plots/calib_ss_cold_hi_stop.png, made by doc/plot_stop.py from that run). The same deck with 2 ns bridge edges stopped sooner, at 37.002 us on the N0 search's first trial edge, and there ngspice named the node: VREF, as at the stop that XSPICE's trtol of 7 gave at tt (Benches). VREF had only the core's wiring (a few fF to out, the rails and the code lines) behind the bench's 1 kOhm: a 5 ps node among 50 ns steps, kicked by every code edge. Fix: benches/sequence.inc puts 100 pF on VREF, the pin's decoupling (1 kOhm x 100 pF = 100 ns, far under a 32 us hold), for calib, main, power and r6. With it the copy of the crossing's deck ran through (974 s): t_cal_us 331, N0 10, N1 28, dt_codes 18. The stop hangs on the solver's path more than on one fault: without the capacitor the same deck also ran through with Sparse 1.3 in place of KLU (1,274 s, the same figures) and with no temperature step (no stop, alter or resume: N0 = N1 = 10, 1,235 s). The capacitor was taken because it removes the stiff node at no CPU cost, where Sparse costs 30 %. At the three corners the codes did not move: before, the CI runs of c427f07 and 5f6d03a (README; the circuit and the deck are unchanged since 5f6d03a but for the capacitor) gave t_cal_us 331 and N0, N1, dt_codes of 10, 26, 16 at tt, 11, 28, 17 at ss_cold and 8, 22, 14 at ff_hot; after, `signoff sim signoff/prithermdiff.toml calib --corner tt,ss_cold,ff_hot -j 3` on f58b2fe (about 16 minutes a corner, 48 CPU-minutes) gave the same, t_cal_us 331 at each, and its three logs hold no 'singular matrix' and no 'timestep too small'. At the crossing, `signoff sim crossings/crossings.toml calib --corner ss_cold_hi` on f58b2fe (about 18 minutes) ran through with t_cal_us 331, N0 10, N1 28, dt_codes 18, both rows met, and no warning. main, power and r6, which share the sequence, ran with the capacitor in the CI run of 3bf0bc2, all met, and `make crossings` on 3bf0bc2 ran calib through at all six crossings (t_cal_us 331, N1 − N0 of 13 to 18, doc/crossings.md) with no 'singular matrix' in any calib log.

**Singular matrix after the temperature step (not reproduced).** In one crossing run (crossing and commit not recorded) calib printed six 'singular matrix: check node n.xtop.xana.xsense.xwin.xrt3.nr1#i2' warnings just after the stop, alter and resume at 347 us, then 'timestep too small' in N1's wake at 353 us. That node is the rhigh model's internal node at the VREF end of the window's XRt3 (t2 to VREF). Rerun on 6d60a8a, signoff's calib deck run by ngspice went through 347 and 353 us with no warning at ff_hot_lo and mff_pwcs_hot (to 420 us, 636 s each), mss_pbcs_cold and mff_pwcs_cold (to 365 us, 896 and 808 s), mss_pbcs_hot (to 365 us, 607 s) and ss_cold_hi (above), and the three corners' runs above hold no such warning. So at no crossing did it come back on this commit, and no run showed whether the circuit or the deck is at fault. What was read: while the analog side is gated the string is held by VREF through 1 kOhm, so it has a defined level; the altermod makes ngspice rerun every OSDI instance's setup; and the node sits next to VREF, the node of the stop above. Whether the two stops had one cause is not shown: both came after the alter and next to VREF, but only the first could be rerun. Nothing was changed for it beyond the capacitor on VREF.

**Rail detector outside its window at four crossings.** ptd_lgate's detector compares vddsw with VDDD and trips at a share of VDDD, and that share moves with process and temperature: 88.7% at ss, −40 °C and 76.5% at ff, 125 °C (det_pct, lgate bench). The vddsw_detect row holds a fixed 0.95 to 1.06 V, so det_v is 1.135 V at ss, −40 °C with VDDD 1.32 V, 0.850 V at ff, 125 °C with VDDD 1.08 V, 1.064 V at ss, −40 °C and 0.919 V at ff, 125 °C (both at 1.2 V). At the three corners of signoff/prithermdiff.toml the supply skew and the process skew cancel (ss_cold has VDDD 1.08 V and ff_hot 1.32 V); at the crossings they add. A threshold that scales with VDDD cannot hold that window over 1.08 to 1.32 V even without spread, because 0.95/1.08 (88%) is above 1.06/1.32 (80%); and the share's own spread of 12 points is about 145 mV at 1.2 V, wider than the 110 mV window. The detector needs a threshold that does not follow VDDD; attempts 1 to 4 below gave it one, and attempt 4 is in the product.

**Rail detector, attempt 1: a bandgap reference of its own (not taken into the product).** A copy of ptd_lgate with the detector replaced by a bandgap on VDDA (three pnpMPA of 1, 8 and 1 units, 0.51 uA a branch at tt, on only while en_h is high, a kick start-up switched off on the core's current, a divider to a threshold of 0.985 V DC at tt), an hv comparator of vddsw against it driving por_n, a timer that holds por_n until the reference settles and 38 mV of hysteresis once alive_h is high. On that copy `signoff sim signoff/prithermdiff.toml lgate` gave det_v 1.0048, 1.0095 and 1.0009 V at tt, ss_cold and ff_hot with every other lgate row met, and `signoff sim crossings/crossings.toml lgate` 0.993 to 1.015 V at the six crossings, all met; a scratch DC sweep of 30 mismatch seeds a corner gave a threshold sigma of about 11 mV. It draws 4.1 uA from VDDA at tt while awake (2.8 at ss_cold, 7.3 at ff_hot), and the power bench at tt on it gave active_current 41.76 uA against 38.16, met. It failed in the whole circuit: calib at ss_cold on it was voided by d_cosim, 'time reversal (8.001e-06 -> 7.974e-06) in Icarus Shim VPI' and again at 353 us, where por_n now rises 0.25 to 1.5 us after EN instead of 22 ns (calib at ff_hot met, N1 − N0 = 14; at tt an earlier form with a timer twice as long was voided the same way at 9.0 us, and met with the timer halved). So the detector's slow por_n edge lands on the logic's clock in d_cosim; the next attempt wants por_n released in step with the clock, or a faster edge at the vddsw side. The copy was not taken into the product; attempt 2 below replaced it.

**Rail detector, attempt 2: its own reference, with a fast por_n (not kept; see attempt 3).** Attempt 1's failure came from por_n's slow rise (0.25 to 1.5 us) reaching d_cosim's bridge while the clock ran. ptd_det, a leaf that ptd_lgate instantiates, keeps the reference of attempt 1 (pnpMPA 1:8 core on VDDA with its kick start-up, vbg = VEB3 + 2 I R2 and a 1/32 divider to vth = 1.00 V, all off with en_h low) and changes the rest: a timer (I/2 into 75 fF) holds the release until the reference has settled; the hv comparator's decision, ANDed with the timer, sets a latch on VDDA that only en_h low clears, so por_n cannot chatter with a drooping rail; the latch reaches vddsw through an hv inverter and a Schmitt trigger that drives por_n with a 10-90 % edge under 1 ns; a pull-down from VDDA holds por_n low until the release at any vddsw. The core pair was enlarged (4u/4u) and R2 set so that det_v is centred. Runs on it (branch detector, ae3720e, 2026-12-25): `signoff sim signoff/prithermdiff.toml lgate det --corner tt,ss_cold,ff_hot -j 4` gave det_v 1.0008, 1.0104 and 0.9915 V; on 20 mismatch samples a corner (det bench) 0.9895 to 1.0144 V at tt (sigma 7.1 mV), 1.0010 to 1.0230 at ss_cold and 0.9792 to 1.0064 at ff_hot; por_n's edge 0.54, 0.81 and 0.40 ns and its delay after EN 1.55, 2.21 and 1.27 us; 2.55 uA from VDDA while awake at tt (1.35 at ss_cold, 5.71 at ff_hot; the 5 uA budget is set at tt); 1.98 nA from VDDA in power-down at ff_hot. `signoff sim crossings/crossings.toml lgate det` at the six crossings gave det_v 0.984 to 1.016 V and 0.972 to 1.028 V over the 20 samples of each, por_n's edge 0.42 to 0.67 ns and its delay 1.49 to 1.67 us, every lgate row met. One det sample (mss_pbcs_cold, seed 14) first stopped 'timestep too small' halfway through the comparator's output edge, at 20 ns steps, with ngspice naming the reference's Q1, whose nodes did not move; the same deck with a 10 ns maximum step ran through (1.0114 V), so benches/blocks/det.sp keeps that step at every corner (about 1.5 s more a run). In the whole circuit with the RTL in d_cosim, `signoff sim signoff/prithermdiff.toml calib --corner tt,ss_cold,ff_hot -j 3` gave t_cal_us 333, 333 and 332 (331 before: por_n now comes 1.3 to 2.2 us after EN), N0 10, 11 and 8, N1 − N0 16, 17 and 14 as before, and no 'time reversal' in any log; main at tt gave N1 − N0 = 16. `signoff sim signoff/prithermdiff.toml power --corner tt,ff_hot -j 2` gave active_current 40.0 uA at tt (38.2 before; 38.76 uA of it from VDDA) and powerdown_current 0.0517 uA at ff_hot (0.0506 before), and r6 at ss_cold and ff_hot 0.092 and 0.109 us to the analog side off and 0.0022 and 0.0549 uA late current, all met and with no 'time reversal'.

**Rail detector, attempt 3: a reference that settles from above (not kept).** `make crossings` on e677eb6 (attempt 2 with the VREF capacitor; stopped after four crossings) showed two faults of ptd_det. First, the ret bench stopped 'timestep too small' at ss_cold_hi (41.38 us) and ff_hot_lo (4.56 us), and one det sample at ss_cold_hi (seed 3, 30.37 us), each at the instant the release latch flips, with ngspice naming a PNP of the reference (Q1 or Q3) whose nodes did not move; a 10 ns maximum step had not cured it. Second, reading the ret run at ff_hot_lo showed the release early: the start-up kick ended 0.9 us after EN with the core's current still far below its point, the reference then crept up (vth 0.62 V when the timer ended 1.67 us after EN, within 1 % of its 0.978 V only 3.86 us after EN), and the comparator, seeing vddsw above that low vth, released por_n. A rail still at 0.7 V would have been released too. The lgate and det benches had not shown it: in lgate vddsw is already at VDDD when the timer ends, and in det it creeps up over 30 us, long after the reference has settled. Fix, both in xschem/ptd_det.sch: the kick device MSU is 10 um long instead of 40 um, so it drives the core past its point and vth comes down to 1.00 V from above (0.99 to 2.45 V, above its final value at each, when the timer ends 0.23 to 0.39 us after EN, in scratch lgate runs at the three corners and five crossings): an early release can then only be at a higher vddsw, and por_n waits for vth to fall below vddsw (0.29 to 1.30 us after EN); and a 54 fF MIM capacitor on each PNP emitter (ea, eb, e3) holds those nodes through the latch's and por_n's edges. Scratch runs with both changes (signoff's decks run by ngspice, cells edited) ran ret through at ss_cold_hi and ff_hot_lo and all 20 det samples at ss_cold_hi. But on the committed schematic (35b268a) `signoff sim signoff/prithermdiff.toml lgate det ret --corner tt,ss_cold,ff_hot` stopped two det samples at ss_cold at the latch's edge; with the latch's capacitor 8u x 8u and 4u x 4u on cmp (45d2f88) all 180 det samples at the corners and crossings ran and every lgate row was met (por_delay 0.30 to 1.36 us), but ret stopped at tt and ss_cold, at tt at 2.00134 us, RST_N's edge, with the detector powered down, at that same instant with a 20 or 50 ns maximum step and with a 10 ns RST_N edge. Cause of these stops, from that tt deck: with a copy of the kit's pnpMPA model in which the current-dependent base resistance (irb = 1 fA, rbm) is left out, or without any base and collector resistance, or with 10 pA or 1 nA fed into each emitter from an ideal source, it ran to its end with every figure met; with 1 pA or 50 fA fed in, or with the emitters' power-down switches (MNea, MNeb) removed, it ran past 2.00134 us within a 60 s check (not to its end); with the copy unchanged it stopped as before. These runs were read as the pnpMPA model stopping ngspice at exactly zero bias; attempt 4 below showed that reading wrong. With the switches removed (the emitter-base diode alone ties each emitter to VSS in power-down; 20f64db) `signoff sim` of lgate, det and ret met every row at tt and ff_hot and at the six crossings but one: ret still stopped at ss_cold (41.07 us) and ret_r3 read one flip at mss_pbcs_cold, where alive_h rose at the wake 40.48 us while por_n was still low and the release latch unset, and V0 was cleared. That last fault was not run down. Three attempts at a detector on its own reference have not given one that the benches can run through at every corner, so none is in the product: ptd_lgate keeps the detector of the three corners' sign-off (vddsw compared with a share of VDDD), and the crossings item stays listed with these attempts (signoff/pending, crossings_vddsw_detect). The attempts' schematics are in the history (395ad00 to 20f64db; 3566142 removed them).

**Rail detector, attempt 4: the stops found at the comparator's decision, not in the PNPs (taken into the product).** Attempt 3's reading, that the kit's pnpMPA stops ngspice at zero bias, did not hold. The ret deck that had stopped at ss_cold (41.07 us, Q1 named), rerun by ngspice with every node saved, had the PNP emitters at 0.65 V in power-down, not at zero, and stopped as vth came down to vddsw, the instant the comparator decides. The three decks that had stopped or flipped ran through with the PNPs replaced by plain SPICE diodes, but a copy of one with a 230 ns tstep then stopped with a diode named; with itl4 at 3 or 40 a deck stopped at the same instant as with 10. So ngspice names whichever junction device fails its own convergence test (bjtconv.c: the linearised current must agree within reltol·I + abstol, about reltol·VT = 2.6 µV of junction voltage, where a node passes at 1 µV + 1e-4 of its voltage), not what starts the stop. Worse, once the circuit had the wire loads below, a V0 latch of ptd_ret flipped in one 2.3 ns step with none of its inputs moving (ret at mff_pwcs_cold, read with every node saved): at that wake ngspice took 20 to 50 ns steps into the decision, and a wrong answer came with no error (attempt 3's flip at mss_pbcs_cold may have been the same; it was not rerun). An HBT reference was tried on the way: npn13G2 (VBIC) in place of pnpMPA ran the ss_cold deck through and, with R2 37.5 um and divider segments of 80 um, gave det_v 0.998, 0.999 and 1.009 V at tt, ss_cold and ff_hot, but spread 0.947 to 1.064 V over 20 mismatch samples a corner (two outside), since the kit gives each npn13G2 a 10 % area spread and pnpMPA none, and ret stopped at mss_pbcs_hot naming an HBT; it was not kept. Fixes, on attempt 3's circuit (20f64db), each after a run that showed its need. (1) In xschem/ptd_det.sch an estimated wire load of 2 fF on each of the 17 nodes that had no capacitor, and decoupling of the core's bias lines (100 fF on pg to VDDA and on n1) and of the threshold (220 fF on vth), so that the comparator's swing does not reach the reference through MPt's and MPb's gates. With these `signoff sim` met every ret row at the three corners and six crossings, but 3 of 18 copies of those decks with tstep 150 or 250 ns stopped at the decision. (2) A 10 ns maximum step in ret.sp, as det.sp has had since attempt 2: those three and the nine decks as signoff writes them ran through (355 s of CPU for the three corners, 208 before). (3) `make crossings` on 7cebe97 (stopped after the block benches) then found the shifters bench's DC operating point failing at ss MOS, bcs passives, −40 °C ('Transient op failed', Q1 named): in power-down e3, Q3's emitter, was held only by its diode and R2. A copy of that deck found its operating point with switches to VSS on all three emitters and failed with switches on ea and eb alone, so MNea, MNeb and MNe3 (gate g) are back. (4) With them, ret at that crossing stopped at the timer's edge 0.27 us after the wake, even with the 10 ns step. The whole-circuit decks, which had run through every time, run at trtol 1, which XSPICE sets; with `.option trtol=1` that deck and the five that had stopped or flipped before (with and without the 10 ns step) ran through, so det.sp, lgate.sp, ret.sp and shifters.sp set it. On the final circuit (a61fc7b) `signoff sim signoff/prithermdiff.toml lgate det ret shifters --corner tt,ss_cold,ff_hot` and `signoff sim crossings/crossings.toml lgate det ret shifters` at the six crossings met every row: det_v 1.004, 1.015 and 0.994 V at tt, ss_cold and ff_hot and 0.987 to 1.020 V at the crossings, 0.974 to 1.030 V over the 60 mismatch samples of the corners and 0.968 to 1.036 V over the 120 of the crossings (the kit's mismatch library has no spread for pnpMPA, so these samples hold the MOS devices and resistors only), por_n's edge 0.40 to 0.81 ns, its delay after EN 0.34 to 2.06 us (2.06 at ss_cold: the decoupling lengthened it from 1.41), 2.55 uA from VDDA awake at tt, 1.99 nA in power-down at ff_hot, ret and the shifters' rows as before; against the same runs at trtol 7 (before the option) det_v and por_n's figures moved by less than 5 mV and 0.01 us. In the whole circuit with the RTL in d_cosim, `signoff sim signoff/prithermdiff.toml calib main power r6 --corner tt,ss_cold,ff_hot -j 6` on the circuit of 7cebe97 (without the emitter switches) gave t_cal_us 332, 333 and 331, N1 − N0 16, 17 and 14 in calib and in main, as before, active_current 40.09 uA at tt (38.2 in the CI run of 3bf0bc2, 38.85 uA of it from VDDA), powerdown_current 0.0518 uA at ff_hot (0.0506), and in r6 0.093, 0.092 and 0.109 us to the analog side off and 0.0031, 0.0026 and 0.0548 uA late current, and no 'time reversal' or 'timestep too small' in any log; the final circuit's figures are the CI run's (README). `make crossings` on a61fc7b, beside that CI run, met every row of the block benches at all six crossings (startup, bias_loop, window, comp, shifters, heater, lgate, det, ret, kit_temp and sens, retpu and dac_dnl at 2 samples, and trim at 0) but the stretch row sensitivity_2c, and calib ran through at all six crossings (t_cal_us 331 to 332, N1 − N0 14, 17, 15, 17, 13 and 18 at ff_hot_lo, mff_pwcs_cold, mff_pwcs_hot, mss_pbcs_cold, mss_pbcs_hot and ss_cold_hi, no 'singular matrix' or 'time reversal'); dtrange and r6 ran through at all six as well, and doc/crossings.md is that run's report (0 misses, 338.5 CPU-minutes, 98.7 minutes wall).

**ret bench stopped at ss, −40 °C, 3.6 V and 1.32 V.** The transient stopped with 'timestep too small' at 45.0006 us (trouble with node xben.net1, the EN pin's kit buffer), 0.6 ns into the write strobe's 2 ns edge, so ret_write, ret_r3, ret_clear and ret_leakage were not measured at that crossing. The five reads and three R3 checks before it were right. A copy of that run's deck outside the project, with the strobe's edge (vwe and vv0we) moved from 45 us to 45.1 us and the R3 stress window ending at 44.9 us, ran through (101 s of CPU): write_errors 0, r3_flips 0, rst_errors 0, leak_na 0.0131 to 0.0140 nA. Moving the window's end alone still stopped at 45.0006 us. So the cell works at this crossing and the bench's strobe edge there is what ngspice cannot step through. Fix: benches/blocks/ret.sp now ends the stress at 44.9 us and raises the write strobes (vwe, vv0we) at 45.1 us. `signoff sim signoff/prithermdiff.toml ret --corner tt,ss_cold,ff_hot` gave write_errors 0, r3_flips 0, rst_errors 0 and leak_na up to 0.0325, 0.0145 and 2.981 nA, as in the CI run of c427f07; `signoff sim crossings/crossings.toml ret --corner ss_cold_hi,ff_hot_lo` ran through with the same zeros and 0.0140 and 2.433 nA.

**Heater leakage not judged at the cold crossings.** At −40 °C the heater switch leaks 1.1e-5 to 1.9e-4 nA, and signoff takes such a lone value as a figure without its unit's prefix ('not measured'). The deck prints leak_na in nA, so crossings/crossings.toml now lists it in the heater bench's as_printed. Rerun after that change with `signoff sim crossings/crossings.toml heater --corner C` at each cold crossing: met, 1.29e-5, 1.07e-5 and 1.90e-4 nA. In signoff/prithermdiff.toml the row sees three corners at once and is judged on ff_hot's 10.3 nA.

Two runs outside `make crossings` check figures that it gave from too few samples. dac_dnl ran 2 samples a crossing, and their 3-sigma figure came to 0.497 LSB at ff MOS with wcs passives at −40 °C and 0.469 LSB at ss, −40 °C, 3.6 V, close to the 0.5 LSB limit. `signoff sim crossings/crossings.toml dac_dnl --corner mff_pwcs_cold,ss_cold_hi -j 2` with the row's 20 samples gave 0.372 and 0.356 LSB, both met (6.1 CPU-minutes). comp ran its own 20 samples in the make run, since a 3-sigma figure over 2 samples misses ±20 mV even at tt. The whole pass, with a first run stopped after 6 minutes because `--samples 2` also added two samples to every bench without a mismatch row, these checks and the trials of the configuration, took about 78 CPU-minutes.

## Benches

**check_top without the kit's HBT library.** The CI run of 7cebe97, the first with ptd_det in ptd_lgate, stopped after 34 s in tests/check_top.tcl: 'unknown subckt: xip.xana.xlgate.xdet.xq1 ... pnpmpa'. The check's own deck loaded the kit's MOS, resistor and capacitor corner libraries but not cornerHBT.lib, which holds pnpMPA; signoff's decks load it, so no bench had shown it. Fix: the deck loads `cornerHBT.lib hbt_typ` (8b04c56); the check then loaded the top level whole, and without the line it failed as in CI.

**Flip-flops flipping within one step.** In the cell-level decks at ff_hot with a 50 ns step, Newton flipped several flip-flops before the clock edge reached them (trtol 7). The keep_leak and cells_time decks set trtol = 1 (both were removed with ptd_keep; power keeps it).

**$isunknown in this Icarus build.** It reported a concatenation of known values as unknown. The logic bench uses a reduction XOR compared with 1'bx.

**The kit's Verilog cell models in Icarus.** sg13g2_stdcell.v does not compile in Icarus 13 ("ifnone with an edge-sensitive path is not supported"). The logic bench's gate-level pass (benches/logic.tcl) turns the synthesised netlists into functional Verilog with Yosys from the kit's typical Liberty, and models the one cell Yosys cannot read from it, sg13g2_lgcp_1 (a statetable), in tests/lgcp_model.v.


**Double clock edges through d_cosim.** An adc_bridge with in_low below in_high passes the unknown state, so 0 to x to 1 reached the RTL as two rising edges and every counter ran twice as fast. The bridges now use one threshold at VDDD/2.

**Heating Mhot inside a transient did nothing.** After `stop`, `alter` of the PSP instance's dta showed the new value but the drain current did not move: ngspice recomputes instance temperatures only when a model changes. The calib and main benches now alter a dummy resistor model (`altermod rnudge`) after the dta, which re-runs the temperature update; a one-device check moved VGS by -5.9 mV for +5 K.

**Comparisons in ngspice's control language.** `let n = (b > thr)` is taken as an output redirect. The benches use `gt`.

**Operating point of the whole circuit with the analog side off.** The DC operating point failed gmin and source stepping and then the transient operating point, with every node left at NaN, both with the RTL (calib at tt) and with the synthesised cells (power). Several nodes are then held only by leakage. The whole-circuit benches now ramp both supplies from zero in 1 us and start the transient with uic, which is also how the chip powers up.

**XSPICE's trtol of 7 stopped the second wake.** With the Revision-2 circuit and the drawn core, calib at tt stopped with 'timestep too small' (trouble with node vref) at 353.004 us, 3 us after EN rose for the N1 search, where the search's first clock turns the analog side on again. The same run without the temperature step stopped at the same time; with XSPICE's default trtol of 1 it ran through. The whole-circuit decks now keep the default, which costs the 1.4 times that 7 had saved.

**The whole circuit stopped at ff_hot as the analog side turned off.** calib and power at ff_hot stopped with 'timestep too small' at 325.042 us, 42 ns after aon fell at the end of the N0 search, with Sparse 1.3 or KLU, gear or trap, and with rshunt = 1e13 alike. Several nodes of the bias, the comparators and the window were then held only by leakage. With the off levels those leaves now have (the off_state_op entry) the same run went through 325 us at ff_hot with gear and with trap.

**dtrange stopped on a warning.** On the extracted core, a few of dtrange's operating points at ff_hot print 'Warning: singular matrix' for nodes of RL's rhigh string while gmin stepping runs, and the stepping then completes (also with ngspice's default solver). dtrange's own log check stopped on that line, so the bench gave no figure. It now stops on errors, 'timestep too small', 'no convergence' and aborted analyses, as sign-off voids a run, and no longer on the warning.

**Time reversal in d_cosim with long analog steps.** With XSPICE's trtol at 1, KLU and a 500 ns maximum step, calib at tt printed 'Error: time reversal ... in Icarus Shim VPI' at 8 us and from 328 to 334 us, where the analog solver rejected a step after the Icarus side had already run to its end, and stopped with 'timestep too small' at 353.002 us. The same deck with the 50 ns output step as its maximum ran 0 to 360 us with no reversal and no stop (x_dbgb, with Sparse 1.3). The whole-circuit decks keep the 50 ns maximum step.

**Singular-matrix warnings read as a failed op.** The first reading of offop's log failed every run that printed 'singular matrix', but ngspice prints that as a warning inside gmin stepping and goes on. benches/offop_calc.tcl now fails on errors, an aborted op, a failed transient op and a missing or NaN current only; op_direct is 0 whenever source stepping failed or the transient op started. Its tests (tests/test_offop.tcl, 24 checks on logs in tests/cases/offop_*.log, 4 s) cover both outcomes, a fallback line inside another line, and garbled, cut, NaN, doubled, missing and empty logs; five of them run the bench itself with a stand-in for ngspice that prints a case log and hangs, under a 2 s limit.

**A metastable off-state operating point.** At ff, −40 °C, VDDA 3.6 V (`signoff sim signoff/prithermdiff.toml offop --corner ff_hot --at temp=-40`, 30 s of CPU) the op converged by gmin stepping (op_direct 1) onto the metastable point of N0's eight retention latches (ptd_ret): each q and its qb at 1.211 V, with 165.4 uA from VDDA against 38.4 nA at ff_hot; the skewed V0 latch held 0. Cause: a DC op does not know which state a latch holds, and with q and qb alike it may settle where the latch's inverters cross, a point no latch stays at. Fix: the deck prints VDDA and each latch's q and qb (18 nodes), and benches/offop.tcl prints op_direct and the currents only when every node is within 10 % of VDDA of a rail and each q is opposite its qb; otherwise it names the nodes and exits 1, so the run has no figure. Tests in tests/test_offop.tcl (42 checks, 4 s; cases offop_latch_*.log: a node at mid-rail, all at rails, 9 % and 11 % of VDDA from each rail, q and qb at one rail, a garbled or missing level or VDDA; offop_metastable.log is the log of the run above). The same run now ends with 'offop: 16 retention-latch nodes hold no state in this op (op_direct 1)' and no figure; at tt, ss_cold and ff_hot every latch sits at a rail (N0 = 0, V0 = 0) and offop gives op_direct 1 as before (64 s of CPU for the three). The op's currents are one DC state's, never the power-down current, which is quoted from the power bench's transient.

**Comparator bench on an ideal bias.** benches/blocks/comp.sp biased ptd_comp from a B-source PTAT voltage and an F-source copy that stood in for ptd_bias (about 0.59 uA at ss_cold against ptd_bias's 0.54 uA). The bench now takes vbn from ptd_bias (aon shared, as in ptd_sense), drives ptd_lsdn from o_n, and reads the comparator's own current in a 0 V source. `signoff sim signoff/prithermdiff.toml comp --corner tt,ss_cold,ff_hot -j 2` (20 samples a corner, 63 runs, 5.4 CPU-minutes): 3-sigma offset -5.93 to +7.71 mV at tt, -5.94 to +7.77 at ss_cold, -5.86 to +7.58 at ff_hot; crowbar 0.352, 0.245 and 0.416 uA; no wrong decision; I_B 1.007, 0.525 and 2.347 uA. The nominal figures are those of the fixture to within 1 % (vos 0.025 mV at each corner, crowbar 0.354, 0.246 and 0.417 uA before). The offset's 3-sigma span moved from -9.47..+8.43 mV (the fixture's deck re-run at tt gives that again) because the two decks hold different mismatched devices, so with the same seeds the comparator's devices draw other values: sample by sample the offsets are unrelated (sample 5: -0.92 mV on the fixture, +5.02 mV on ptd_bias). 100 samples at tt on ptd_bias (`--samples 100`, 9.6 CPU-minutes) give sigma 2.44 mV and a 3-sigma span of -7.12 to +7.50 mV; the 20 give 2.27 mV, the fixture's 20 about 2.98 mV.

**Looser simulator tolerances.** reltol 1e-3 (with abstol 1e-10 and vntol 1e-5) ran the mixed-signal deck three times faster but stopped on 'timestep too small' at 101 us; reltol 3e-4 failed its operating point. The benches keep reltol 1e-4 and only raise XSPICE's trtol from 1 back to 7.

**Whole circuit with the logic as kit cells is too slow for CI.** With ptd_keep and ptd_search as 365 sg13g2 cells (about 5,000 transistors) the power bench ran 10 us in 6.3 minutes at tt (about 37 s of CPU per simulated us; the KLU solver had not finished the same 10 us after 7 minutes), so one search and the power-down would take over four hours. The active and power-down rows stay on signoff/pending until the logic is smaller or the bench is split; see the README.

**Cells-only run of the logic: 'timestep too small' and its CPU time.** The power bench's second run (benches/power_logic.tcl: ptd_seq and ptd_search as 316 sg13g2 cells alone on vddsw, with the Liberty's wire loads, kit buffers for every input and a behavioural comparator pair) stopped with 'timestep too small' at xseq._037_ (the inverter of ptd_seq's step[1], into a mux2) whenever reltol was 1e-3: during vddsw's ramp from zero, and at the clock edges that move step (5.0 us and 7.0 us). A looser reltol cut the Newton iterations, a maximum step did not matter, and ngspice's cshunt cured the stop by adding capacitance that moved the charges. Two decks now share the work: the rail's ramp from zero with uic at reltol 3e-4 and trtol 1 (the first period only), and the wake and counting clocks from an operating point taken in reset (por_n low holds every flip-flop; the clock gates' latches are open with CLK low) at reltol 3e-4 and trtol 7, tran 1n with a 100 ns maximum step. Each try below was one run at tt on the same deck (CPU from ngspice's analysis time; the machine was shared):

| settings (deck only) | stretch | CPU | result |
|---|---|---|---|
| ramp with uic; reltol 1e-3, abstol 1e-10, vntol 1e-4, trtol 7, max step 20 ns | 0 to 4 us | 45 s | stopped at 1.28 us, during the ramp (xseq._037_) |
| ramp with uic; reltol 1e-4, trtol 1, max step 20 ns | 0 to 4 us | 139 s | ran; first period 4.0221 pC |
| the same, max step 100 ns | 0 to 4 us | 134 s | 4.0223, 0.3919, 0.2451 pC in the first three periods |
| the same, no max step | 0 to 4 us | over 320 s | killed unfinished |
| operating point in reset; reltol 1e-4, trtol 1 | 0 to 4 us | 108 s (4,452 iterations) | ran |
| operating point; reltol 1e-3, trtol 7 | 0 to 4 us | 52 s (2,112 iterations) | ran; reset periods within 1.8% |
| the same, wake and counting clocks | 0 to 26.25 us | 91 s | stopped at 5.0 us, the first edge out of reset (xseq._037_) |
| operating point; reltol 1e-3, trtol 1 | 0 to 8 us | 158 s | stopped at 7.0 us (xseq._037_) |
| operating point; reltol 1e-3, trtol 7, cshunt 1e-16 | 0 to 8 us | 111 s | ran, but every period 2.2 to 3.7% above reltol 3e-4 |
| operating point; reltol 3e-4, trtol 7 | 0 to 8 us | 143 s | ran; within 0.6% of reltol 1e-3, trtol 1 where both ran |
| the same, wake and counting clocks (kept) | 0 to 26.25 us | 453 s | ran; aon at 11.0013 us and BUSY at 5.0009 us, on the RTL's edges |
| ramp deck; reltol 1e-3, trtol 1 | 0 to 2.26 us | 44 s | first period 4.0276 pC (4.0223 at reltol 1e-4) |
| ramp deck; reltol 3e-4, trtol 1 (kept) | 0 to 2.26 us | 53 s | first period 4.0268 pC |
| operating point; reltol 1e-4, trtol 1, wake and counting clocks (reference) | 0 to 26.25 us | 1,002 s (39,703 iterations) | aon and BUSY on the same edges; the kept settings read the wake's periods 0.1 to 1.2% and the counting clocks 1.8 to 2.1% higher |
The kept run (`make power-logic`, both decks at tt) took 498 s of ngspice CPU (53 s ramp, 445 s wake and counting clocks) and gave ilogic_ua 1.1809 (qwake_pc 12.333, qclock_pc 1.1991, qseq_pc 0.69992, ileak_na 47.555). Against the reference at reltol 1e-4 and trtol 1 (1,002 s for the second deck alone), the kept settings overstate the counting clock by 2.0% (1.1991 against 1.1755 pC) and so the figure by about 2%, on the safe side of the limit; a tighter reference was not run.

**Ten counting clocks understate a hold.** A longer run of the same second deck (reltol 3e-4, trtol 7; 71 periods from EN: the settle, the first trial hold and five clocks of the second; 1,378 s of CPU, outside CI) shows that a counting clock's charge follows ptd_search's 5-bit timer: 1.17 to 1.21 pC on most clocks, 1.28 to 1.32 pC where the timer carries into bit 3 or 4, and 1.51 then 2.12 to 2.32 pC on the last two clocks of each hold (the timer's wrap, and the new trial code with its DAC bits). The ten clocks that the bench keeps (timer 2 to 11 of the settle) average 1.199 pC; the whole first trial hold averages 1.238 pC (3.2% more) and the settle with its last two clocks 1.268 pC. Taking those means for the 23 settle clocks and for all 288 trial and check clocks gives about 386 pC for the counting against the scaling's 373 pC, so the printed ilogic_ua (1.181 uA) is about 3.2% low, near 1.22 uA. Simulating a whole hold in the bench would take about 20 CPU-minutes against its 10; the full-length run (`make power-logic-full`) is the bound and has not been run to the end.

**The whole-search deck's clock out of order.** benches/power_logic.tcl first wrote the PWL times with six significant digits, so past 100 us a clock edge's two points (100000.5 ns) collapsed, and ngspice only warned ('non-increasing PWL time points') and ran on with a wrong clock. Found on the first start of the full-length deck, which was killed as its second deck began. The times now carry ten digits, and the log reader fails on that warning (a unit case covers it); the short decks, whose times need six digits at most, were not affected.

## CI time

The CI run of f4c1f21 took 102 minutes on 8 cores (about 640 CPU-minutes), against 120 for CI and 30 aimed at. Each lever below was timed on one bench at one corner and kept only where the figures stayed the same.

| lever | run that timed it | time before | time after | figures |
|---|---|---|---|---|
| dynamic gmin stepping in every DC operating point (about 1,200 Newton iterations each, 80% of it in the PSP device loads) | one operating point of ptd_analog at tt | 4.5 s | | the cause, not a lever |
| KLU, `noopiter`, `gminsteps`, `rshunt` | one operating point at tt, four runs side by side | 4.5 s | 3.9 to 4.1 s, or failed | not kept: 10-15% at best, and spice3 gmin stepping failed its operating point |
| `.nodeset` of every node from a solved point | one operating point, then the same with one code bit changed | 1,200 iterations | 16 for the same point, 1,350 after one bit moved | not usable: a one-LSB change still falls back to gmin stepping, so nodesets help only the point they came from |
| DC transfer sweep of all 256 codes from behavioural bit sources | `dc` over the code at tt | | stopped after 10 minutes | not kept: every point fell back to gmin stepping |
| trim: the search's first trial (code 0) is also the untrimmed point, the code found is the last kept trial, and the untrimmed offset's bisection (24 operating points) is a secant with doubling steps (3 to 5) | trim at tt, nominal | 160 s | 42 s | n_trim 0, resid_mv 30.101, ito_c −0.10299 in both |
| the same | trim at ff_hot, samples 1 to 3, old and new side by side | | | codes and residuals the same (86.954, 14.841, 68.734 mV); ito_c within 3e-5 °C (the secant stops at 20 uV) |
| sens: the null's 14-step bisection is the same secant; the search's lines are shared | sens at tt | about 10 min (CI of f4c1f21, on a loaded machine) | 2.3 min | s_v_per_c 0.29206, lin_pct 1.3751, s2_v_per_c 0.29241 as before |
| dtrange: the search's lines are shared, the first operating point for the logic level goes (`@vddd[dc]`) | dtrange at tt | | 4.7 min wall, 8.7 CPU-minutes | range_c 15, step_c 0.2941 to 0.3333, lsb_mv 89.03 to 90.06 as before |
| d_cosim: the clock into the RTL as an XSPICE digital oscillator, with no analog CLK node, and 5 ns edges on the bridges into the kit buffers | calib's first 60 us at tt, both at once | 129 s (6,401 timepoints) | 26 s (2,033 timepoints) | out at 59 us 2.497304 V in both |
| the same with 1 ns or 200 ps bridge edges | calib's first 20 us at tt | | | 'timestep too small' at 14.0 us, where aon rises, as with the d_osc clock alone |
| the drawn core (Magic's C-only extraction, 2,700 capacitors) and the Revision-2 analog side (29 more shifters, ptd_ret, clamps) | calib's first 60 us at tt, on a loaded machine | 95 s with the schematic core | 142 s | DC figures the same; the extraction's capacitors cost a third of the time even in DC decks |
| maximum step 250 ns and 500 ns in place of the 50 ns output step | calib's first 60 us at tt, side by side | 171 s (3,016 timepoints) | 145 s (2,161), 142 s (2,050) | out at 59 us the same (2.4973 V), but not kept: over the whole run (below) the longer steps were rejected after the Icarus side had moved on |
| KLU in the d_cosim runs | the same, with a 500 ns maximum step | 142 s | 104 s | out at 59 us within 5 uV |
| KLU and `noopiter` in the DC decks | trim at tt, nominal, on the extracted core | 93 s | 78 s (KLU), 74 s (both) | every figure the same, but not kept: in the CI run of 351aa75 an operating point of dtrange printed 'singular matrix' at every corner before gmin stepping solved it, and dtrange's own log check stops on that line |
| `noopiter` alone in the DC decks (benches/dc_pins.inc: trim, sens, dtrange, the model bench's search), dtrange's log check passing a 'singular matrix' warning inside a stepping that completes | trim at ss_cold, 20 samples, six at a time (`signoff sim ... trim --corner ss_cold -j 6`) | 190 to 290 s a sample in the CI run of d3ba954 | 39.7 CPU-minutes for the 20 (about 119 s a sample), 7.7 minutes wall | kept: every sample's n_trim the same as in the CI run of c427f07, resid_mv, win_margin_mv and ito_c within 10 uV and 1e-6 °C; sens at tt the same to five digits (0.29206 V/°C, 1.3751 %); dtrange at ss_cold in 12.3 minutes wall and 24 CPU-minutes (25 minutes wall in the CI run of d3ba954), its code and lsbout lines byte for byte those of the CI run of c427f07 |

**nice 19 that shared as an equal.** `make crossings`, started under `setsid nice -n 19` beside the CI run of 3eb6629, got its own autogroup (kernel.sched_autogroup_enabled = 1), and the scheduler shares the cores between groups before it looks at nice within one: for 32 minutes each CI ngspice process ran at about 60 % of a core. Writing 19 to the crossings' /proc/PID/autogroup (its group's nice) put the CI's processes back at 97 to 99 %. A run beside CI sets its group's nice that way from the start.

## Layout (drawn blocks)

**Querying the kit's generated cells in batch.** `findlabel` on a gencell's port returned the parent's box ('the box is not in the same coordinate system as the window') while the parent was the edit cell under `magic -dnull`. layout/ptd_core.tcl now loads the generated cell, runs `select top cell` and then `findlabel`, and loads the top cell back; the labels give the pin offsets (columns of a multi-finger device follow at l + 0.38 um).

**Isolated Metal2 on rhigh heads.** With the generator's default `vias 1`, each of RL's 48 heads carried a 0.36 x 0.37 um Metal2 pad, under the 0.144 um2 minimum area (M2.d, Magic's DRC) wherever no wire met it. The segments are drawn with `vias 0` and joined on Metal1; only the two free ends get a Via1 of their own.

**Via1 on a resistor head off its Metal1.** The first Via1 at RL's ends sat on the label, which is 0.04 um above the centre of the head's Metal1, and the kit's KLayout deck reported V1.c, V1.c1, M2.c1 and M1.d there. The via now sits on the Metal1's centre with a Metal1 pad of the head's size under it, and the Metal2 stub reaches 0.05 um past it.

**rhigh without nSD and EXTBlock.** Magic writes the kit's rhigh with pSD, SalBlock and PolyRes only. layout/fixgds.py copies each rhigh cell's pSD to nSD (7/0) and EXTBlock (111/0), as the kit's PCell draws them, and fails if it finds no rhigh cell (or, with --no-rhigh for a block drawn without a resistor, if it finds one).

**Ideal element in the LVS schematic.** signoff's LVS refused the first schematic: ptd_mirror's estimated output wire load (cparasitic, 100 fF) can't be drawn. The LVS schematic (build/layout/ptd_core_sch.spice, written by make) leaves the cparasitic lines out; the extracted netlist carries the drawn capacitance instead.

**A vector across two operating points.** In core_null.sp, `let vp = v(out)` before the next `op` was gone after it ('RHS invalid'): a vector lives in its plot. The deck keeps the value in a control variable (`set vp = $&vo`).

**LU.b tests blind to a coarse disc.** The first LU.b cases put the far N+ point along an axis or on the diagonal, where the disc that grows the ties touches its circle, so an octagon in place of the 256-gon still passed them. Two corners at a slope of 1 in 2 (19.990 and 20.013 um away) now fail such a disc.

**The kit's Mn.e between two wide lines.** The kit's KLayout deck (KLayout 0.30.8, run_drc.py with the metaln table, deep and flat) reports no M2.e for two 1 um wide Metal2 lines 0.23 um apart over 3 um, though 0.24 um is the limit; a wide line beside a narrow one is reported. layout/rule_widemetal.py counts that space as one violation (case M2_two_wide of tests/test_layout_rules.py). The core has no such pair (widemetal_violations = 0).

CPU time of each step, measured here on the drawn core (one run each): `make layout` (Magic and the GDS fix) 2.5 s; `signoff run signoff/ptd_core.toml --only drc` 24 s of CPU (13 s wall, KLayout's deck); lvs 7 s; `signoff extract` 6 s; the core_null bench at three corners 113 s of CPU (six operating points a corner); the whole `signoff run signoff/ptd_core.toml` 135 s of CPU (50 s wall); `make test-core` from an empty build folder (netlists, layout, extraction, sign-off) 147 s of CPU (61 s wall). The project's own rule checks, measured on commit 2f6afcb: `make layout-rules` (both scripts on the core's GDS) 0.6 s of CPU; `make test-layout-rules` (171 checks, now 173, on about 190 drawn layouts, one script run each) 22 s of CPU (28 s wall); the planted layout fault inside `signoff run signoff/ptd_core.toml` 9 s (the whole run 145 s of CPU, 62 s wall).

**Tap bands short of the spine (ptd_window, ptd_bias).** The first ptd_window had all its rows left of the spine, and ptd_bias its spine at the block's left edge; the tap bands ran only over the devices, so the VSS and VDDA vias in the spine landed on no band: LVS found the substrate and the NWell untied (the bodies cut off from their ports), and the kit's deck reported M1.d, V1.c and V1.c1 at the lone vias. layout/common.tcl now runs every band (and the NWell) 1 um past both the devices and the spine.

**rhigh segments 0.6 um apart.** ptd_window's string segments, placed 0.6 um apart as MOS cells are, broke EXTB.b (0.31 um between EXTBlock shapes, which fixgds.py draws over each segment's pSD): 9 places. They now sit 1.1 um apart, RL's 1.6 um pitch in the core.

**Metal1 under its minimum area on 0.3 um fingers (ptd_comp, ptd_bias).** The kit's generator gives the source and drain of a 0.3 um finger (the comparator's inverter MIp, MIn; the bias's start-up Msu1-Msu4 and Msi) 0.30 x 0.21 um of Metal1, 0.063 um2 against M1.d's 0.09: 4 and 10 errors in the kit's KLayout deck. A first pad, grown upwards or along the channel, came within 0.16 um of the gate contact's Metal1 strip just above the diffusion (M1.b, 8 and 10 errors). layout/common.tcl's place now grows each such pad to 0.30 x 0.36 um downwards, away from the gate: DRC 0 on both blocks (`signoff run signoff/ptd_comp.toml --only drc,lvs`, the same for ptd_bias).

**Step in a bench stimulus.** A B-source that switched the ret bench's write inputs on a comparison of vddsw stopped the transient with 'timestep too small' at the switching node. The switch is now a tanh step 10 mV wide.

**Shorter ret timeline.** Halving every time of the ret bench (36 us) stopped on 'timestep too small' at ss_cold inside the EN pin's kit buffer; the bench keeps its 72 us timeline. Its output step of 5 ns had also capped the internal step, so the run took 1.8 to 3.2 CPU-minutes a corner; with 200 ns it takes 51 to 100 s with the same figures.

## The logic bench

benches/logic.tcl (sign-off's bench `logic`, rows logic_bench and logic_reset) runs the self-checking bench benches/logic/logic_bench.sv and the reset test benches/logic/logic_reset.sv in Icarus, each on the RTL and on the synthesised netlists, around the sensor model benches/logic/ptd_sensor.sv (shared with benches/power_logic_count.sv) and the expected result of benches/logic/ptd_expect.sv. These came up while building it.

**A monitor read a net one step late.** The first run counted 316 samples of result pins shown early and 316 of unknown outputs on both passes, all during power-downs: the bench's rail model sets vddsw low and then makes every flop unknown in one step, and a monitor sampling in that same time step read `powered`, a continuous assignment of vddsw, before it had been updated. The monitors now call functions that read the rail's variables themselves. The pins watched through a recalibration failed the same way, counting the unknown pins of a rail still ramping at EN's rise; that watch now counts only once por_n has released the logic (the pins of a dead rail are held low by ptd_clamp, not by the logic).

**Random searches seldom met the window's rule.** With each pair's window drawn from the design's range (d 60-120 mV, comparator errors up to 20 mV) and code steps of 60-110 mV, 1 calibration in 120 ended above vhi, so the ninth hold's hi_n rarely decided. One pair in four now has a window narrower than a step (d 20-45 mV, errors up to 10 mV): 11 calibrations and about 5 N1 runs of 120 are then invalid on the window alone, besides the end codes that one pair in eight reaches.

**A first-end code left unchecked.** Changes made by hand to the RTL, each run against the bench as it then stood on the RTL pass only and then undone: V0 not cleared at a SEL = 0 wake, 346 failed checks; DAC drive swapped to the other side, 488; SEL read at the end of the search, not at BOOT, 5; the result pins' V0 not gated by the end of the run, 4; BUSY dropped without waiting for the readback, 2; the "both comparators low" check of the trials removed, 1 (the analog side dead in the last trial); the end code c = 1 (N = -127) taken as valid, 0. The bench then gained the last codes at either end of the range (-127 an end code, -126 and 126 not), which catches it (1 failed check).

**Planted fault.** tests/faults/ninth_hold_lo.patch makes the ninth hold re-read lo_n in place of hi_n (finding 12). `signoff run signoff/prithermdiff.toml --only faults -j 2` caught it: logic.failures 148 at tt (74 on each pass, 2,555 passed), from the cases with out just above vlo and the comparator reading low in the ninth hold, out just above vhi, and random pairs that end above vhi. The same run caught v0_caps_swapped (13 CPU-minutes for both faults with their clean baseline, 12 minutes wall); a first run of it in a clone without `make netlists` reported v0_caps_swapped as failing without the fault too, since retpu had no ptd_ret netlist.

CPU time: `tclsh benches/logic.tcl` takes 18 to 28 s of CPU on this shared machine (18.1 s user in `signoff sim signoff/prithermdiff.toml logic --corner tt`, 27.7 s in the last run by hand), nearly all of it in the two logic_bench passes; the planted fault adds one more run and a synthesis. `make test-logic` runs it by hand; `make test` leaves it to sign-off. The last run: 240 random searches, 319 runs and 2,629 checks a pass, no failed check and no output unknown after reset in 8 scenarios a pass (failures 0, x_outputs 0). Its random calibrations: 11 of 120 invalid, on the window alone; its N1 runs: 17 invalid, 12 of them end codes. The monitors sample every 50 ns; at every 10 ns the same bench took 78 s.

**The power bench's count on the shared sensor model.** benches/power_logic_count.sv now takes its analog side from benches/logic/ptd_sensor.sv. Its output at DT -20, 0.5, 3 and 40 C is the same, byte for byte, as before the change, and `make power-logic` (525 s of ngspice CPU, 9 minutes wall) gave the same figures as before: ilogic_ua 1.1809, qwake_pc 12.333, qclock_pc 1.1991, qseq_pc 0.69992, ileak_na 47.555.
## Logic flow (ORFS)

**A bound that counted the outputs' budget twice.** The first SDC bounded every asynchronous input at 50 ns (a tenth of the constrained period) with set_max_delay. That bound also covers the paths straight from ptd_ret's readback q to the N0 pins (n0 = q AND shown), and there OpenSTA takes the output's external delay (100 ns) off it: -50.4 ns of setup slack at both corners for a path of 0.4 ns. Those paths now have their own bound of 0.3 of the period (the same tenth inside the block on top of the output's fifth).

**A crash in the electrical counts.** In flow/sta.tcl, `sta::max_fanout_violation_count` stopped openroad with signal 11 (in CheckFanouts) when no slew, capacitance or fanout check had been reported in the session; the script runs `report_check_types` first. The crash left the report without its last lines, and the flow's reader refused it, as it must.

The recorded run (signoff sim signoff/prithermdiff.toml flow --corner tt): 0 routing violations after the detailed router's fourth pass (140, 57, 71, 0), 0 antenna nets, no slew, capacitance or fanout violation; setup slack 47.877 ns at slow and 49.116 ns at fast (both on the 50 ns bound of the asynchronous inputs; the worst register-to-register path has about 400 ns), hold slack 0.277 ns at slow and 0.117 ns at fast (ptd_seq's reset synchroniser, repaired to the 0.1 ns HOLD_SLACK_MARGIN). 122 s of wall time, 147 s of CPU.
## Model (model/ptd_core.va, benches/model.tcl)

**Upper-case folder in a d_cosim path.** The first model run found no RTL ('Unable to open input file', then 'mismatched XSPICE/co-simulator input counts: 5/0') and the search never ended: ngspice folds a .model line to lower case, so `sim_args` with the clone's folder name pointed at a path that does not exist. The bench copies the compiled RTL into each run's folder as search.vvp and names it relatively; its log check stops on 'mismatched XSPICE'.

**Instance parameters in OpenVAF.** `dta_hot=3` on the model's instance line was refused ('unknown parameter'): OpenVAF makes every parameter a model parameter unless it carries `(*type="instance"*)`. dta_hot and dta_ref now do, so that each search point sets its own temperatures.

**A DAC sweep that solved every point from scratch.** The first block simulation swept each DAC's code 0 to 127 with bits from `floor()` of a swept source. Every step of the code moved several gates at once, each point fell back to gmin stepping, and the block simulation had not finished after 4 CPU-minutes at tt. One sweep now ramps each bit on and off alone in ten steps (pos bits at 1, 3, .., 13, neg bits at 15, .., 27), so each point starts from the last; the whole block simulation takes about 2.5 CPU-minutes at tt.

**Vectors lost between analyses.** A threshold kept with `let` was gone after `destroy all` and the next `dc` ('RHS invalid'), and `$&iv[0]` is no variable in ngspice's echo. The block deck keeps such values in control variables (`set x = $&v`) and indexes through `let`.

**Why the DC search is slow at ss_cold.** Every operating point of the DC search (search.inc) first runs ngspice's direct Newton pass, which fails after its 100 iterations on this deck at every corner tried, and then dynamic gmin stepping, which converges: at ss_cold on the extracted core about 6 s and 9 s of CPU for the two. Tried on one code at ss_cold (c = 138 after c = 139, Mhot at +3 °C):

| change | CPU of the operating point | out |
|---|---|---|
| none (default) | 15.3 s, 21.1 s | 1.45246 V, 1.52634 V |
| `itl1=400`, with or without gmin 1e-15 | 20-21 s (direct pass still fails) | 1.45246 V |
| every circuit node's `.nodeset` from the solution at c = 139 | 17.3 s (gmin stepping all the same) | 1.52634 V |
| the same with `noopiter` | 12.8 s | 1.52634 V |
| `noopiter` | 9.4 s, 10.1 s | 1.45246 V, 1.52634 V |

A warm start does not help: ngspice has no control command to start an `op` from the last solution, and `.nodeset` reaches only the 376 circuit nodes, not the 7,900 internal nodes of the PSP devices, so gmin stepping still runs. Skipping the direct pass (`option noopiter`) halves the time. The DC search with and without it, at ss_cold with Mhot at 3 + (−10, 0, +10) °C, gave the same codes (103, 139, 173) and the same out − VREF at them to the seventh digit (−17.2449, −47.5257, −28.6645 mV), in 510 s and 252 s of CPU. The model bench's transistor search uses `noopiter`; dtrange is unchanged.

**Running one fault alone.** `signoff run --only faults` accepts no single fault, and after the faulted rows it runs the whole specification on a clean copy to show the rows pass without the fault: in a scratch configuration holding only bias_rb_long, that meant calib and the other whole-circuit runs at every corner, and the run was stopped after 27 minutes with no verdict. The faulted sens figures had been written by then (doc/model.md). Whether CI's whole run takes the clean figures from its main run, so that the fault costs only its three sens runs, was not checked.

**The calibration record's first run.** benches/model_records.tcl passed the model card where the search's dT belongs, and the first calib run at tt failed ('non-numeric string as operand'), after its block simulation, with no draw run. The call's arguments are in order now; the next run gave its 200 draws.

**.noise in the sens deck.** The first noise analysis added to sens.sp stopped with 'Too many iterations without convergence' and voided the whole run at tt (sens's rows read 'not measured'): ngspice warned that the input source vref_src had no AC value, and the analysis then failed, although the op before it had converged by gmin stepping. Neither itl1 = 2000 nor spice3 gmin stepping (gminsteps = 20, which made even the plain op fail) helped. With `alter vref_src ac = 1` before the analysis it runs (22 s of CPU at tt, by hand on the tt run's netlist); the sens deck at ss_cold then printed the same figures as before and the noise line (11.6 CPU-minutes for the whole deck).
