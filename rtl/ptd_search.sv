// ptd_search: successive-approximation search for the offset code.
// On start we turn the analog side on, wait for its bias, then try each bit of
// c = N + 128 from the top, hold it for 32 clocks and clear it if the output sits
// below the window (lo_n = 0). A ninth hold reads hi_n alone. The module sits
// behind the power header and wakes with every flop unknown, so keep holds it in
// reset first. Its clock is gated whenever no search runs.
`timescale 1ns/1ps
module ptd_search (
  input  logic       clk,
  input  logic       srst_n,
  input  logic       start,
  input  logic       sel_q,
  input  logic       hi_n,
  input  logic       lo_n,
  output logic [6:0] pos,
  output logic [6:0] neg,
  output logic       aon,
  output logic       busy,
  output logic       done,
  output logic [7:0] code,
  output logic       store0,
  output logic [7:0] n1,
  output logic       v1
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
  logic       fault;
  logic       gate_en;
  logic       gclk;

  // clock gate
  // The enable takes ~srst_n as well, so the reset also sees clock edges while
  // the flops are still unknown after wake. Synthesis takes the kit's gate cell,
  // whose latch closes before the enable can change.
  logic gate_on;
  assign gate_on = start | aon | done | ~srst_n;

`ifdef SYNTHESIS
  sg13g2_lgcp_1 u_clock_gate (.GCLK(gclk), .CLK(clk), .GATE(gate_on));
`else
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
  logic       valid;

  assign decided = lo_n ? c : (c & ~(8'd1 << bit_index));
  assign next_trial = decided | (8'd1 << (bit_index - 3'd1));
  assign valid = hi_n & ~fault & (c >= 8'd2) & (c <= 8'd254);

  assign code = {~c[7], c[6:0]};
  assign busy = aon;

  always_ff @(posedge gclk or negedge srst_n)
    if (!srst_n) begin
      phase <= IDLE;
      bit_index <= 3'd0;
      timer <= 5'd0;
      c <= 8'd0;
      fault <= 1'b0;
      aon <= 1'b0;
      pos <= 7'd0;
      neg <= 7'd0;
      done <= 1'b0;
      store0 <= 1'b0;
      n1 <= 8'd0;
      v1 <= 1'b0;
    end else begin
      done <= 1'b0;
      store0 <= 1'b0;
      timer <= timer + 5'd1;

      case (phase)
        IDLE: begin
          timer <= 5'd0;
          if (start) begin
            phase <= SETTLE;
            aon <= 1'b1;
            fault <= 1'b0;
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
            if (!hi_n && !lo_n) fault <= 1'b1;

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
            phase <= IDLE;
            aon <= 1'b0;
            pos <= 7'd0;
            neg <= 7'd0;
            done <= 1'b1;
            if (sel_q) begin
              n1 <= code;
              v1 <= valid;
            end else begin
              store0 <= valid;
            end
          end
      endcase
    end
endmodule
