// ptd_search_cosim: ptd_search with one port a bit, for d_cosim (Icarus maps scalar ports in order)
`timescale 1ns/1ps
module ptd_search_cosim (
  input  logic clk, rst_n, start, hi_n, lo_n,
  output logic aon,
  output logic pos6, pos5, pos4, pos3, pos2, pos1, pos0,
  output logic neg6, neg5, neg4, neg3, neg2, neg1, neg0,
  output logic done, valid,
  output logic code7, code6, code5, code4, code3, code2, code1, code0
);
  logic [6:0] pos, neg;
  logic [7:0] code;

  ptd_search u_search (
    .clk, .rst_n, .start, .hi_n, .lo_n, .pos, .neg, .aon, .done, .valid, .code
  );

  assign {pos6, pos5, pos4, pos3, pos2, pos1, pos0} = pos;
  assign {neg6, neg5, neg4, neg3, neg2, neg1, neg0} = neg;
  assign {code7, code6, code5, code4, code3, code2, code1, code0} = code;
endmodule
