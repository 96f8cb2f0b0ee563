  // ptd_digital (ptd_seq and ptd_search) as u_dig, its bit-wide ports on the benches' buses.
  // Included by logic_bench, logic_reset and power_logic_count, which declare these nets and
  // define PTD_DIG_RST_N as the reset that reaches the logic (a macro, so the port is the net itself).
  ptd_digital u_dig (
    .clk, .rst_n(`PTD_DIG_RST_N), .por_n, .sel, .hi_n, .lo_n,
    .q7(q_read[7]), .q6(q_read[6]), .q5(q_read[5]), .q4(q_read[4]),
    .q3(q_read[3]), .q2(q_read[2]), .q1(q_read[1]), .q0(q_read[0]), .v0q(v0q_read),
    .aon,
    .pos6(pos[6]), .pos5(pos[5]), .pos4(pos[4]), .pos3(pos[3]), .pos2(pos[2]), .pos1(pos[1]), .pos0(pos[0]),
    .neg6(neg[6]), .neg5(neg[5]), .neg4(neg[4]), .neg3(neg[3]), .neg2(neg[2]), .neg1(neg[1]), .neg0(neg[0]),
    .d7(d[7]), .d6(d[6]), .d5(d[5]), .d4(d[4]), .d3(d[3]), .d2(d[2]), .d1(d[1]), .d0(d[0]),
    .we, .v0d, .v0we, .busy, .v0, .v1,
    .n0_7(n0[7]), .n0_6(n0[6]), .n0_5(n0[5]), .n0_4(n0[4]),
    .n0_3(n0[3]), .n0_2(n0[2]), .n0_1(n0[1]), .n0_0(n0[0]),
    .n1_7(n1[7]), .n1_6(n1[6]), .n1_5(n1[5]), .n1_4(n1[4]),
    .n1_3(n1[3]), .n1_2(n1[2]), .n1_1(n1[1]), .n1_0(n1[0])
  );
`undef PTD_DIG_RST_N
