* ptd_cosim: prithermdiff for mixed-signal runs, analog blocks on transistors, logic as RTL in d_cosim
* A kit buffer sits between every bridge and an analog node, so the analog side sees real edges and real loads.
* The deck defines the d_cosim model ptd_logic (the compiled rtl/ptd_digital.sv).
.subckt ptd_cosim VDDA VDDD VSS VREF CLK RST_N EN SEL HEAT
+ BUSY V0 V1 N0_7 N0_6 N0_5 N0_4 N0_3 N0_2 N0_1 N0_0 N1_7 N1_6 N1_5 N1_4 N1_3 N1_2 N1_1 N1_0

* analog side
xana VDDA VDDD VSS VREF aon_b pos6_b pos5_b pos4_b pos3_b pos2_b pos1_b pos0_b neg6_b neg5_b neg4_b neg3_b neg2_b neg1_b neg0_b HEAT lg_on_b hi_n lo_n vddsw ptd_analog

* pins and comparator outputs into the logic
xbclk clk_i CLK VDDD VSS sg13g2_buf_1
xbrst_n rst_n_i RST_N VDDD VSS sg13g2_buf_1
xben en_i EN VDDD VSS sg13g2_buf_1
xbsel sel_i SEL VDDD VSS sg13g2_buf_1
xbhi_n hi_n_i hi_n VDDD VSS sg13g2_buf_1
xblo_n lo_n_i lo_n VDDD VSS sg13g2_buf_1
aadc [clk_i rst_n_i en_i sel_i hi_n_i lo_n_i] [dclk drst_n den dsel dhi_n dlo_n] ptd_tobit

* logic
adig [dclk drst_n den dsel dhi_n dlo_n]
+ [daon dlg_on dbusy dv0 dv1 dpos6 dpos5 dpos4 dpos3 dpos2 dpos1 dpos0 dneg6 dneg5 dneg4 dneg3 dneg2 dneg1 dneg0 dn0_7 dn0_6 dn0_5 dn0_4 dn0_3 dn0_2 dn0_1 dn0_0 dn1_7 dn1_6 dn1_5 dn1_4 dn1_3 dn1_2 dn1_1 dn1_0] ptd_logic

* logic outputs to the analog side, each through a kit buffer
adac [daon dpos6 dpos5 dpos4 dpos3 dpos2 dpos1 dpos0 dneg6 dneg5 dneg4 dneg3 dneg2 dneg1 dneg0 dlg_on]
+ [aon_a pos6_a pos5_a pos4_a pos3_a pos2_a pos1_a pos0_a neg6_a neg5_a neg4_a neg3_a neg2_a neg1_a neg0_a lg_on_a] ptd_toana
xbaon aon_b aon_a VDDD VSS sg13g2_buf_1
xbpos6 pos6_b pos6_a VDDD VSS sg13g2_buf_1
xbpos5 pos5_b pos5_a VDDD VSS sg13g2_buf_1
xbpos4 pos4_b pos4_a VDDD VSS sg13g2_buf_1
xbpos3 pos3_b pos3_a VDDD VSS sg13g2_buf_1
xbpos2 pos2_b pos2_a VDDD VSS sg13g2_buf_1
xbpos1 pos1_b pos1_a VDDD VSS sg13g2_buf_1
xbpos0 pos0_b pos0_a VDDD VSS sg13g2_buf_1
xbneg6 neg6_b neg6_a VDDD VSS sg13g2_buf_1
xbneg5 neg5_b neg5_a VDDD VSS sg13g2_buf_1
xbneg4 neg4_b neg4_a VDDD VSS sg13g2_buf_1
xbneg3 neg3_b neg3_a VDDD VSS sg13g2_buf_1
xbneg2 neg2_b neg2_a VDDD VSS sg13g2_buf_1
xbneg1 neg1_b neg1_a VDDD VSS sg13g2_buf_1
xbneg0 neg0_b neg0_a VDDD VSS sg13g2_buf_1
xblg_on lg_on_b lg_on_a VDDD VSS sg13g2_buf_1

* observed pins
aobs [dbusy dv0 dv1 dn0_7 dn0_6 dn0_5 dn0_4 dn0_3 dn0_2 dn0_1 dn0_0 dn1_7 dn1_6 dn1_5 dn1_4 dn1_3 dn1_2 dn1_1 dn1_0]
+ [BUSY V0 V1 N0_7 N0_6 N0_5 N0_4 N0_3 N0_2 N0_1 N0_0 N1_7 N1_6 N1_5 N1_4 N1_3 N1_2 N1_1 N1_0] ptd_toana
.ends ptd_cosim

* bridges: one threshold, so that no edge passes through the unknown state (a double edge)
.model ptd_tobit adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model ptd_toana dac_bridge(out_low=0 out_high={vddd} t_rise=200p t_fall=200p)
