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

**Clock gate cut short on transistors.** The latch-and-AND clock gate, mapped to dlhq and and2 cells, let the enable fall before the latch closed, so only some flip-flops took the last edge: BUSY fell but N0 and V0 were not stored. Under SYNTHESIS both modules now use the kit's sg13g2_lgcp_1, and the EN synchroniser is clocked through an always-on lgcp too, so that its clock has the same insertion delay.

**ptd_keep leaks too much at ff_hot.** The kept logic in sg13g2 cells draws 2.89 uA from VDDD at ff_hot with the clock stopped (keep_leak bench), against its 0.45 uA budget. Single-cell operating points at fast, 1.32 V, 125 °C give about 100 nA for dfrbpq_1, 58 nA for lgcp_1 and 27 nA for mux2_1, so the nine N0 and V0 flip-flops alone take about 0.9 uA. N0 and V0 now sit in ptd_ret, nine hv latches on VDDA that leak 1.0 to 3.0 nA at ff_hot (ret bench); ptd_ret is not yet part of ptd_analog and the whole-circuit runs.

**Port order after a second read_slang.** Reading the second module in the same Yosys session reordered its ports. syn/synth.tcl starts one Yosys per module and records the RTL's port order, and the SPICE writer checks it against the netlist.

**Off-state operating point.** With aon = 0 the DC operating point of the analog side fails gmin and source stepping and converges only through ngspice's transient fallback (signoff notes it on the startup bench). Some nodes of the bias and DACs are then held only by leakage. Not fixed yet: each such node needs a defined off level.

**Rail detector that could not tell vddsw from VDDD.** ptd_lgate's first detector had its sense PMOS at a quarter of the reference diode and its sink at a quarter of the reference sink, so the two ratios cancelled and det tripped only with vddsw at 97-100% of VDDD (scratch DC sweep). The sense device is now 1.4 times the diode with the sink at a quarter, both long (8 um) so that the offset is about half the diode's overdrive: vddsw at 88% of VDDD at ss_cold in a DC sweep, about 92% (1.00 V) in the lgate bench's slow ramp.

**Rail detector latched at a low rail.** With the detector's sinks gated by n1 (on vddsw), det floated at the start of a wake and the latch PMOS (MFB) pulled it up with the rail, so por_n rose with vddsw at 40% of VDDD at ff_hot and 50% at tt. The sinks now take en_d, an hv inverter on VDDD driven from g, so they hold det low from the moment en_h rises.

**Pin clamps against a waking logic.** Clamps of 1u/0.45u on 19 pins that the logic drives high before alive_h rises pulled the header down to vddsw = 0.75 V at ss_cold (335 mV drop in the lgate bench), por_n stayed too low to set the alive latch and alive_h never rose. A pin only needs holding against leakage, so the clamp is now 0.3u/20u (4 uA at VDDA on its gate): 5.2 mV drop and a normal wake at ss_cold.

**A write started at EN's falling edge can land.** With every write input raised at the logic side at the same instant as EN falls (before the rail has moved), the ret bench stored 0xFF over 0x5A: through a logic-fed shifter the write is as fast as EN's path through its shifter, g and the NOR to alive_h (about 30 ns). No flip-flop on vddsw can change at that instant unless a clock edge writes, so the bench now raises the inputs once vddsw has drooped by 2% and keeps them high until the rail is back above 60% at the next wake: no flips at any corner. The same run with alive_h tied high on ptd_ret and its shifters (outside CI, tt) gave 0xFF, so the check does catch a missing gate. A write strobe must not coincide with EN's fall.

## Benches

**Flip-flops flipping within one step.** In the cell-level decks at ff_hot with a 50 ns step, Newton flipped several flip-flops before the clock edge reached them (trtol 7). The keep_leak and cells_time decks set trtol = 1.

**$isunknown in this Icarus build.** It reported a concatenation of known values as unknown. The smoke test uses a reduction XOR compared with 1'bx.


**Double clock edges through d_cosim.** An adc_bridge with in_low below in_high passes the unknown state, so 0 to x to 1 reached the RTL as two rising edges and every counter ran twice as fast. The bridges now use one threshold at VDDD/2.

**Heating Mhot inside a transient did nothing.** After `stop`, `alter` of the PSP instance's dta showed the new value but the drain current did not move: ngspice recomputes instance temperatures only when a model changes. The calib and main benches now alter a dummy resistor model (`altermod rnudge`) after the dta, which re-runs the temperature update; a one-device check moved VGS by -5.9 mV for +5 K.

**Comparisons in ngspice's control language.** `let n = (b > thr)` is taken as an output redirect. The benches use `gt`.

**Operating point of the whole circuit with the analog side off.** The DC operating point failed gmin and source stepping and then the transient operating point, with every node left at NaN, both with the RTL (calib at tt) and with the synthesised cells (power). Several nodes are then held only by leakage. The whole-circuit benches now ramp both supplies from zero in 1 us and start the transient with uic, which is also how the chip powers up.

**Looser simulator tolerances.** reltol 1e-3 (with abstol 1e-10 and vntol 1e-5) ran the mixed-signal deck three times faster but stopped on 'timestep too small' at 101 us; reltol 3e-4 failed its operating point. The benches keep reltol 1e-4 and only raise XSPICE's trtol from 1 back to 7.

**Whole circuit with the logic as kit cells is too slow for CI.** With ptd_keep and ptd_search as 365 sg13g2 cells (about 5,000 transistors) the power bench ran 10 us in 6.3 minutes at tt (about 37 s of CPU per simulated us; the KLU solver had not finished the same 10 us after 7 minutes), so one search and the power-down would take over four hours. The active and power-down rows stay on signoff/pending until the logic is smaller or the bench is split; see the README.

**Step in a bench stimulus.** A B-source that switched the ret bench's write inputs on a comparison of vddsw stopped the transient with 'timestep too small' at the switching node. The switch is now a tanh step 10 mV wide.

**Shorter ret timeline.** Halving every time of the ret bench (36 us) stopped on 'timestep too small' at ss_cold inside the EN pin's kit buffer; the bench keeps its 72 us timeline. Its output step of 5 ns had also capped the internal step, so the run took 1.8 to 3.2 CPU-minutes a corner; with 200 ns it takes 51 to 100 s with the same figures.
