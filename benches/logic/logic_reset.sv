// logic_reset: the logic's reset test in Icarus. benches/logic.tcl runs it on the RTL
// and, with GATES defined, on the synthesised netlists.
//
// Each scenario wakes the logic (ptd_digital) with every flop and latch unknown, as a
// rail switched on by EN gives it (R2): por_n undefined, then low while vddsw ramps,
// then high. RST_N is low for a while in some of them. From 100 ns after por_n falls
// to ten clocks after the last reset input rises, every output of ptd_digital is
// sampled every 50 ns; an output counts once in a scenario if it is ever unknown (x or
// z) in it. ptd_ret is a behavioural latch pair, cleared by RST_N; the comparators read
// low while aon is not 1 (ptd_sensor).
//
// It prints "outputs = M" (the bits it samples), one line per scenario,
// "scenario NAME: K unknown" with their names, and last "x_outputs = X", the sum.
`timescale 1ns/1ps
module logic_reset;
  localparam int PERIOD = 1000;
  localparam int OUTPUTS = 45;

  logic clk = 1'b0;
  logic clk_run = 1'b1;
  logic rst_n = 1'b1;
  logic por_n = 1'b0;
  logic sel = 1'b0;
  always #(PERIOD / 2) clk = clk_run ? ~clk : 1'b0;

  // RST_N goes straight to the logic's cells on vddsw; while the rail ramps (por_n
  // undefined) those cells are unpowered and their outputs undefined, so the logic
  // sees rst_n undefined then
  logic rst_seen;
  assign rst_seen = (por_n === 1'bx) ? 1'bx : rst_n;

  logic hi_n, lo_n, aon, we, v0d, v0we, busy, v0, v1;
  logic [7:0] q_read, d, n0, n1;
  logic       v0q_read;
  logic [6:0] pos, neg;

`define PTD_DIG_RST_N rst_seen
`include "ptd_digital_inst.svh"

  ptd_sensor u_sensor (.aon, .pos, .neg, .dead_now(1'b0), .check_hold(1'b0), .hi_n, .lo_n);

  // every flop and latch of the logic unknown (list written by benches/logic.tcl)
  task automatic scramble;
`include "scramble.svh"
  endtask

  // ptd_ret: cleared by RST_N, written while a strobe is high (the rail counts as up)
  logic [7:0] ret_n0 = 8'h5a;
  logic       ret_v0 = 1'b1;
  always @* begin
    if (rst_n === 1'b0) begin
      ret_n0 = 8'd0;
      ret_v0 = 1'b0;
    end else begin
      if (we === 1'b1) ret_n0 = d;
      else if (we !== 1'b0) ret_n0 = 8'bx;
      if (v0we === 1'b1) ret_v0 = v0d;
      else if (v0we !== 1'b0) ret_v0 = 1'bx;
    end
  end
  always @(ret_n0) q_read <= #150 ret_n0;
  always @(ret_v0) v0q_read <= #150 ret_v0;

  // ---------------------------------------------------------------- sampling
  // the outputs of ptd_digital in its header's order
  logic [OUTPUTS-1:0] outs;
  assign outs = {aon, pos, neg, d, we, v0d, v0we, busy, v0, v1, n0, n1};
  string names[OUTPUTS];
  initial begin
    int k;
    k = OUTPUTS - 1;
    names[k--] = "aon";
    for (int i = 6; i >= 0; i--) names[k--] = $sformatf("pos%0d", i);
    for (int i = 6; i >= 0; i--) names[k--] = $sformatf("neg%0d", i);
    for (int i = 7; i >= 0; i--) names[k--] = $sformatf("d%0d", i);
    names[k--] = "we";
    names[k--] = "v0d";
    names[k--] = "v0we";
    names[k--] = "busy";
    names[k--] = "v0";
    names[k--] = "v1";
    for (int i = 7; i >= 0; i--) names[k--] = $sformatf("n0_%0d", i);
    for (int i = 7; i >= 0; i--) names[k--] = $sformatf("n1_%0d", i);
  end

  logic sampling = 1'b0;
  logic [OUTPUTS-1:0] unknown;   // bits ever x or z in this scenario
  int samples;
  initial forever begin
    #50;
    if (sampling) begin
      samples++;
      for (int i = 0; i < OUTPUTS; i++)
        if (outs[i] !== 1'b0 && outs[i] !== 1'b1) unknown[i] = 1'b1;
    end
  end

  int x_total = 0;
  task automatic report(input string name);
    int count;
    string list;
    count = 0;
    list = "";
    for (int i = OUTPUTS - 1; i >= 0; i--)
      if (unknown[i]) begin
        count++;
        list = {list, " ", names[i]};
      end
    if (samples < 20) begin
      // too few samples to say anything: every output counts unknown
      count = OUTPUTS;
      list = " (too few samples)";
    end
    x_total += count;
    $display("scenario %s: %0d unknown%s (%0d samples)", name, count, list, samples);
  endtask

  task automatic begin_scenario;
    unknown = '0;
    samples = 0;
  endtask

  // the rail comes up: every flop unknown, por_n undefined, then low; sampling starts
  // 100 ns after por_n falls
  task automatic power_up;
    scramble();
    por_n = 1'bx;
    #200;
    por_n = 1'b0;
    #100;
    sampling = 1'b1;
    #1700;
  endtask

  // the rail goes down between scenarios
  task automatic power_down;
    sampling = 1'b0;
    #(3 * PERIOD);
    scramble();
    por_n = 1'b0;
    clk_run = 1'b1;
    rst_n = 1'b1;
    #(5 * PERIOD);
  endtask

  task automatic clocks_then_report(input string name);
    repeat (10) @(posedge clk);
    #(PERIOD / 4);
    report(name);
  endtask

  initial begin
    $display("outputs = %0d", OUTPUTS);
    #(2 * PERIOD);

    // a plain wake with SEL = 0, ptd_ret holding a valid N0
    begin_scenario();
    sel = 1'b0;
    power_up();
    #1000 por_n = 1'b1;
    clocks_then_report("wake, SEL 0");
    power_down();

    // a plain wake with SEL = 1
    begin_scenario();
    sel = 1'b1;
    power_up();
    #1000 por_n = 1'b1;
    clocks_then_report("wake, SEL 1");
    power_down();

    // RST_N low before the wake and held 5 us past por_n's rise
    begin_scenario();
    sel = 1'b0;
    rst_n = 1'b0;
    power_up();
    #1000 por_n = 1'b1;
    #5000 rst_n = 1'b1;
    clocks_then_report("RST_N held through the wake");
    power_down();

    // CLK stopped through the wake, RST_N pulsed low, por_n up; 5 us later CLK starts
    begin_scenario();
    sel = 1'b0;
    clk_run = 1'b0;
    power_up();
    rst_n = 1'b0;
    #500 rst_n = 1'b1;
    #500 por_n = 1'b1;
    #5000 clk_run = 1'b1;
    clocks_then_report("CLK stopped, RST_N pulsed");
    power_down();

    // por_n rising on a falling edge of CLK (the edge that releases the reset)
    begin_scenario();
    sel = 1'b0;
    power_up();
    @(negedge clk);
    por_n = 1'b1;
    clocks_then_report("por_n on a falling edge");
    power_down();

    // por_n rising on a rising edge of CLK
    begin_scenario();
    sel = 1'b1;
    power_up();
    @(posedge clk);
    por_n = 1'b1;
    clocks_then_report("por_n on a rising edge");
    power_down();

    // RST_N rising on a falling edge of CLK, por_n up before it
    begin_scenario();
    sel = 1'b0;
    rst_n = 1'b0;
    power_up();
    #1000 por_n = 1'b1;
    @(negedge clk);
    rst_n = 1'b1;
    clocks_then_report("RST_N on a falling edge");
    power_down();

    // ptd_ret's N0 unknown (VDDA just up, never cleared; V0 powers up cleared)
    begin_scenario();
    ret_n0 = 8'bx;
    ret_v0 = 1'b0;
    sel = 1'b1;
    power_up();
    #1000 por_n = 1'b1;
    clocks_then_report("ptd_ret unknown, SEL 1");
    power_down();

    $display("x_outputs = %0d", x_total);
    $finish(0);
  end
endmodule
