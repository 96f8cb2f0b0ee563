// Functional model of the kit cell sg13g2_lgcp_1 for the gate-level pass of the
// logic bench (benches/logic.tcl), written from the statetable of the kit's typical Liberty: the
// latch follows GATE while CLK is low and holds while CLK is high, and
// GCLK = CLK AND latch. The kit's own Verilog model does not compile in Icarus
// ("ifnone with an edge-sensitive path is not supported").
`timescale 1ns/1ps
module sg13g2_lgcp_1 (output GCLK, input CLK, input GATE);
  reg int_gate;
  always @(CLK or GATE)
    if (!CLK) int_gate = GATE;
  assign GCLK = CLK & int_gate;
endmodule
