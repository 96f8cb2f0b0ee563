# Review table

The plan's design review (thirteen findings) and the test or run that shows each failing case cannot happen, with its result so far. Results are from the schematic, from the CI run of commit ec8f9c9 unless another run is named. The second review's three cases are in design_review.rst.

| # | failing case | test or run | result so far |
|---|---|---|---|
| 1 | Sign chain: a +5 °C step read N1 − N0 ≈ −16 | calib and main: dt_codes positive at +5 °C | calib dt_codes +16 (tt), +17 (ss_cold), +14 (ff_hot) for a +5 °C step on Mhot, met; main at tt (100 us of power-down between N0 and N1) +16, met. The log shows dta = 8 after the step, and N1 moved by the expected 16 codes |
| 2 | RL rhigh against RB rppd: S 0.20 V/°C at ff_hot | RB, RL and Rw from one rhigh unit (0.5u/10.5u); sens at three corners | sens s_v_per_c 0.292 (tt), 0.263 (ss_cold), 0.325 (ff_hot), met |
| 3 | S × ±2 °C beyond the swing at ss_cold | sens at ss_cold: linearity over 4 °C | lin_pct 0.91% at ss_cold, out swings 0.15 to 2.84 V there, met |
| 4 | LSB near 0.5 °C at ff_hot with the pair compressed | dtrange at ff_hot, every 5 °C segment to ±15 °C | step_c 0.357 to 0.385 °C/LSB at ff_hot, 0.278 to 0.313 at ss_cold, met. The model's tanh is not built yet |
| 5 | ~40 kept flip-flops leak past 1 uA at ff_hot; a gated search woke with junk | ptd_keep/ptd_search split behind ptd_lgate; power bench at ff_hot with N0 read back; ptd_keep leakage at ff_hot | ptd_keep alone leaks 2.89 uA at ff_hot with the clock stopped (keep_leak bench, N0 = 11 and V0 read back), over its 0.45 uA budget, so N0 and V0 must move into hv latches on VDDA (ptd_n0hv), not built yet. The power bench does not finish within CI's time (see failures.md), so powerdown_current stays pending |
| 6 | Dead analog side read as "inside", N0 = +127 valid | hi_n = lo_n = 0 is an error, end codes invalid; logic smoke test with both comparators stuck low | smoke test passes (tests/logic_smoke); the full logic bench and a VDDA-at-zero run are not built yet |
| 7 | VDDA first with VDDD absent turned the analog side and heater on | shifters bench: VDDA ramped with VDDD at 0 | y stays below 0.20 V and VDDA current at 11.3 nA at worst (ff_hot), rows vdda_first and vdda_first_output met at every corner |
| 8 | Pair's gate and tail undriven | ptd_bias exports vg; sens prints the operating point | tt: vg 1.42 V, tail 1.91 uA, Mhot 0.956 uA, Mref 0.953 uA |
| 9 | Start-up injector that never lets go; DAC gate load missing | startup bench with both DACs: aon release and a 10 us VDDA ramp, no figure unless the injector ends below 1% | 10.9 / 12.6 us (tt), 15.4 / 16.8 us (ss_cold), 7.8 / 10.0 us (ff_hot); injector at most 1.7e-6 of the bias, met |
| 10 | Kit cells in every whole-circuit run cost 20-60 min | calib and main use the RTL in d_cosim; power uses the cells; time of 20 us of the cells recorded | the 20 us run of the cells did not finish; its first 6 us took 456 s at tt (cells_time, run outside CI), and the power bench ran 10 us in 6.3 minutes. The power bench is therefore cut at 5 minutes in CI and its rows stay pending |
| 11 | A DC code sweep can't report the untrimmed offset | trim bisects Mhot's dta at code 0 | ito_c printed for each sample: at tt −2.93 °C (mean − 3 sigma) to 2.13 °C (mean + 3 sigma) over 20 samples |
| 12 | The ninth hold re-checking lo flags a good code invalid | the ninth hold reads hi_n only (ptd_search) | in the RTL; the logic bench's case with out just above vlo is not built yet |
| 13 | A DAC subtracting from a mirror branch cuts it off near N ≈ 64 | DACs only add current; dtrange to ±15 °C with ±3 °C offset at ss_cold | range_c 15 °C at every corner, unsaturated, met |
