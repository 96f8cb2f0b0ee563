* the whole circuit for the mixed-signal runs: prithermdiff as xtop, its logic as RTL in d_cosim,
* driven by the tester's sequence (the deck sets its parameters)
* KLU: about a quarter faster than Sparse 1.3 on this matrix, the output node the same to 5 uV
.option klu
.include spice/ptd_analog.spice
.include spice/ptd_sense.spice
.include benches/cosim_harness.spice
.include sequence.inc
.param dta_hot = 0 dta_ref = 0
xtop VDDA VDDD 0 VREF dclk RST_N EN SEL HEAT BUSY V0 V1
+ N0_7 N0_6 N0_5 N0_4 N0_3 N0_2 N0_1 N0_0 N1_7 N1_6 N1_5 N1_4 N1_3 N1_2 N1_1 N1_0 ptd_cosim

* ngspice re-reads an instance's temperature only when a model changes, so a step alters this one too
.model rnudge r tc1=0
rnudge nnudge 0 rnudge r=1meg
