// ptd_keep: the always-on part of the logic.
// It synchronises EN, holds N0 and V0, powers ptd_search up and down through the
// header and isolates every output of ptd_search while that block is off, held
// in reset or going down. Its own clock is gated while nothing can change, so in
// power-down only the two synchroniser flops and two clock gates see CLK.
//
// After EN falls, CLK must run for 5 more cycles before it may stop. Four rising
// edges do the work (en_meta, en_sync, iso, then lg_on low), and one more covers
// an EN edge that lands too close to a clock edge for the synchroniser to see it.
// With RST_N low the same happens at once, asynchronously. EN held high through
// reset counts as a rising edge.
//
// The state lives in the output flops themselves, so no decoded glitch can reach
// the header, the reset or the isolation gates:
//
//   state | lg_on srst_n iso start busy_q
//   off   |   0     0     1    0     0
//   wake  |   1     0     1    0     1      4 clocks, ptd_search in reset
//   rel   |   1     1     1    0     1
//   go    |   1     1     0    1     1
//   run   |   1     1     0    0     1      until s_done
//   on    |   1     1     0    0     0      N1, V1 readable
//   down  |   1     0     1    0     0      isolated, header still on
`timescale 1ns/1ps
module ptd_keep (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       sel,
  input  logic       s_done,
  input  logic [7:0] s_code,
  input  logic       s_store0,
  input  logic       s_aon,
  input  logic       s_busy,
  input  logic [6:0] s_pos,
  input  logic [6:0] s_neg,
  input  logic [7:0] s_n1,
  input  logic       s_v1,
  output logic       srst_n,
  output logic       start,
  output logic       sel_q,
  output logic       iso,
  output logic       lg_on,
  output logic [7:0] n0,
  output logic       v0,
  output logic       aon,
  output logic [6:0] pos,
  output logic [6:0] neg,
  output logic       busy,
  output logic [7:0] n1,
  output logic       v1
);
  logic       en_meta;
  logic       en_sync;
  logic       busy_q;
  logic [1:0] wake_count;
  logic       gate_en;
  logic       gclk;

  logic sync_clk;

  // EN synchroniser, on the free-running clock
  // The synchroniser's clock passes through a clock gate that is always on, so it
  // has the same insertion delay as gclk and en_sync cannot race the state flops.
`ifdef SYNTHESIS
  sg13g2_lgcp_1 u_sync_gate (.GCLK(sync_clk), .CLK(clk), .GATE(1'b1));
`else
  assign sync_clk = clk;
`endif

  always_ff @(posedge sync_clk or negedge rst_n)
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end

  // state decode
  logic off_st, wake_st, rel_st, run_st, on_st, down_st;

  assign off_st  = ~lg_on;
  assign wake_st = lg_on & ~srst_n & busy_q;
  assign down_st = lg_on & ~srst_n & ~busy_q;
  assign rel_st  = lg_on & srst_n & iso;
  assign run_st  = lg_on & srst_n & ~iso & ~start & busy_q;
  assign on_st   = lg_on & srst_n & ~iso & ~busy_q;

  // clock gate: stop while off with EN low, or on with EN high
  // Synthesis takes the kit's gate cell. A plain latch and AND cut gclk short on
  // transistors, because the enable fell before the latch had closed.
  logic gate_on;
  assign gate_on = ~((off_st & ~en_sync) | (on_st & en_sync));

`ifdef SYNTHESIS
  sg13g2_lgcp_1 u_clock_gate (.GCLK(gclk), .CLK(clk), .GATE(gate_on));
`else
  always_latch
    if (!clk) gate_en = gate_on;

  assign gclk = clk & gate_en;
`endif

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      lg_on <= 1'b0;
      srst_n <= 1'b0;
      iso <= 1'b1;
      start <= 1'b0;
      busy_q <= 1'b0;
      wake_count <= 2'd0;
      sel_q <= 1'b0;
      n0 <= 8'd0;
      v0 <= 1'b0;
    end else if (off_st) begin
      // SEL must be steady before EN rises; it is taken here without a synchroniser
      if (en_sync) begin
        lg_on <= 1'b1;
        busy_q <= 1'b1;
        wake_count <= 2'd0;
        sel_q <= sel;
        if (!sel) v0 <= 1'b0;
      end
    end else if (down_st) begin
      lg_on <= 1'b0;
    end else if (!en_sync) begin
      // isolate first, header off on the next clock
      iso <= 1'b1;
      srst_n <= 1'b0;
      start <= 1'b0;
      busy_q <= 1'b0;
    end else if (wake_st) begin
      wake_count <= wake_count + 2'd1;
      if (wake_count == 2'd3) srst_n <= 1'b1;
    end else if (rel_st) begin
      iso <= 1'b0;
      start <= 1'b1;
    end else if (start) begin
      start <= 1'b0;
    end else if (run_st && s_done) begin
      busy_q <= 1'b0;
      if (s_store0 && !sel_q) begin
        n0 <= s_code;
        v0 <= 1'b1;
      end
    end

  // isolation gates
  assign aon  = s_aon & ~iso;
  assign pos  = s_pos & {7{~iso}};
  assign neg  = s_neg & {7{~iso}};
  assign n1   = s_n1 & {8{~iso}};
  assign v1   = s_v1 & ~iso;
  assign busy = busy_q | (s_busy & ~iso);
endmodule
