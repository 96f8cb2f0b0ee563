* prithermdiff: analog side, always-on logic on VDDD and the search on its switched rail
.subckt prithermdiff VDDA VDDD VSS VREF CLK RST_N EN SEL HEAT
+ N0_7 N0_6 N0_5 N0_4 N0_3 N0_2 N0_1 N0_0 N1_7 N1_6 N1_5 N1_4 N1_3 N1_2 N1_1 N1_0 V0 V1 BUSY

* analog side with shifters, heater and the search's header
xana VDDA VDDD VSS VREF aon pos6 pos5 pos4 pos3 pos2 pos1 pos0 neg6 neg5 neg4 neg3 neg2 neg1 neg0 HEAT lg_on hi_n lo_n vddsw ptd_analog

* always on: EN, SEL, N0, V0, wake sequence and isolation
xkeep VDDD VSS CLK RST_N EN SEL s_done s_code_7 s_code_6 s_code_5 s_code_4 s_code_3 s_code_2 s_code_1 s_code_0 s_store0 s_aon s_busy
+ s_pos_6 s_pos_5 s_pos_4 s_pos_3 s_pos_2 s_pos_1 s_pos_0 s_neg_6 s_neg_5 s_neg_4 s_neg_3 s_neg_2 s_neg_1 s_neg_0 s_n1_7 s_n1_6 s_n1_5 s_n1_4 s_n1_3 s_n1_2 s_n1_1 s_n1_0 s_v1
+ srst_n start sel_q iso lg_on N0_7 N0_6 N0_5 N0_4 N0_3 N0_2 N0_1 N0_0 V0 aon pos6 pos5 pos4 pos3 pos2 pos1 pos0 neg6 neg5 neg4 neg3 neg2 neg1 neg0
+ BUSY N1_7 N1_6 N1_5 N1_4 N1_3 N1_2 N1_1 N1_0 V1 ptd_keep

* successive approximation, powered only while awake
xsearch vddsw VSS CLK srst_n start sel_q s_aon s_pos_6 s_pos_5 s_pos_4 s_pos_3 s_pos_2 s_pos_1 s_pos_0 s_neg_6 s_neg_5 s_neg_4 s_neg_3 s_neg_2 s_neg_1 s_neg_0
+ s_busy s_n1_7 s_n1_6 s_n1_5 s_n1_4 s_n1_3 s_n1_2 s_n1_1 s_n1_0 s_v1 s_store0 s_code_7 s_code_6 s_code_5 s_code_4 s_code_3 s_code_2 s_code_1 s_code_0 s_done lo_n hi_n ptd_search
.ends prithermdiff
