// ptd_seq: the sequencer of one wake, on the switched rail vddsw with ptd_search.
// Held in reset until RST_N and por_n are both high, it takes SEL and raises BUSY
// at the first clock after that. With SEL = 0 it clears V0 in ptd_ret, runs the
// search and, for a valid code, writes N0 and then V0; with SEL = 1 it runs the
// search only. BUSY falls at the end, once V0 reads back what was written, and only
// then are the result pins shown: N0 and V0 as ptd_ret reads back, N1 and V1 from
// the search.
//
// The block wakes with every flop unknown. The reset is asserted at once and
// released on a falling clock edge, half a period before any flop of this block or
// ptd_search is clocked. SEL is taken without a synchroniser: the pin table holds
// it steady from before EN rises until BUSY rises.
//
// A write to ptd_ret takes four clocks: the data are set one clock before the
// strobe, the strobe is high for two clocks, and the data stay one clock after it.
// Each wait for a readback ends after four clocks at most, so a latch that does not
// answer gives BUSY low with V0 showing what the latch holds, never a hang; v0q is
// first read two clocks after its strobe falls. The strobes, BUSY and the pin gate
// are flip-flop outputs, so no decode glitch can reach a latch or a pin. The clock
// is gated while the search runs and after the end; once the search has ended, only
// the two reset flops and the two clock-gate latches see the clock.
`timescale 1ns/1ps
module ptd_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       por_n,
  input  logic       sel,
  input  logic [7:0] q,
  input  logic       v0q,
  input  logic       s_aon,
  input  logic       s_done,
  input  logic       s_valid,
  input  logic [7:0] s_code,
  output logic       srst_n,
  output logic       start,
  output logic [7:0] d,
  output logic       we,
  output logic       v0d,
  output logic       v0we,
  output logic       busy,
  output logic [7:0] n0,
  output logic       v0,
  output logic [7:0] n1,
  output logic       v1
);
  localparam logic [2:0] BOOT = 3'd0;    // first clock: take SEL, raise BUSY
  localparam logic [2:0] V0_WRITE = 3'd1; // write v0d into V0's latch
  localparam logic [2:0] V0_READ = 3'd2;  // wait until v0q reads v0d back
  localparam logic [2:0] START = 3'd3;   // start held until the search answers
  localparam logic [2:0] RUN = 3'd4;     // search running
  localparam logic [2:0] DECIDE = 3'd5;  // code and valid settled: store or end
  localparam logic [2:0] N0_WRITE = 3'd6; // write the code into N0's latches
  localparam logic [2:0] FINISH = 3'd7;  // results shown until power-down

  logic       rst_async_n;
  logic       rst_meta_n;
  logic [2:0] state;
  logic [1:0] step;
  logic       sel_q;
  logic       shown;
  logic       gclk;

  // reset: asserted at once, released on a falling edge of the free-running clock
  assign rst_async_n = rst_n & por_n;

  always_ff @(negedge clk or negedge rst_async_n)
    if (!rst_async_n) begin
      rst_meta_n <= 1'b0;
      srst_n <= 1'b0;
    end else begin
      rst_meta_n <= 1'b1;
      srst_n <= rst_meta_n;
    end

  // clock gate: off while the search runs and after the end
  logic gate_on;
  assign gate_on = ~((state == RUN && !s_done) || state == FINISH);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 u_clock_gate (.GCLK(gclk), .CLK(clk), .GATE(gate_on));
`else
  logic gate_en;
  always_latch
    if (!clk) gate_en = gate_on;

  assign gclk = clk & gate_en;
`endif

  always_ff @(posedge gclk or negedge srst_n)
    if (!srst_n) begin
      state <= BOOT;
      step <= 2'd0;
      sel_q <= 1'b0;
      busy <= 1'b0;
      shown <= 1'b0;
      we <= 1'b0;
      v0d <= 1'b0;
      v0we <= 1'b0;
    end else begin
      step <= step + 2'd1;

      case (state)
        BOOT: begin
          sel_q <= sel;
          busy <= 1'b1;
          step <= 2'd0;
          state <= sel ? START : V0_WRITE;
        end

        // v0d was set a clock before; strobe on steps 1 and 2, data held on step 3
        V0_WRITE: begin
          if (step == 2'd0) v0we <= 1'b1;
          if (step == 2'd2) v0we <= 1'b0;
          if (step == 2'd3) state <= V0_READ;
        end

        // step counts on from 0: at most four clocks
        V0_READ:
          if (v0q == v0d || step == 2'd3) begin
            step <= 2'd0;
            if (v0d) begin
              state <= FINISH;
              busy <= 1'b0;
              shown <= 1'b1;
            end else begin
              state <= START;
            end
          end

        START:
          if (s_aon) state <= RUN;

        RUN:
          if (s_done) state <= DECIDE;

        DECIDE: begin
          step <= 2'd0;
          if (!sel_q && s_valid) begin
            state <= N0_WRITE;
          end else begin
            state <= FINISH;
            busy <= 1'b0;
            shown <= 1'b1;
          end
        end

        // d is the search's code, steady since done; V0's data is set on the last step
        N0_WRITE: begin
          if (step == 2'd0) we <= 1'b1;
          if (step == 2'd2) we <= 1'b0;
          if (step == 2'd3) begin
            state <= V0_WRITE;
            v0d <= 1'b1;
          end
        end

        default: ;
      endcase
    end

  assign start = (state == START);
  assign d = s_code;

  // result pins, held low until the run has ended
  assign n0 = q & {8{shown}};
  assign v0 = v0q & shown;
  assign n1 = s_code & {8{shown & sel_q}};
  assign v1 = s_valid & shown & sel_q;
endmodule
