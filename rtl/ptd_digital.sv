// ptd_digital: ptd_keep and ptd_search as one block for mixed-signal runs in ngspice.
// d_cosim maps scalar ports in their order, so every bit is its own port here.
`timescale 1ns/1ps
module ptd_digital (
  input  logic clk, rst_n, en, sel, hi_n, lo_n,
  output logic aon, lg_on, busy, v0, v1,
  output logic pos6, pos5, pos4, pos3, pos2, pos1, pos0,
  output logic neg6, neg5, neg4, neg3, neg2, neg1, neg0,
  output logic n0_7, n0_6, n0_5, n0_4, n0_3, n0_2, n0_1, n0_0,
  output logic n1_7, n1_6, n1_5, n1_4, n1_3, n1_2, n1_1, n1_0
);
  logic srst_n, start, sel_q, iso;
  logic s_done, s_store0, s_aon, s_busy, s_v1;
  logic [7:0] s_code, s_n1, n0, n1;
  logic [6:0] s_pos, s_neg, pos, neg;

  ptd_search u_search (
    .clk, .srst_n, .start, .sel_q, .hi_n, .lo_n,
    .pos(s_pos), .neg(s_neg), .aon(s_aon), .busy(s_busy), .done(s_done),
    .code(s_code), .store0(s_store0), .n1(s_n1), .v1(s_v1)
  );

  ptd_keep u_keep (
    .clk, .rst_n, .en, .sel,
    .s_done, .s_code, .s_store0, .s_aon, .s_busy, .s_pos, .s_neg, .s_n1, .s_v1,
    .srst_n, .start, .sel_q, .iso, .lg_on, .n0, .v0,
    .aon, .pos, .neg, .busy, .n1, .v1
  );

  assign {pos6, pos5, pos4, pos3, pos2, pos1, pos0} = pos;
  assign {neg6, neg5, neg4, neg3, neg2, neg1, neg0} = neg;
  assign {n0_7, n0_6, n0_5, n0_4, n0_3, n0_2, n0_1, n0_0} = n0;
  assign {n1_7, n1_6, n1_5, n1_4, n1_3, n1_2, n1_1, n1_0} = n1;
endmodule
