// power_logic_count: the clocks of one SEL = 0 search, counted on the RTL for the
// scaling of the power bench's second run (benches/power_logic.tcl).
//
// ptd_digital runs one search from EN's rise to BUSY's fall around the same
// behavioural analog side as the cell-level deck (benches/logic/ptd_sensor.sv, shared
// with the logic bench): out = VREF + S*dT - step*N, a comparator pair around VREF,
// both comparators low while aon is low; ptd_ret's latches read back after READ_DELAY. CLK rises at whole microseconds; period k
// runs from 250 ns after CLK's k-th rising edge to 250 ns after the next, and owns
// that next rising edge and the falling edge before it. EN rises at the start of
// period EN_PERIOD, por_n POR_DELAY later.
//
// Each period is classed by the gated clocks that rise at its rising edge: that of
// ptd_seq (u_seq.gclk), that of ptd_search (u_search.gclk), both or neither. From
// EN on, the periods fall into
//   wake   up to the last period before the first one where ptd_search's clock
//          runs alone (the deck simulates these in full),
//   count  every period where ptd_search's clock runs alone, by the search's phase
//          at that edge (settle, trial, check),
//   finish every period after the last counting one, up to the one whose rising
//          edge drops BUSY (ptd_seq's clock alone: write and readback).
// A counting period must not be followed by another class before the last one, and
// a finish period must have ptd_seq's clock alone: either is reported as an error,
// since the scaling would then not know its charge. The bench prints one line per
// figure, "count NAME = N", "time NAME = T" (ns) or "code NAME = N", one line
// "class K = C reset R" for each wake period (C: 1 ptd_seq's clock, 2 ptd_search's, 3 both,
// 0 neither; R: ptd_seq held in reset), and ends with "count_done" or errors.
`timescale 1ns/1ps
// the behavioural analog side (ptd_sensor), by its path from the project's root, where
// benches/power_logic.tcl runs iverilog
`include "benches/logic/ptd_sensor.sv"
module power_logic_count;
  parameter int  PERIOD = 1000;          // ns, 1 MHz
  parameter int  EN_PERIOD = 1;          // EN rises 250 ns after CLK's first rising edge
  parameter int  POR_DELAY = 2000;       // ns from EN to por_n's rise
  parameter int  READ_DELAY = 150;       // ns, ptd_ret's latch and down-shifter
  parameter int  LIMIT = 1000;           // periods before giving up
  // analog side: the same numbers as the deck's behavioural sensor
  parameter real VREF = 1.65;
  parameter real GAIN = 0.29;            // V/C
  parameter real STEP = 0.085;           // V per code
  parameter real HALF_WINDOW = 0.07;     // V
  parameter real DT = 3.0;               // Mhot above Mref, C
  parameter int  N0_OLD = 10;            // N0 kept from an earlier calibration, V0 = 1

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic por_n = 1'b0;
  logic sel = 1'b0;
  logic hi_n, lo_n, aon, we, v0d, v0we, busy, v0, v1;
  logic [7:0] q_read, d, n0, n1;
  logic       v0q_read;
  logic [6:0] pos, neg;

  // CLK: rising edges at k * PERIOD, k >= 1
  initial begin
    #(PERIOD / 2);
    forever begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
    end
  end

`define PTD_DIG_RST_N rst_n
`include "ptd_digital_inst.svh"

  // ptd_ret: N0 and V0 latches, written while their strobe is high
  logic [7:0] ret_n0 = N0_OLD[7:0];
  logic       ret_v0 = 1'b1;
  always @* begin
    if (we === 1'b1) ret_n0 = d;
    if (v0we === 1'b1) ret_v0 = v0d;
  end
  always @(ret_n0) q_read <= #(READ_DELAY) ret_n0;
  always @(ret_v0) v0q_read <= #(READ_DELAY) ret_v0;

  // analog side: the sensor model shared with the logic bench, no fault mode in use
  ptd_sensor #(.VREF(VREF), .GAIN(GAIN), .STEP(STEP), .HALF_WINDOW(HALF_WINDOW), .DT(DT)) u_sensor (
    .aon, .pos, .neg, .dead_now(1'b0), .check_hold(1'b0), .hi_n, .lo_n
  );

  // ---------------------------------------------------------------- periods
  time t_en, t_por, t_aon = 0, t_busy_rise = 0, t_busy_fall = 0;
  int  errors = 0;
  int  period = 0;          // periods since EN's (1 is EN's own)
  int  n_wake = 0, n_settle = 0, n_trial = 0, n_check = 0, n_finish = 0;
  int  n_reset = 0;         // wake periods with ptd_seq held in reset
  int  n_seq = 0, n_search = 0;   // rising edges of each gated clock, EN to BUSY's fall
  int  first_count = 0, last_count = 0;
  logic seq_ran, search_ran, in_reset;
  logic [1:0] phase_before;
  logic done_fall = 1'b0;

  // the classes of the periods since EN, in order
  int  cls[$];              // 0 neither, 1 ptd_seq alone, 2 ptd_search alone, 3 both
  int  phase_at[$];
  int  reset_at[$];

  always @(negedge busy) if (t_busy_rise != 0 && t_busy_fall == 0) t_busy_fall = $time;
  always @(posedge busy) if (t_busy_rise == 0 && period > 0) t_busy_rise = $time;
  always @(posedge aon) if (t_aon == 0 && period > 0) t_aon = $time;

  initial begin
    // EN at the start of period EN_PERIOD: 250 ns after CLK's EN_PERIOD-th rising edge
    #(EN_PERIOD * PERIOD + PERIOD / 4);
    t_en = $time;
    fork
      begin #(POR_DELAY) por_n = 1'b1; t_por = $time; end
    join_none
    forever begin
      // the period's rising edge is 750 ns on; sample the gated clocks 1 ns after it
      period++;
      #(3 * PERIOD / 4 - 1);
      phase_before = u_dig.u_search.phase;
      in_reset = (u_dig.u_seq.srst_n !== 1'b1);
      #2;
      seq_ran = (u_dig.u_seq.gclk === 1'b1);
      search_ran = (u_dig.u_search.gclk === 1'b1);
      cls.push_back(seq_ran + 2 * search_ran);
      phase_at.push_back(phase_before);
      reset_at.push_back(in_reset);
      if (seq_ran) n_seq++;
      if (search_ran) n_search++;
      #(PERIOD / 4 - 1);
      if (t_busy_fall != 0 || period >= LIMIT) break;
    end
    report();
    $finish(0);
  end

  task automatic report;
    int k;
    if (t_busy_fall == 0) begin
      $display("error: BUSY did not fall within %0d periods of EN", LIMIT);
      errors++;
    end
    // the counting periods: from the first period of ptd_search's clock alone to the last
    first_count = -1;
    foreach (cls[i]) if (cls[i] == 2) begin
      if (first_count < 0) first_count = i;
      last_count = i;
    end
    if (first_count < 0) begin
      $display("error: ptd_search's clock never ran alone");
      errors++;
      first_count = cls.size();
      last_count = cls.size() - 1;
    end
    for (k = 0; k < first_count; k++) begin
      n_wake++;
      if (reset_at[k]) n_reset++;
      $display("class %0d = %0d reset %0d", k + 1, cls[k], reset_at[k]);
    end
    for (k = first_count; k <= last_count; k++) begin
      if (cls[k] != 2) begin
        $display("error: period %0d inside the search has class %0d, not ptd_search's clock alone", k + 1, cls[k]);
        errors++;
      end else if (phase_at[k] == 2'd1) n_settle++;
      else if (phase_at[k] == 2'd2) n_trial++;
      else if (phase_at[k] == 2'd3) n_check++;
      else begin
        $display("error: period %0d counts with the search idle", k + 1);
        errors++;
      end
    end
    for (k = last_count + 1; k < cls.size(); k++) begin
      if (cls[k] != 1) begin
        $display("error: period %0d after the search has class %0d, not ptd_seq's clock alone", k + 1, cls[k]);
        errors++;
      end
      n_finish++;
    end
    $display("count wake = %0d", n_wake);
    $display("count reset = %0d", n_reset);
    $display("count settle = %0d", n_settle);
    $display("count trial = %0d", n_trial);
    $display("count check = %0d", n_check);
    $display("count finish = %0d", n_finish);
    $display("count total = %0d", cls.size());
    $display("count seq_edges = %0d", n_seq);
    $display("count search_edges = %0d", n_search);
    $display("time en = %0d", t_en);
    $display("time por = %0d", t_por);
    $display("time aon = %0d", t_aon);
    $display("time busy_rise = %0d", t_busy_rise);
    $display("time busy_fall = %0d", t_busy_fall);
    $display("code n0 = %0d", $signed(n0));
    $display("code v0 = %0d", v0);
    if (errors == 0) $display("count_done");
  endtask
endmodule
