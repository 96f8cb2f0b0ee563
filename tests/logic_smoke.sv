// Smoke testbench of ptd_keep and ptd_search around a behavioural sensor.
`timescale 1ns/1ps
module logic_smoke;
  // sensor: out = VREF + S*dT - step*N, window VREF +- d
  localparam real VREF = 1.65;
  localparam real GAIN = 0.29;
  localparam real STEP = 0.085;
  localparam real HALF_WINDOW = 0.1;
  localparam int  PERIOD = 1000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic sel = 1'b0;
  logic hi_n, lo_n;
  real  dt_seen = 0.0;
  logic dead = 1'b0;

  logic       srst_n, start, sel_q, iso, lg_on, v0, aon, busy, v1;
  logic [7:0] n0, n1;
  logic [6:0] pos, neg;
  logic       s_done, s_store0, s_aon, s_busy, s_v1;
  logic [7:0] s_code, s_n1;
  logic [6:0] s_pos, s_neg;

  int passed = 0;
  int failed = 0;

  always #(PERIOD / 2) clk = ~clk;

  ptd_search u_search (
    .clk, .srst_n, .start, .sel_q, .hi_n, .lo_n,
    .pos(s_pos), .neg(s_neg), .aon(s_aon), .busy(s_busy), .done(s_done),
    .code(s_code), .store0(s_store0), .n1(s_n1), .v1(s_v1)
  );

  ptd_keep u_keep (
    .clk, .rst_n, .en, .sel,
    .s_done, .s_code, .s_store0, .s_aon, .s_busy, .s_pos, .s_neg, .s_n1, .s_v1,
    .srst_n, .start, .sel_q, .iso, .lg_on, .n0, .v0,
    .aon, .pos, .neg, .busy, .n1, .v1
  );

  // sensor and comparators, both held low while the analog side is off
  function automatic real out_at(input int code);
    return VREF + GAIN * dt_seen - STEP * code;
  endfunction

  real out_now;
  always @* begin
    out_now = VREF + GAIN * dt_seen - STEP * (int'(pos) - int'(neg));
    if (aon !== 1'b1 || dead) begin
      hi_n = 1'b0;
      lo_n = 1'b0;
    end else begin
      hi_n = !(out_now > VREF + HALF_WINDOW);
      lo_n = !(out_now < VREF - HALF_WINDOW);
    end
  end

  // ptd_search loses its state with the header off
  task automatic scramble_search;
    u_search.phase = 'x;
    u_search.bit_index = 'x;
    u_search.timer = 'x;
    u_search.c = 'x;
    u_search.fault = 'x;
    u_search.aon = 'x;
    u_search.pos = 'x;
    u_search.neg = 'x;
    u_search.done = 'x;
    u_search.store0 = 'x;
    u_search.n1 = 'x;
    u_search.v1 = 'x;
    u_search.gate_en = 'x;
  endtask

  always @(lg_on) if (lg_on !== 1'b1) scramble_search();
  always @(posedge lg_on) scramble_search();

  // the pins must never be unknown once reset has been released
  // (a reduction is used because this Icarus build's $isunknown misfired here)
  int x_seen = 0;
  always @(negedge clk)
    if (rst_n && ^{n0, v0, n1, v1, busy, aon, pos, neg, lg_on, iso, srst_n, start} === 1'bx)
      x_seen++;

  // reference search: the largest code whose output stays at or above vlo
  function automatic int dac_code(input int c);
    return (c == 0) ? -127 : c - 128;
  endfunction

  function automatic int expected_code;
    int best = 0;
    for (int c = 0; c < 256; c++)
      if (out_at(dac_code(c)) >= VREF - HALF_WINDOW) best = c;
    return best - 128;
  endfunction

  function automatic logic expected_valid;
    int n = expected_code();
    return !dead && n >= -126 && n <= 126 && out_at(n) <= VREF + HALF_WINDOW;
  endfunction

  task automatic check(input string what, input logic ok);
    if (ok === 1'b1) passed++;
    else begin
      failed++;
      $display("FAIL %s at %0t ns", what, $time);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // one enable with SEL, waiting for BUSY to rise and fall
  int wait_time;
  task automatic measure(input logic select, input string what);
    int t_en;
    @(negedge clk);
    sel = select;
    cycles(2);
    @(negedge clk);
    en = 1'b1;
    t_en = $time;
    fork : wait_rise
      @(posedge busy);
      begin cycles(10); end
    join_any
    disable wait_rise;
    check({what, ": BUSY rises"}, busy);
    if (!select) check({what, ": V0 cleared at wake"}, v0 === 1'b0);
    fork : wait_fall
      @(negedge busy);
      begin cycles(600); end
    join_any
    disable wait_fall;
    check({what, ": BUSY falls"}, busy === 1'b0);
    wait_time = ($time - t_en) / 1000;
    cycles(2);
  endtask

  task automatic power_down;
    @(negedge clk);
    en = 1'b0;
    cycles(5);
  endtask

  int n0_before;
  logic v0_before;

  initial begin
    // reset
    cycles(3);
    @(negedge clk);
    rst_n = 1'b1;
    cycles(3);
    check("reset: N0, V0, N1, V1 clear", n0 === 8'd0 && v0 === 1'b0 && n1 === 8'd0 && v1 === 1'b0);
    check("reset: off and isolated", lg_on === 1'b0 && iso === 1'b1 && aon === 1'b0 && busy === 1'b0);

    // N0 calibration with Mhot 3 C above Mref
    dt_seen = 3.0;
    measure(1'b0, "N0");
    check("N0: code", $signed(n0) == expected_code());
    check("N0: valid", v0 === 1'b1 && expected_valid());
    check("N0: within 400 us", wait_time <= 400);
    check("N0: N1 not written", v1 === 1'b0);
    check("N0: analog off after the search", aon === 1'b0 && pos === 7'd0 && neg === 7'd0);
    $display("N0 = %0d after %0d us (expected %0d)", $signed(n0), wait_time, expected_code());
    n0_before = $signed(n0);

    // power-down: N0 and V0 kept, N1 and V1 read as zero
    power_down();
    check("power-down: header off, isolated", lg_on === 1'b0 && iso === 1'b1);
    check("power-down: N0, V0 kept", $signed(n0) == n0_before && v0 === 1'b1);
    check("power-down: N1, V1 zero", n1 === 8'd0 && v1 === 1'b0);
    check("power-down: analog lines low", aon === 1'b0 && pos === 7'd0 && neg === 7'd0 && busy === 1'b0);
    check("power-down: ptd_search unknown", ^s_n1 === 1'bx);
    cycles(50);

    // N1 with Mhot 5 C hotter than at calibration
    dt_seen = 8.0;
    measure(1'b1, "N1 hot");
    check("N1 hot: code", $signed(n1) == expected_code());
    check("N1 hot: valid", v1 === 1'b1 && expected_valid());
    check("N1 hot: N0, V0 untouched", $signed(n0) == n0_before && v0 === 1'b1);
    check("N1 hot: N1 - N0 positive", $signed(n1) - $signed(n0) > 0);
    $display("N1 = %0d at dT %0.1f (expected %0d)", $signed(n1), dt_seen, expected_code());
    power_down();

    // N1 with Mhot 7 C cooler than at calibration
    dt_seen = -4.0;
    measure(1'b1, "N1 cold");
    check("N1 cold: code", $signed(n1) == expected_code());
    check("N1 cold: valid", v1 === 1'b1 && expected_valid());
    check("N1 cold: N1 - N0 negative", $signed(n1) - $signed(n0) < 0);
    $display("N1 = %0d at dT %0.1f (expected %0d)", $signed(n1), dt_seen, expected_code());
    power_down();
    check("N1 cold: N1, V1 cleared in power-down", n1 === 8'd0 && v1 === 1'b0);

    // recalibration clears V0 at its start, then stores the new code
    dt_seen = 2.2;
    measure(1'b0, "recalibration");
    check("recalibration: code", $signed(n0) == expected_code() && v0 === 1'b1);
    $display("N0 = %0d at dT %0.1f (expected %0d)", $signed(n0), dt_seen, expected_code());
    power_down();

    // EN dropped in the middle of a recalibration
    n0_before = $signed(n0);
    @(negedge clk);
    sel = 1'b0;
    cycles(2);
    @(negedge clk);
    en = 1'b1;
    cycles(150);
    check("abort: search running", busy === 1'b1 && aon === 1'b1);
    check("abort: V0 cleared", v0 === 1'b0);
    @(negedge clk);
    en = 1'b0;
    cycles(5);
    check("abort: off within 5 clocks", lg_on === 1'b0 && iso === 1'b1 && aon === 1'b0 && busy === 1'b0);
    check("abort: N0 kept, V0 zero", $signed(n0) == n0_before && v0 === 1'b0);
    cycles(20);
    check("abort: nothing stored late", $signed(n0) == n0_before && v0 === 1'b0);

    // restore a valid N0
    measure(1'b0, "restore");
    check("restore: N0 valid", $signed(n0) == expected_code() && v0 === 1'b1);
    power_down();

    // dead analog side: both comparators low at every decision
    dead = 1'b1;
    n0_before = $signed(n0);
    measure(1'b0, "dead N0");
    check("dead N0: no store, V0 zero", $signed(n0) == n0_before && v0 === 1'b0);
    power_down();
    measure(1'b1, "dead N1");
    check("dead N1: V1 zero", v1 === 1'b0);
    power_down();
    dead = 1'b0;

    // end code is never valid
    dt_seen = 40.0;
    measure(1'b1, "end code");
    check("end code: N1 = 127, V1 zero", $signed(n1) == 127 && v1 === 1'b0);
    power_down();

    // output just above vlo at the final code still reads valid
    dt_seen = (STEP * 10 - HALF_WINDOW + 0.001) / GAIN;
    measure(1'b1, "near vlo");
    check("near vlo: N1 = 10, valid", $signed(n1) == 10 && v1 === 1'b1);
    power_down();

    // asynchronous reset clears N0 and V0
    @(negedge clk);
    rst_n = 1'b0;
    #100;
    check("RST_N: N0, V0 clear", n0 === 8'd0 && v0 === 1'b0);
    rst_n = 1'b1;

    check("no unknown pin after reset", x_seen == 0);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end
endmodule
