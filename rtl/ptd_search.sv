// ptd_search: successive-approximation search for the offset code.
// On start it turns the analog side on, waits 24 clocks for its bias, then tries
// each bit of c = N + 128 from the top, holds it for 32 clocks and clears it if
// the output sits below the window (lo_n = 0); a ninth hold reads hi_n alone.
// At the end it turns the analog side off and raises done, which stays high with
// code and valid until the next start; its clock is gated whenever no search runs.
//
// start and done are levels, not pulses: ptd_seq holds start until aon answers,
// and reads code and valid a clock after it sees done. The two blocks' gated
// clocks may then arrive with some skew and no edge is missed.
`timescale 1ns/1ps
module ptd_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       hi_n,
  input  logic       lo_n,
  output logic [6:0] pos,
  output logic [6:0] neg,
  output logic       aon,
  output logic       done,
  output logic       valid,
  output logic [7:0] code
);
  localparam logic [4:0] SETTLE_LAST = 5'd23;
  localparam logic [4:0] HOLD_LAST = 5'd31;

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] SETTLE = 2'd1;
  localparam logic [1:0] TRIAL = 2'd2;
  localparam logic [1:0] CHECK = 2'd3;

  logic [1:0] phase;
  logic [2:0] bit_index;
  logic [4:0] timer;
  logic [7:0] c;
  logic       ok;
  logic       gclk;

  // clock gate: on from start to the edge that raises done
  // Synthesis takes the kit's gate cell, whose latch closes before the enable can
  // change; a plain latch and AND cut the clock short on transistors.
  logic gate_on;
  assign gate_on = start | aon;

`ifdef SYNTHESIS
  sg13g2_lgcp_1 u_clock_gate (.GCLK(gclk), .CLK(clk), .GATE(gate_on));
`else
  logic gate_en;
  always_latch
    if (!clk) gate_en = gate_on;

  assign gclk = clk & gate_en;
`endif

  // DAC drive for a code c = N + 128
  function automatic logic [13:0] dac_drive(input logic [7:0] value);
    if (value[7])
      return {value[6:0], 7'd0};
    else if (value[6:0] == 7'd0)
      return {7'd0, 7'd127};
    else
      return {7'd0, 7'(-value[6:0])};
  endfunction

  logic [7:0] decided;
  logic [7:0] next_trial;

  assign decided = lo_n ? c : (c & ~(8'd1 << bit_index));
  assign next_trial = decided | (8'd1 << (bit_index - 3'd1));

  // N in two's complement; end codes (c of 0, 1 and 255) are never valid
  assign code = {~c[7], c[6:0]};
  assign valid = done & ok & (c >= 8'd2) & (c <= 8'd254);

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      phase <= IDLE;
      bit_index <= 3'd0;
      timer <= 5'd0;
      c <= 8'd0;
      ok <= 1'b0;
      aon <= 1'b0;
      pos <= 7'd0;
      neg <= 7'd0;
      done <= 1'b0;
    end else begin
      timer <= timer + 5'd1;

      case (phase)
        IDLE: begin
          timer <= 5'd0;
          if (start) begin
            phase <= SETTLE;
            aon <= 1'b1;
            done <= 1'b0;
            ok <= 1'b1;
            c <= 8'd0;
          end
        end

        SETTLE:
          if (timer == SETTLE_LAST) begin
            phase <= TRIAL;
            bit_index <= 3'd7;
            timer <= 5'd0;
            c <= 8'h80;
            {pos, neg} <= dac_drive(8'h80);
          end

        TRIAL:
          if (timer == HOLD_LAST) begin
            // both comparators low is a dead analog side, never a real reading
            if (!hi_n && !lo_n) ok <= 1'b0;

            if (bit_index == 3'd0) begin
              phase <= CHECK;
              c <= decided;
              {pos, neg} <= dac_drive(decided);
            end else begin
              bit_index <= bit_index - 3'd1;
              c <= next_trial;
              {pos, neg} <= dac_drive(next_trial);
            end
          end

        CHECK:
          if (timer == HOLD_LAST) begin
            // the final code must not sit above the window
            if (!hi_n) ok <= 1'b0;
            phase <= IDLE;
            aon <= 1'b0;
            pos <= 7'd0;
            neg <= 7'd0;
            done <= 1'b1;
          end
      endcase
    end
endmodule
