// ptd_digital: ptd_seq and ptd_search as one block for mixed-signal runs in ngspice.
// d_cosim maps scalar ports in their order, so every bit is its own port here,
// inputs first. q7..q0 and v0q are ptd_ret's latches read back through the
// down-shifters; d7..d0, we, v0d and v0we write them.
`timescale 1ns/1ps
module ptd_digital (
  input  logic clk, rst_n, por_n, sel, hi_n, lo_n,
  input  logic q7, q6, q5, q4, q3, q2, q1, q0, v0q,
  output logic aon,
  output logic pos6, pos5, pos4, pos3, pos2, pos1, pos0,
  output logic neg6, neg5, neg4, neg3, neg2, neg1, neg0,
  output logic d7, d6, d5, d4, d3, d2, d1, d0,
  output logic we, v0d, v0we, busy, v0, v1,
  output logic n0_7, n0_6, n0_5, n0_4, n0_3, n0_2, n0_1, n0_0,
  output logic n1_7, n1_6, n1_5, n1_4, n1_3, n1_2, n1_1, n1_0
);
  logic       srst_n, start, s_done, s_valid;
  logic [7:0] s_code, d, n0, n1;
  logic [6:0] pos, neg;

  ptd_search u_search (
    .clk, .rst_n(srst_n), .start, .hi_n, .lo_n,
    .pos, .neg, .aon, .done(s_done), .valid(s_valid), .code(s_code)
  );

  ptd_seq u_seq (
    .clk, .rst_n, .por_n, .sel,
    .q({q7, q6, q5, q4, q3, q2, q1, q0}), .v0q,
    .s_aon(aon), .s_done, .s_valid, .s_code,
    .srst_n, .start, .d, .we, .v0d, .v0we, .busy, .n0, .v0, .n1, .v1
  );

  assign {pos6, pos5, pos4, pos3, pos2, pos1, pos0} = pos;
  assign {neg6, neg5, neg4, neg3, neg2, neg1, neg0} = neg;
  assign {d7, d6, d5, d4, d3, d2, d1, d0} = d;
  assign {n0_7, n0_6, n0_5, n0_4, n0_3, n0_2, n0_1, n0_0} = n0;
  assign {n1_7, n1_6, n1_5, n1_4, n1_3, n1_2, n1_1, n1_0} = n1;
endmodule
