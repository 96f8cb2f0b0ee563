* prithermdiff: the analog side on VDDA, and the gated logic (ptd_seq, ptd_search as kit cells)
* on vddsw, the rail that ptd_lgate switches from VDDD with EN
.subckt prithermdiff VDDA VDDD VSS VREF CLK RST_N EN SEL HEAT
+ N0_7 N0_6 N0_5 N0_4 N0_3 N0_2 N0_1 N0_0 N1_7 N1_6 N1_5 N1_4 N1_3 N1_2 N1_1 N1_0 V0 V1 BUSY

* analog side, header, retention latches and pin clamps
xana VDDA VDDD VSS VREF EN RST_N HEAT vddsw por_n aon pos6 pos5 pos4 pos3 pos2 pos1 pos0
+ neg6 neg5 neg4 neg3 neg2 neg1 neg0 d7 d6 d5 d4 d3 d2 d1 d0 we v0d v0we hi_n lo_n
+ q7 q6 q5 q4 q3 q2 q1 q0 v0q BUSY V0 V1 N0_7 N0_6 N0_5 N0_4 N0_3 N0_2 N0_1 N0_0
+ N1_7 N1_6 N1_5 N1_4 N1_3 N1_2 N1_1 N1_0 ptd_analog

* sequencer: reset, SEL, the N0/V0 writes and readback, the pins
xseq vddsw VSS CLK RST_N por_n SEL q7 q6 q5 q4 q3 q2 q1 q0 v0q aon s_done s_valid
+ code7 code6 code5 code4 code3 code2 code1 code0 srst_n start d7 d6 d5
+ d4 d3 d2 d1 d0 we v0d v0we BUSY N0_7 N0_6 N0_5 N0_4 N0_3 N0_2 N0_1 N0_0 V0 N1_7 N1_6 N1_5
+ N1_4 N1_3 N1_2 N1_1 N1_0 V1 ptd_seq

* successive approximation
xsearch vddsw VSS CLK srst_n start hi_n lo_n pos6 pos5 pos4 pos3 pos2 pos1 pos0 neg6
+ neg5 neg4 neg3 neg2 neg1 neg0 aon s_done s_valid code7 code6 code5 code4 code3 code2
+ code1 code0 ptd_search
.ends prithermdiff
