module ptd_digital (
  input  logic clk, rst_n,
  output logic aon, busy,
  output logic [7:0] n0
);
endmodule
