// Smoke testbench of the gated logic (ptd_digital: ptd_seq and ptd_search) around a
// behavioural sensor, a behavioural ptd_ret and a model of the switched rail.
// The rail model: EN high turns vddsw on; at every wake the logic's flops and
// latches start unknown with por_n undefined and then low, and por_n rises once
// vddsw is up. EN low drops alive_h at once and then vddsw, which leaves every flop
// unknown; CLK stops with EN in most power-downs. tests/logic_smoke.tcl runs the
// bench on the RTL and, with GATES defined, on the synthesised netlists. It prints
// one line per failed check and ends with "<passed> passed, <failed> failed".
`timescale 1ns/1ps
module logic_smoke;
  // sensor: out = VREF + S*dT - step*N, window VREF +- d
  localparam real VREF = 1.65;
  localparam real GAIN = 0.29;
  localparam real STEP = 0.085;
  localparam real HALF_WINDOW = 0.1;
  localparam int  PERIOD = 1000;

  // ---------------------------------------------------------------- pins and rail
  logic clk = 1'b0;
  logic clk_run = 1'b1;
  logic rst_n;  // undefined for 1 ns at power-up, then low
  logic en = 1'b0;
  logic sel = 1'b0;
  logic vddsw_up = 1'b0;
  logic por_n = 1'b0;
  logic alive;
  assign alive = en & vddsw_up;

  always #(PERIOD / 2) clk = clk_run ? ~clk : 1'b0;

  // the logic counts as awake once por_n has released it, and as powered while
  // vddsw is up and por_n is defined (held in reset or released)
  logic awake, powered;
  assign awake = vddsw_up & (por_n === 1'b1);
  assign powered = vddsw_up & (por_n === 1'b0 || por_n === 1'b1);

  // ---------------------------------------------------------------- the logic
  logic hi_n, lo_n, aon, we, v0d, v0we, busy, v0, v1;
  logic [7:0] q_read, d, n0, n1;
  logic       v0q_read;
  logic [6:0] pos, neg;

  ptd_digital u_dig (
    .clk, .rst_n, .por_n, .sel, .hi_n, .lo_n,
    .q7(q_read[7]), .q6(q_read[6]), .q5(q_read[5]), .q4(q_read[4]),
    .q3(q_read[3]), .q2(q_read[2]), .q1(q_read[1]), .q0(q_read[0]), .v0q(v0q_read),
    .aon,
    .pos6(pos[6]), .pos5(pos[5]), .pos4(pos[4]), .pos3(pos[3]), .pos2(pos[2]), .pos1(pos[1]), .pos0(pos[0]),
    .neg6(neg[6]), .neg5(neg[5]), .neg4(neg[4]), .neg3(neg[3]), .neg2(neg[2]), .neg1(neg[1]), .neg0(neg[0]),
    .d7(d[7]), .d6(d[6]), .d5(d[5]), .d4(d[4]), .d3(d[3]), .d2(d[2]), .d1(d[1]), .d0(d[0]),
    .we, .v0d, .v0we, .busy, .v0, .v1,
    .n0_7(n0[7]), .n0_6(n0[6]), .n0_5(n0[5]), .n0_4(n0[4]),
    .n0_3(n0[3]), .n0_2(n0[2]), .n0_1(n0[1]), .n0_0(n0[0]),
    .n1_7(n1[7]), .n1_6(n1[6]), .n1_5(n1[5]), .n1_4(n1[4]),
    .n1_3(n1[3]), .n1_2(n1[2]), .n1_1(n1[1]), .n1_0(n1[0])
  );

  // Power loss: every flop and latch of ptd_seq and ptd_search goes unknown.
  // The RTL list below must name every register of both modules; the gate-level
  // pass takes its list from the netlists, so a register left out here still goes
  // unknown there (14 in ptd_seq and 36 in ptd_search, clock-gate latches included).
  task automatic scramble;
`ifdef GATES
    // every reg of the gate-level netlists, listed by tests/logic_smoke.tcl
`include "scramble_gates.svh"
`else
    u_dig.u_seq.rst_meta_n = 'x;
    u_dig.u_seq.srst_n = 'x;
    u_dig.u_seq.state = 'x;
    u_dig.u_seq.step = 'x;
    u_dig.u_seq.sel_q = 'x;
    u_dig.u_seq.busy = 'x;
    u_dig.u_seq.shown = 'x;
    u_dig.u_seq.we = 'x;
    u_dig.u_seq.v0d = 'x;
    u_dig.u_seq.v0we = 'x;
    u_dig.u_seq.gate_en = 'x;
    u_dig.u_search.phase = 'x;
    u_dig.u_search.bit_index = 'x;
    u_dig.u_search.timer = 'x;
    u_dig.u_search.c = 'x;
    u_dig.u_search.ok = 'x;
    u_dig.u_search.aon = 'x;
    u_dig.u_search.pos = 'x;
    u_dig.u_search.neg = 'x;
    u_dig.u_search.done = 'x;
    u_dig.u_search.gate_en = 'x;
`endif
  endtask

  // ---------------------------------------------------------------- ptd_ret
  // Nine latches on VDDA: RST_N clears them at any time, V0's powers up cleared
  // and N0's unknown. A latch follows its data while its strobe and alive_h are
  // high; an unknown strobe with alive_h high leaves it unknown. The read path
  // (down-shifters on vddsw) reads unknown while vddsw is off.
  logic [7:0] ret_n0 = 8'bx;
  logic       ret_v0 = 1'b0;
  logic       v0_stuck = 1'b0;      // fault case: V0's latch ignores writes
  logic       v0_stuck_value = 1'b0;

  always @* begin
    if (rst_n === 1'b0) begin
      ret_n0 = 8'd0;
      ret_v0 = 1'b0;
    end else if (alive) begin
      if (we === 1'b1) ret_n0 = d;
      else if (we !== 1'b0) ret_n0 = 8'bx;
      if (v0we === 1'b1) ret_v0 = v0d;
      else if (v0we !== 1'b0) ret_v0 = 1'bx;
    end
    if (v0_stuck) ret_v0 = v0_stuck_value;
  end

  // delay of the latch and down-shifter, ns
  int read_delay = 150;
  always @(ret_n0 or vddsw_up) q_read <= #(read_delay) vddsw_up ? ret_n0 : 8'bx;
  always @(ret_v0 or vddsw_up) v0q_read <= #(read_delay) vddsw_up ? ret_v0 : 1'bx;

  // ---------------------------------------------------------------- sensor
  // out rises with Mhot's heat; a code N > 0 drives pos and pulls out down.
  // Both comparators read low while the analog side is off or dead.
  real  dt_seen = 0.0;
  logic dead = 1'b0;        // both comparators stuck low
  logic dead_last = 1'b0;   // both comparators low during the LSB's trial only
  real  lo_noise = 0.0;     // shift of vlo at the ninth hold (comparator noise), V
  logic stuck_high = 1'b0;  // both comparators stuck high
  real  out_now;

  // Where the search stands, from the pins alone (the gate-level pass has no RTL
  // names): aon rises on the edge that starts the 24-clock settle, then come eight
  // trials of 32 clocks and the ninth hold. Counted on falling edges, so that a
  // change lands half a clock before the rising edge that reads it.
  localparam int LAST_TRIAL = 24 + 7 * 32;  // rising edges after aon's to the LSB's trial
  localparam int CHECK_HOLD = 24 + 8 * 32;  // and to the ninth hold
  int   since_aon = -1;
  logic in_last_trial, in_check;
  always @(negedge clk)
    if (aon === 1'b1) since_aon++;
    else since_aon = -1;
  assign in_last_trial = since_aon >= LAST_TRIAL && since_aon < CHECK_HOLD;
  assign in_check = since_aon >= CHECK_HOLD;

  function automatic real out_at(input int code);
    return VREF + GAIN * dt_seen - STEP * code;
  endfunction

  always @* begin
    out_now = VREF + GAIN * dt_seen - STEP * (int'(pos) - int'(neg));
    if (stuck_high) begin
      hi_n = 1'b1;
      lo_n = 1'b1;
    end else if (aon !== 1'b1 || dead || (dead_last && in_last_trial)) begin
      hi_n = 1'b0;
      lo_n = 1'b0;
    end else begin
      hi_n = !(out_now > VREF + HALF_WINDOW);
      lo_n = !(out_now < VREF - HALF_WINDOW + (in_check ? lo_noise : 0.0));
    end
  end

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
    return !dead && !stuck_high && n >= -126 && n <= 126 && out_at(n) <= VREF + HALF_WINDOW;
  endfunction

  // ---------------------------------------------------------------- checks
  int passed = 0;
  int failed = 0;

  task automatic check(input string what, input logic ok);
    if (ok === 1'b1) passed++;
    else begin
      failed++;
      $display("FAIL %s at %0d ns", what, $time);
    end
  endtask

  // Monitors, sampled 3 ns off every clock edge and every stimulus event.
  // (A reduction XOR against 1'bx finds unknown bits: this Icarus build's
  // $isunknown misreports a concatenation of known values.)
  logic started = 1'b0;     // BUSY has risen since the last wake
  int   shown_early = 0;    // a result pin high before BUSY rose, or while BUSY is high
  int   unknown_out = 0;    // an output unknown while the logic is powered
  logic [17:0] result_pins;
  assign result_pins = {n0, v0, n1, v1};

  always @(posedge busy) if (awake) started = 1'b1;

  // BUSY falls only once V0 reads back what its latch holds
  int busy_before_readback = 0;
  always @(negedge busy)
    if (awake && rst_n === 1'b1 && v0q_read !== ret_v0) busy_before_readback++;

  initial begin
    #3;
    forever begin
      if (awake && (!started || busy !== 1'b0) && result_pins !== 18'd0) shown_early++;
      if (powered && ^{aon, pos, neg, d, we, v0d, v0we, busy, n0, v0, n1, v1} === 1'bx) unknown_out++;
      #10;
    end
  end

  // write protocol of ptd_ret: data steady a clock before, during and a clock
  // after a strobe of two clocks
  int   we_pulses = 0, v0we_pulses = 0, protocol_errors = 0;
  time  d_changed = 0, v0d_changed = 0, we_rose = 0, v0we_rose = 0;
  always @(d) d_changed = $time;
  always @(v0d) v0d_changed = $time;

  always @(we)
    if (awake && we === 1'b1) begin
      we_rose = $time;
      we_pulses++;
      if ($time - d_changed < PERIOD) protocol_errors++;
    end else if (awake && we === 1'b0 && we_rose > 0) begin
      if ($time - we_rose != 2 * PERIOD) protocol_errors++;
      #(PERIOD);
      if (d_changed > we_rose - PERIOD) protocol_errors++;
    end

  always @(v0we)
    if (awake && v0we === 1'b1) begin
      v0we_rose = $time;
      v0we_pulses++;
      if ($time - v0d_changed < PERIOD) protocol_errors++;
    end else if (awake && v0we === 1'b0 && v0we_rose > 0) begin
      if ($time - v0we_rose != 2 * PERIOD) protocol_errors++;
      #(PERIOD);
      if (v0d_changed > v0we_rose - PERIOD) protocol_errors++;
    end

  // V0's latch: cleared before the analog side turns on, and set only over a fresh N0
  logic v0_at_aon;
  logic [7:0] n0_at_v0;
  always @(posedge aon) if (awake) v0_at_aon = ret_v0;
  always @(posedge ret_v0) n0_at_v0 = ret_n0;

  // ---------------------------------------------------------------- power and runs
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // EN rises with CLK running; vddsw ramps (flops unknown, por_n undefined, then low)
  time t_en, t_por;
  int  wakes = 0, wakes_unknown = 0;
  task automatic wake;
    clk_run = 1'b1;
    @(posedge clk);
    #(PERIOD / 4 + 7);
    t_en = $time;
    en = 1'b1;
    started = 1'b0;
    scramble();
    por_n = 1'bx;
    // the power-loss model must reach the outputs
    #1;
    wakes++;
    if (^{busy, we, v0we, aon, pos} === 1'bx) wakes_unknown++;
    #199;
    por_n = 1'b0;
    #1800;
    vddsw_up = 1'b1;
    #1000;
    por_n = 1'b1;
    t_por = $time;
  endtask

  // EN falls: alive_h at once, then vddsw collapses; CLK may stop with EN
  task automatic sleep(input logic stop_clock);
    en = 1'b0;
    #100;
    vddsw_up = 1'b0;
    scramble();
    por_n = 1'bx;
    #100;
    por_n = 1'b0;
    if (stop_clock) clk_run = 1'b0;
    #(20 * PERIOD);
  endtask

  // one run: SEL set before EN, wait for BUSY to rise and fall
  int   busy_delay, run_time;
  logic busy_rose, busy_fell;
  task automatic run(input logic select, input string what);
    sel = select;
    #(3 * PERIOD);
    wake();
    busy_rose = 1'b0;
    fork : wait_rise
      begin @(posedge busy); busy_rose = 1'b1; end
      begin cycles(10); end
    join_any
    disable wait_rise;
    busy_delay = ($time - t_por) / PERIOD;
    check({what, ": BUSY rises within 4 clocks of por_n"}, busy_rose && busy_delay <= 4);
    fork : wait_fall
      begin @(negedge busy); end
      begin cycles(400); end
    join_any
    disable wait_fall;
    busy_fell = (busy === 1'b0);
    check({what, ": BUSY falls"}, busy_fell);
    run_time = ($time - t_en) / PERIOD;
    #(2 * PERIOD);
  endtask

  // counters cleared before each run
  task automatic clear_counts;
    we_pulses = 0;
    v0we_pulses = 0;
    v0_at_aon = 1'bx;
    n0_at_v0 = 8'bx;
  endtask

  logic [7:0] n0_before;
  int         expected;

  // a run that never ends must not hang the bench
  initial begin
    #(30_000_000);
    failed++;
    $display("FAIL watchdog: the bench did not finish in 30 ms");
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

  initial begin
    // VDDA and VDDD up, RST_N released with EN low
    #1 rst_n = 1'b0;
    #(2 * PERIOD);
    rst_n = 1'b1;
    #(2 * PERIOD);
    check("reset: ptd_ret cleared", ret_n0 === 8'd0 && ret_v0 === 1'b0);

    // ---- calibration with SEL = 0: clear V0, search, write N0, then V0
    dt_seen = 3.0;
    clear_counts();
    run(1'b0, "N0");
    expected = expected_code();
    check("N0: V0 cleared before the search", v0_at_aon === 1'b0);
    check("N0: N0 then V0 written", we_pulses == 1 && v0we_pulses == 2);
    check("N0: latches hold the code, V0 = 1", $signed(ret_n0) == expected && ret_v0 === 1'b1 && expected_valid());
    check("N0: V0 set over the fresh code", $signed(n0_at_v0) == expected);
    check("N0: pins show N0, V0", $signed(n0) == expected && v0 === 1'b1);
    check("N0: N1, V1 pins low", n1 === 8'd0 && v1 === 1'b0);
    check("N0: analog off after the search", aon === 1'b0 && pos === 7'd0 && neg === 7'd0);
    check("N0: BUSY low within 400 us of EN", run_time <= 400);
    $display("N0 = %0d in %0d us from EN (expected %0d), BUSY %0d clocks after por_n",
             $signed(n0), run_time, expected, busy_delay);
    n0_before = ret_n0;
    sleep(1'b1);
    check("power-down: N0, V0 kept", ret_n0 === n0_before && ret_v0 === 1'b1);

    // ---- SEL = 1 with Mhot 5 C hotter: N1, V1; N0, V0 untouched and shown
    dt_seen = 8.0;
    clear_counts();
    run(1'b1, "N1 hot");
    expected = expected_code();
    check("N1 hot: N1 pins", $signed(n1) == expected && v1 === 1'b1 && expected_valid());
    check("N1 hot: no write", we_pulses == 0 && v0we_pulses == 0);
    check("N1 hot: N0, V0 pins show the kept N0", n0 === n0_before && v0 === 1'b1);
    check("N1 hot: N1 - N0 positive", $signed(n1) - $signed(n0) > 0);
    $display("N1 = %0d at dT %0.1f (expected %0d)", $signed(n1), dt_seen, expected);
    sleep(1'b0);

    // ---- SEL = 1 with Mhot cooler than at calibration
    dt_seen = -4.0;
    clear_counts();
    run(1'b1, "N1 cold");
    expected = expected_code();
    check("N1 cold: N1 pins", $signed(n1) == expected && v1 === 1'b1);
    check("N1 cold: N1 - N0 negative", $signed(n1) - $signed(n0) < 0);
    $display("N1 = %0d at dT %0.1f (expected %0d)", $signed(n1), dt_seen, expected);
    sleep(1'b1);

    // ---- recalibration: V0 cleared at the wake, the old N0 never shown valid
    dt_seen = 2.2;
    clear_counts();
    run(1'b0, "recalibration");
    expected = expected_code();
    check("recalibration: V0 cleared before the search", v0_at_aon === 1'b0);
    check("recalibration: new N0, V0", $signed(ret_n0) == expected && ret_v0 === 1'b1
          && $signed(n0) == expected && v0 === 1'b1);
    $display("N0 = %0d at dT %0.1f (expected %0d)", $signed(n0), dt_seen, expected);
    sleep(1'b1);

    // ---- EN dropped in the middle of a recalibration (vddsw collapses)
    n0_before = ret_n0;
    sel = 1'b0;
    #(3 * PERIOD);
    wake();
    cycles(150);
    check("abort: search running, V0 latch cleared", busy === 1'b1 && aon === 1'b1 && ret_v0 === 1'b0);
    sleep(1'b1);
    check("abort: N0 kept, V0 zero", ret_n0 === n0_before && ret_v0 === 1'b0);
    #(50 * PERIOD);
    check("abort: nothing written while off", ret_n0 === n0_before && ret_v0 === 1'b0);
    clear_counts();
    run(1'b1, "after abort");
    check("after abort: N0 shown with V0 = 0", n0 === n0_before && v0 === 1'b0);
    sleep(1'b1);

    // ---- EN dropped while N0's strobe is high: V0 stays 0
    sel = 1'b0;
    dt_seen = 1.0;
    #(3 * PERIOD);
    wake();
    fork : wait_we
      @(posedge we);
      cycles(400);
    join_any
    disable wait_we;
    check("abort in write: N0 strobe seen", we === 1'b1);
    sleep(1'b0);
    check("abort in write: V0 zero", ret_v0 === 1'b0);

    // restore a valid N0
    clear_counts();
    run(1'b0, "restore");
    check("restore: N0, V0", $signed(ret_n0) == expected_code() && ret_v0 === 1'b1 && v0 === 1'b1);
    n0_before = ret_n0;
    sleep(1'b1);

    // ---- R8: SEL moved just after BUSY rises has no effect
    dt_seen = 6.0;
    sel = 1'b1;
    #(3 * PERIOD);
    clear_counts();
    wake();
    @(posedge busy);
    #20 sel = 1'b0;
    @(negedge busy);
    #(2 * PERIOD);
    check("SEL moved after BUSY rose (1 to 0): N1 run", $signed(n1) == expected_code() && v1 === 1'b1
          && we_pulses == 0 && v0we_pulses == 0 && ret_n0 === n0_before && ret_v0 === 1'b1);
    sleep(1'b1);

    sel = 1'b0;
    #(3 * PERIOD);
    clear_counts();
    wake();
    @(posedge busy);
    #20 sel = 1'b1;
    @(negedge busy);
    #(2 * PERIOD);
    check("SEL moved after BUSY rose (0 to 1): N0 run", $signed(ret_n0) == expected_code() && ret_v0 === 1'b1
          && $signed(n0) == expected_code() && n1 === 8'd0 && v1 === 1'b0 && we_pulses == 1);
    n0_before = ret_n0;
    sleep(1'b1);

    // ---- comparators stuck low (dead analog side): no store, V = 0
    dead = 1'b1;
    clear_counts();
    run(1'b0, "stuck low N0");
    check("stuck low N0: no N0 write, V0 cleared", we_pulses == 0 && ret_n0 === n0_before
          && ret_v0 === 1'b0 && v0 === 1'b0);
    sleep(1'b1);
    clear_counts();
    run(1'b1, "stuck low N1");
    check("stuck low N1: V1 zero", v1 === 1'b0);
    sleep(1'b1);
    dead = 1'b0;

    // ---- comparators stuck high: end code, invalid
    stuck_high = 1'b1;
    clear_counts();
    run(1'b1, "stuck high N1");
    check("stuck high N1: N1 = 127, V1 zero", $signed(n1) == 127 && v1 === 1'b0);
    sleep(1'b1);
    clear_counts();
    run(1'b0, "stuck high N0");
    check("stuck high N0: no N0 write, V0 zero", we_pulses == 0 && ret_n0 === n0_before && ret_v0 === 1'b0);
    sleep(1'b1);
    stuck_high = 1'b0;

    // ---- end code from a real out beyond the range
    dt_seen = 40.0;
    run(1'b1, "end code");
    check("end code: N1 = 127, V1 zero", $signed(n1) == 127 && v1 === 1'b0);
    sleep(1'b1);

    // ---- out just above vlo at the final code still reads valid
    dt_seen = (STEP * 10 - HALF_WINDOW + 0.001) / GAIN;
    run(1'b1, "near vlo");
    check("near vlo: N1 = 10, valid", $signed(n1) == 10 && v1 === 1'b1);
    sleep(1'b1);

    // ---- the same with 2 mV of comparator noise on vlo at the ninth hold, which
    // reads hi_n only: still valid
    lo_noise = 0.002;
    run(1'b1, "near vlo, noise");
    check("near vlo, noise: N1 = 10, valid", $signed(n1) == 10 && v1 === 1'b1);
    sleep(1'b1);
    lo_noise = 0.0;

    // ---- analog side dead during the last trial only: the LSB is lost and the
    // code one step off would still sit in the window, so only the dead reading
    // makes it invalid
    dt_seen = 3.0;
    n0_before = ret_n0;
    clear_counts();
    dead_last = 1'b1;
    run(1'b0, "dead in the last trial");
    dead_last = 1'b0;
    check("dead in the last trial: invalid, no N0 write, V0 zero", expected_code() % 2 != 0
          && out_at(expected_code() - 1) <= VREF + HALF_WINDOW
          && we_pulses == 0 && ret_n0 === n0_before && ret_v0 === 1'b0 && v0 === 1'b0);
    sleep(1'b1);

    // ---- slow readback (4.5 clocks): BUSY waits for V0 to read 1
    read_delay = 4500;
    clear_counts();
    run(1'b0, "slow readback");
    check("slow readback: N0, V0 pins", $signed(n0) == expected_code() && v0 === 1'b1);
    sleep(1'b1);
    read_delay = 150;

    // ---- V0's latch does not answer: the readback wait ends, no hang
    dt_seen = 3.0;
    v0_stuck = 1'b1;
    v0_stuck_value = 1'b0;
    run(1'b0, "V0 stuck at 0");
    check("V0 stuck at 0: BUSY falls, V0 pin shows the latch", busy_fell && v0 === 1'b0 && run_time <= 400);
    sleep(1'b1);
    v0_stuck_value = 1'b1;
    run(1'b0, "V0 stuck at 1");
    check("V0 stuck at 1: BUSY falls, V0 pin shows the latch", busy_fell && v0 === 1'b1
          && $signed(n0) == expected_code());
    sleep(1'b1);
    v0_stuck = 1'b0;

    // ---- RST_N in the middle of a run with EN high: all cleared, a new run follows
    sel = 1'b0;
    #(3 * PERIOD);
    wake();
    cycles(100);
    @(negedge clk);
    rst_n = 1'b0;
    #(PERIOD / 4);
    check("RST_N: latches and pins clear", ret_n0 === 8'd0 && ret_v0 === 1'b0 && busy === 1'b0
          && result_pins === 18'd0 && aon === 1'b0);
    #(3 * PERIOD);
    rst_n = 1'b1;
    started = 1'b0;
    fork : wait_rerun
      begin @(negedge busy); end
      begin cycles(400); end
    join_any
    disable wait_rerun;
    #(2 * PERIOD);
    check("RST_N: a fresh run stores N0", $signed(ret_n0) == expected_code() && ret_v0 === 1'b1 && v0 === 1'b1);
    sleep(1'b1);

    check("no result pin shown before BUSY rose or while BUSY was high", shown_early == 0);
    check("every wake began with the logic unknown", wakes > 0 && wakes_unknown == wakes);
    check("no unknown output while powered, from reset on", unknown_out == 0);
    check("ptd_ret's write protocol kept", protocol_errors == 0);
    check("BUSY never fell before V0 read back", busy_before_readback == 0);
    if (shown_early || unknown_out || protocol_errors || busy_before_readback)
      $display("monitors: %0d early pins, %0d unknown outputs, %0d protocol errors, %0d early BUSY falls",
               shown_early, unknown_out, protocol_errors, busy_before_readback);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end
endmodule
