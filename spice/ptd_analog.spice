* ptd_analog: every analog block of prithermdiff: the sensing chain, the power header with its
* reset and alive signals, the N0/V0 retention latches with their shifters, the heater and the
* output pins' clamps. Logic-side nodes (aon, pos*, neg*, d*, we, v0d, v0we in; hi_n, lo_n, q*, v0q,
* por_n out) are at vddsw level; EN, RST_N and HEAT are pins at VDDD level.
.subckt ptd_analog VDDA VDDD VSS VREF EN RST_N HEAT vddsw por_n aon pos6 pos5 pos4 pos3 pos2 pos1
+ pos0 neg6 neg5 neg4 neg3 neg2 neg1 neg0 d7 d6 d5 d4 d3 d2 d1 d0 we v0d v0we hi_n lo_n q7 q6 q5 q4
+ q3 q2 q1 q0 v0q BUSY V0 V1 N0_7 N0_6 N0_5 N0_4 N0_3 N0_2 N0_1 N0_0 N1_7 N1_6 N1_5 N1_4 N1_3 N1_2
+ N1_1 N1_0

* pins into the analog side: input stages on VDDD, never forced low
xlsen VDDA VDDD VSS EN VDDA en_h ptd_lsup
xlsrst VDDA VDDD VSS RST_N VDDA rst_h ptd_lsup
xlsheat VDDA VDDD VSS HEAT VDDA heat_h ptd_lsup

* the logic's rail, its reset and the alive signal that releases shifters, writes and pins
xlgate VDDA VDDD VSS en_h vddsw por_n alive_h hold_h ptd_lgate

* sensing chain
xsense VDDA VSS VREF vddsw alive_h aon pos6 pos5 pos4 pos3 pos2 pos1 pos0 neg6 neg5 neg4 neg3 neg2
+ neg1 neg0 hi_n lo_n ptd_sense

* N0 and V0 kept on VDDA: writes through logic-fed shifters, reads through down-shifters
xlsd7 VDDA vddsw VSS d7 alive_h d7_h ptd_lsup
xlsd6 VDDA vddsw VSS d6 alive_h d6_h ptd_lsup
xlsd5 VDDA vddsw VSS d5 alive_h d5_h ptd_lsup
xlsd4 VDDA vddsw VSS d4 alive_h d4_h ptd_lsup
xlsd3 VDDA vddsw VSS d3 alive_h d3_h ptd_lsup
xlsd2 VDDA vddsw VSS d2 alive_h d2_h ptd_lsup
xlsd1 VDDA vddsw VSS d1 alive_h d1_h ptd_lsup
xlsd0 VDDA vddsw VSS d0 alive_h d0_h ptd_lsup
xlswe VDDA vddsw VSS we alive_h we_h ptd_lsup
xlsv0d VDDA vddsw VSS v0d alive_h v0d_h ptd_lsup
xlsv0we VDDA vddsw VSS v0we alive_h v0we_h ptd_lsup
* RST_N clears the latches at any time: clr_h is its shifted copy inverted
xmclrp clr_h rst_h VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1 m=1
xmclrn clr_h rst_h VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
xret VDDA VSS d7_h d6_h d5_h d4_h d3_h d2_h d1_h d0_h we_h v0d_h v0we_h clr_h alive_h q7_h q6_h q5_h
+ q4_h q3_h q2_h q1_h q0_h v0q_h ptd_ret
xldq7 VDDA vddsw VSS q7_h q7 ptd_lsdn
xldq6 VDDA vddsw VSS q6_h q6 ptd_lsdn
xldq5 VDDA vddsw VSS q5_h q5 ptd_lsdn
xldq4 VDDA vddsw VSS q4_h q4 ptd_lsdn
xldq3 VDDA vddsw VSS q3_h q3 ptd_lsdn
xldq2 VDDA vddsw VSS q2_h q2 ptd_lsdn
xldq1 VDDA vddsw VSS q1_h q1 ptd_lsdn
xldq0 VDDA vddsw VSS q0_h q0 ptd_lsdn
xldv0q VDDA vddsw VSS v0q_h v0q ptd_lsdn

* heater
xheat VDDA VSS heat_h ptd_heater

* output pins held low while the logic's rail is off
xclbusy VSS hold_h BUSY ptd_clamp
xclv0 VSS hold_h V0 ptd_clamp
xclv1 VSS hold_h V1 ptd_clamp
xcln0_7 VSS hold_h N0_7 ptd_clamp
xcln0_6 VSS hold_h N0_6 ptd_clamp
xcln0_5 VSS hold_h N0_5 ptd_clamp
xcln0_4 VSS hold_h N0_4 ptd_clamp
xcln0_3 VSS hold_h N0_3 ptd_clamp
xcln0_2 VSS hold_h N0_2 ptd_clamp
xcln0_1 VSS hold_h N0_1 ptd_clamp
xcln0_0 VSS hold_h N0_0 ptd_clamp
xcln1_7 VSS hold_h N1_7 ptd_clamp
xcln1_6 VSS hold_h N1_6 ptd_clamp
xcln1_5 VSS hold_h N1_5 ptd_clamp
xcln1_4 VSS hold_h N1_4 ptd_clamp
xcln1_3 VSS hold_h N1_3 ptd_clamp
xcln1_2 VSS hold_h N1_2 ptd_clamp
xcln1_1 VSS hold_h N1_1 ptd_clamp
xcln1_0 VSS hold_h N1_0 ptd_clamp
.ends ptd_analog
