* ptd_cosim: prithermdiff for the mixed-signal runs: the analog side on transistors, the logic
* as RTL in d_cosim (the model ptd_logic, which the deck defines). Each bridge meets an analog node
* through a kit buffer on vddsw, standing for the logic cell that drives or reads it there, so a
* dead rail shows as it would on the chip. The clock comes in as a digital node.
.subckt ptd_cosim VDDA VDDD VSS VREF dclk RST_N EN SEL HEAT BUSY V0 V1 N0_7 N0_6 N0_5 N0_4 N0_3 N0_2
+ N0_1 N0_0 N1_7 N1_6 N1_5 N1_4 N1_3 N1_2 N1_1 N1_0

* analog side, pin clamps included
xana VDDA VDDD VSS VREF EN RST_N HEAT vddsw por_n aon_b pos6_b pos5_b pos4_b pos3_b pos2_b pos1_b
+ pos0_b neg6_b neg5_b neg4_b neg3_b neg2_b neg1_b neg0_b d7_b d6_b d5_b d4_b d3_b d2_b d1_b d0_b
+ we_b v0d_b v0we_b hi_n lo_n q7 q6 q5 q4 q3 q2 q1 q0 v0q BUSY V0 V1 N0_7 N0_6 N0_5 N0_4 N0_3 N0_2
+ N0_1 N0_0 N1_7 N1_6 N1_5 N1_4 N1_3 N1_2 N1_1 N1_0 ptd_analog

* into the logic: its input cells on vddsw
xbi_rst rst_i RST_N vddsw VSS sg13g2_buf_1
xbi_por por_i por_n vddsw VSS sg13g2_buf_1
xbi_sel sel_i SEL vddsw VSS sg13g2_buf_1
xbi_hi hi_i hi_n vddsw VSS sg13g2_buf_1
xbi_lo lo_i lo_n vddsw VSS sg13g2_buf_1
xbi_q7 q7_i q7 vddsw VSS sg13g2_buf_1
xbi_q6 q6_i q6 vddsw VSS sg13g2_buf_1
xbi_q5 q5_i q5 vddsw VSS sg13g2_buf_1
xbi_q4 q4_i q4 vddsw VSS sg13g2_buf_1
xbi_q3 q3_i q3 vddsw VSS sg13g2_buf_1
xbi_q2 q2_i q2 vddsw VSS sg13g2_buf_1
xbi_q1 q1_i q1 vddsw VSS sg13g2_buf_1
xbi_q0 q0_i q0 vddsw VSS sg13g2_buf_1
xbi_v0q v0q_i v0q vddsw VSS sg13g2_buf_1
aadc [ rst_i por_i sel_i hi_i lo_i q7_i q6_i q5_i q4_i q3_i q2_i q1_i q0_i v0q_i ]
+ [ drst dpor dsel dhi dlo dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dv0q ] ptd_tobit

* logic
adig [ dclk drst dpor dsel dhi dlo dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dv0q ]
+ [ daon dpos6 dpos5 dpos4 dpos3 dpos2 dpos1 dpos0 dneg6 dneg5 dneg4 dneg3 dneg2 dneg1 dneg0 dd7 dd6
+ dd5 dd4 dd3 dd2 dd1 dd0 dwe dv0d dv0we dbusy dv0 dv1 dn0_7 dn0_6 dn0_5 dn0_4 dn0_3 dn0_2 dn0_1
+ dn0_0 dn1_7 dn1_6 dn1_5 dn1_4 dn1_3 dn1_2 dn1_1 dn1_0 ] ptd_logic

* out of the logic: its output cells on vddsw, into the analog side and onto the pins
adac [ daon dpos6 dpos5 dpos4 dpos3 dpos2 dpos1 dpos0 dneg6 dneg5 dneg4 dneg3 dneg2 dneg1 dneg0 dd7
+ dd6 dd5 dd4 dd3 dd2 dd1 dd0 dwe dv0d dv0we dbusy dv0 dv1 dn0_7 dn0_6 dn0_5 dn0_4 dn0_3 dn0_2 dn0_1
+ dn0_0 dn1_7 dn1_6 dn1_5 dn1_4 dn1_3 dn1_2 dn1_1 dn1_0 ]
+ [ aon_a pos6_a pos5_a pos4_a pos3_a pos2_a pos1_a pos0_a neg6_a neg5_a neg4_a neg3_a neg2_a neg1_a
+ neg0_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a we_a v0d_a v0we_a busy_a v0_a v1_a n0_7_a n0_6_a
+ n0_5_a n0_4_a n0_3_a n0_2_a n0_1_a n0_0_a n1_7_a n1_6_a n1_5_a n1_4_a n1_3_a n1_2_a n1_1_a n1_0_a ] ptd_toana
xbo_aon aon_b aon_a vddsw VSS sg13g2_buf_1
xbo_pos6 pos6_b pos6_a vddsw VSS sg13g2_buf_1
xbo_pos5 pos5_b pos5_a vddsw VSS sg13g2_buf_1
xbo_pos4 pos4_b pos4_a vddsw VSS sg13g2_buf_1
xbo_pos3 pos3_b pos3_a vddsw VSS sg13g2_buf_1
xbo_pos2 pos2_b pos2_a vddsw VSS sg13g2_buf_1
xbo_pos1 pos1_b pos1_a vddsw VSS sg13g2_buf_1
xbo_pos0 pos0_b pos0_a vddsw VSS sg13g2_buf_1
xbo_neg6 neg6_b neg6_a vddsw VSS sg13g2_buf_1
xbo_neg5 neg5_b neg5_a vddsw VSS sg13g2_buf_1
xbo_neg4 neg4_b neg4_a vddsw VSS sg13g2_buf_1
xbo_neg3 neg3_b neg3_a vddsw VSS sg13g2_buf_1
xbo_neg2 neg2_b neg2_a vddsw VSS sg13g2_buf_1
xbo_neg1 neg1_b neg1_a vddsw VSS sg13g2_buf_1
xbo_neg0 neg0_b neg0_a vddsw VSS sg13g2_buf_1
xbo_d7 d7_b d7_a vddsw VSS sg13g2_buf_1
xbo_d6 d6_b d6_a vddsw VSS sg13g2_buf_1
xbo_d5 d5_b d5_a vddsw VSS sg13g2_buf_1
xbo_d4 d4_b d4_a vddsw VSS sg13g2_buf_1
xbo_d3 d3_b d3_a vddsw VSS sg13g2_buf_1
xbo_d2 d2_b d2_a vddsw VSS sg13g2_buf_1
xbo_d1 d1_b d1_a vddsw VSS sg13g2_buf_1
xbo_d0 d0_b d0_a vddsw VSS sg13g2_buf_1
xbo_we we_b we_a vddsw VSS sg13g2_buf_1
xbo_v0d v0d_b v0d_a vddsw VSS sg13g2_buf_1
xbo_v0we v0we_b v0we_a vddsw VSS sg13g2_buf_1
xbo_busy BUSY busy_a vddsw VSS sg13g2_buf_1
xbo_v0 V0 v0_a vddsw VSS sg13g2_buf_1
xbo_v1 V1 v1_a vddsw VSS sg13g2_buf_1
xbo_n0_7 N0_7 n0_7_a vddsw VSS sg13g2_buf_1
xbo_n0_6 N0_6 n0_6_a vddsw VSS sg13g2_buf_1
xbo_n0_5 N0_5 n0_5_a vddsw VSS sg13g2_buf_1
xbo_n0_4 N0_4 n0_4_a vddsw VSS sg13g2_buf_1
xbo_n0_3 N0_3 n0_3_a vddsw VSS sg13g2_buf_1
xbo_n0_2 N0_2 n0_2_a vddsw VSS sg13g2_buf_1
xbo_n0_1 N0_1 n0_1_a vddsw VSS sg13g2_buf_1
xbo_n0_0 N0_0 n0_0_a vddsw VSS sg13g2_buf_1
xbo_n1_7 N1_7 n1_7_a vddsw VSS sg13g2_buf_1
xbo_n1_6 N1_6 n1_6_a vddsw VSS sg13g2_buf_1
xbo_n1_5 N1_5 n1_5_a vddsw VSS sg13g2_buf_1
xbo_n1_4 N1_4 n1_4_a vddsw VSS sg13g2_buf_1
xbo_n1_3 N1_3 n1_3_a vddsw VSS sg13g2_buf_1
xbo_n1_2 N1_2 n1_2_a vddsw VSS sg13g2_buf_1
xbo_n1_1 N1_1 n1_1_a vddsw VSS sg13g2_buf_1
xbo_n1_0 N1_0 n1_0_a vddsw VSS sg13g2_buf_1
.ends ptd_cosim

* bridges: one threshold, so that no edge passes through the unknown state (a double edge); 5 ns
* edges into the buffers, where 200 ps ones stopped the analog solver ('timestep too small')
.model ptd_tobit adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model ptd_toana dac_bridge(out_low=0 out_high={vddd} t_rise=5n t_fall=5n)
