// logic_bench: the self-checking bench of the gated logic (ptd_digital: ptd_seq and
// ptd_search) around the sensor model (ptd_sensor.sv), a behavioural ptd_ret and a
// model of the switched rail. benches/logic.tcl runs it on the RTL and, with GATES
// defined, on the synthesised netlists; it reads nothing inside the logic, only its
// pins, so both passes run the same checks.
//
// The rail: EN high turns vddsw on; at every wake each flop and latch of the logic
// starts unknown with por_n undefined and then low, and por_n rises once vddsw is up
// (R2). EN low drops alive_h at once and then vddsw, which leaves every flop unknown.
// ptd_ret: nine latches on VDDA, cleared by RST_N at any time; a latch follows its
// data while its strobe and alive_h are high.
//
// The expected code of each search comes from the sensor's transfer (ptd_expect.sv):
// the largest code whose output stays at or above vlo, valid when it is no end code
// and its output is at or below vhi (the ninth hold's rule). The cases:
//   - SEARCHES random searches from a fixed seed, in pairs: a calibration (SEL = 0) and
//     a run with SEL = 1 after a temperature step, each with its own sensor gain, code
//     step, window, comparator offsets and untrimmed offset; N0, V0, N1, V1 and N1 - N0
//     read at the pins;
//   - each comparator stuck low and stuck high, and both;
//   - EN dropped at each phase of a calibration: before and during the clearing of V0,
//     in the settle, the trials and the ninth hold, during N0's write and V0's, and in
//     the readback; ptd_ret then holds either the old N0 with its V0, or V0 = 0, or the
//     new N0 (V0 = 1 only over the new N0), and the next wake shows it;
//   - RST_N in power-down, alone and held through the next wake;
//   - SEL moved just after BUSY rises, and toggled through a run (R8);
//   - the pins through a recalibration (R7): nothing shown before BUSY falls, the new
//     N0 and V0 = 1 at its fall;
//   - the ninth hold with out just above vlo and the comparator reading low there
//     (finding 12), and out just below and above vhi;
//   - the last codes at either end of the range (-127 is an end code, -126 and 126
//     are not) and out beyond the range both ways;
//   - the analog side dead in the last trial, a slow readback, V0's latch stuck, RST_N
//     in the middle of a run.
// Monitors run throughout: no result pin high before BUSY rose or while it is high, no
// output unknown while the rail is up, ptd_ret's write protocol, BUSY never falling
// before V0 reads back, aon and the strobes only while BUSY is high.
//
// It prints one line per failed check, a line per random pair, "random searches = N"
// and ends with "<passed> passed, <failed> failed".
`timescale 1ns/1ps
module logic_bench;
  import ptd_expect::*;

  parameter int SEARCHES = 240;     // random searches (pairs of a calibration and a run)
  parameter int SEED = 20261224;    // of the random searches
  localparam int PERIOD = 1000;     // ns, 1 MHz

  // the sensor's nominal transfer: S at tt, an output step of 85 mV (S times 0.29 C),
  // the window's d at tt (window bench, 86.8 mV)
  localparam real VREF = 1.65;
  localparam real GAIN = 0.29;
  localparam real STEP = 0.085;
  localparam real HALF_WINDOW = 0.087;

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

  // RST_N goes straight to the logic's cells on vddsw; while the rail ramps (por_n
  // undefined) those cells are unpowered and their outputs undefined, so the logic
  // sees rst_n undefined then
  logic rst_seen;
  assign rst_seen = (por_n === 1'bx) ? 1'bx : rst_n;

  // awake: released by por_n; powered: vddsw up and por_n defined (functions, not
  // nets, so that a monitor in the same time step as a change reads the new values)
  function automatic logic awake;
    return vddsw_up && por_n === 1'b1;
  endfunction
  function automatic logic powered;
    return vddsw_up && (por_n === 1'b0 || por_n === 1'b1);
  endfunction

  // ---------------------------------------------------------------- the logic
  logic hi_n, lo_n, aon, we, v0d, v0we, busy, v0, v1;
  logic [7:0] q_read, d, n0, n1;
  logic       v0q_read;
  logic [6:0] pos, neg;

`define PTD_DIG_RST_N rst_seen
`include "ptd_digital_inst.svh"

  // Power loss: every flop and latch of ptd_seq and ptd_search goes unknown. The list
  // is written by benches/logic.tcl from the RTL (Yosys' registers) or from the
  // synthesised netlists, so no register can be left out.
  task automatic scramble;
`include "scramble.svh"
  endtask

  // ---------------------------------------------------------------- ptd_ret
  // N0's latches power up unknown, V0's cleared; an unknown strobe with alive_h high
  // leaves a latch unknown. The read path (down-shifters on vddsw) reads unknown while
  // vddsw is off.
  logic [7:0] ret_n0 = 8'bx;
  logic       ret_v0 = 1'b0;
  logic       v0_stuck = 1'b0;      // V0's latch ignores writes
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

  logic dead_last = 1'b0;   // both comparators low during the LSB's trial only

  ptd_sensor #(.VREF(VREF), .GAIN(GAIN), .STEP(STEP), .HALF_WINDOW(HALF_WINDOW)) u_sensor (
    .aon, .pos, .neg, .dead_now(dead_last && in_last_trial), .check_hold(in_check),
    .hi_n, .lo_n
  );

  task automatic nominal_sensor;
    u_sensor.gain = GAIN;
    u_sensor.step = STEP;
    u_sensor.vhi = VREF + HALF_WINDOW;
    u_sensor.vlo = VREF - HALF_WINDOW;
    u_sensor.lo_shift = 0.0;
    u_sensor.hi_stuck = 0;
    u_sensor.lo_stuck = 0;
  endtask

  // the expected result at the sensor's present settings
  function automatic int exp_code;
    return expected_code(u_sensor.vref, u_sensor.gain, u_sensor.dt, u_sensor.step, u_sensor.vlo);
  endfunction

  function automatic logic exp_valid;
    return expected_valid(exp_code(), u_sensor.vref, u_sensor.gain, u_sensor.dt, u_sensor.step,
                          u_sensor.vhi);
  endfunction

  // dt that puts out at vlo + margin with code n
  function automatic real dt_above_vlo(input int n, input real margin);
    return (u_sensor.vlo + margin - u_sensor.vref + u_sensor.step * n) / u_sensor.gain;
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

  // Monitors, sampled 3 ns off every 50 ns: the pins move on clock edges, and ptd_ret's
  // reads 50 ns or more after a strobe. (A reduction XOR against 1'bx finds unknown
  // bits: this Icarus build's $isunknown misreports a concatenation of known values.)
  logic started = 1'b0;     // BUSY has risen since the last wake
  int   shown_early = 0;    // a result pin high before BUSY rose, or while BUSY is high
  int   unknown_out = 0;    // an output unknown while the logic is powered
  int   busy_less = 0;      // aon or a strobe high while BUSY is low
  logic [17:0] result_pins;
  assign result_pins = {n0, v0, n1, v1};

  always @(posedge busy) if (awake()) started = 1'b1;

  // BUSY falls only once V0 reads back what its latch holds
  int busy_before_readback = 0;
  always @(negedge busy)
    if (awake() && rst_n === 1'b1 && v0q_read !== ret_v0) busy_before_readback++;

  initial begin
    #3;
    forever begin
      if (awake() && (!started || busy !== 1'b0) && result_pins !== 18'd0) shown_early++;
      if (powered() && ^{aon, pos, neg, d, we, v0d, v0we, busy, n0, v0, n1, v1} === 1'bx) unknown_out++;
      if (powered() && busy === 1'b0 && {aon, we, v0we} !== 3'b000) busy_less++;
      #50;
    end
  end

  // write protocol of ptd_ret: data steady a clock before, during and a clock after a
  // strobe of two clocks
  int   we_pulses = 0, v0we_pulses = 0, protocol_errors = 0;
  time  d_changed = 0, v0d_changed = 0, we_rose = 0, v0we_rose = 0;
  always @(d) d_changed = $time;
  always @(v0d) v0d_changed = $time;

  always @(we)
    if (awake() && we === 1'b1) begin
      we_rose = $time;
      we_pulses++;
      if ($time - d_changed < PERIOD) protocol_errors++;
    end else if (awake() && we === 1'b0 && we_rose > 0) begin
      if ($time - we_rose != 2 * PERIOD) protocol_errors++;
      #(PERIOD);
      if (awake() && d_changed > we_rose - PERIOD) protocol_errors++;
    end

  always @(v0we)
    if (awake() && v0we === 1'b1) begin
      v0we_rose = $time;
      v0we_pulses++;
      if ($time - v0d_changed < PERIOD) protocol_errors++;
    end else if (awake() && v0we === 1'b0 && v0we_rose > 0) begin
      if ($time - v0we_rose != 2 * PERIOD) protocol_errors++;
      #(PERIOD);
      if (awake() && v0d_changed > v0we_rose - PERIOD) protocol_errors++;
    end

  // V0's latch: cleared before the analog side turns on, and set only over a fresh N0
  logic v0_at_aon;
  logic [7:0] n0_at_v0;
  always @(posedge aon) if (awake()) v0_at_aon = ret_v0;
  always @(posedge ret_v0) n0_at_v0 = ret_n0;

  // ---------------------------------------------------------------- power and runs
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // EN rises en_phase ns after a rising edge of CLK; vddsw ramps (flops unknown, por_n
  // undefined, then low) and por_n rises por_delay ns after vddsw is up
  int  en_phase = PERIOD / 4 + 7;
  int  por_delay = 1000;
  time t_en, t_por;
  int  wakes = 0, wakes_unknown = 0;
  task automatic wake;
    clk_run = 1'b1;
    @(posedge clk);
    #(en_phase);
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
    #(por_delay);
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

  // One run: SEL set before EN, wait for BUSY to rise and fall. The pins are sampled
  // 3 ns after BUSY's fall (fall_pins) and two clocks later (the pins themselves).
  int   busy_delay, run_time, runs = 0;
  logic busy_rose, busy_fell;
  logic [17:0] fall_pins;
  task automatic run(input logic select, input string what);
    sel = select;
    #(3 * PERIOD);
    we_pulses = 0;
    v0we_pulses = 0;
    v0_at_aon = 1'bx;
    n0_at_v0 = 8'bx;
    fall_pins = 'x;
    wake();
    runs++;
    busy_rose = 1'b0;
    fork : wait_rise
      begin @(posedge busy); busy_rose = 1'b1; end
      begin cycles(10); end
    join_any
    disable wait_rise;
    busy_delay = ($time - t_por) / PERIOD;
    check({what, ": BUSY rises within 4 clocks of por_n"}, busy_rose && busy_delay <= 4);
    busy_fell = 1'b0;
    fork : wait_fall
      begin @(negedge busy); busy_fell = 1'b1; #3 fall_pins = result_pins; end
      begin cycles(400); end
    join_any
    disable wait_fall;
    busy_fell = busy_fell && (busy === 1'b0);
    run_time = ($time - t_en) / PERIOD;
    check({what, ": BUSY falls within 400 us of EN"}, busy_fell && run_time <= 400);
    #(2 * PERIOD);
  endtask

  // ---------------------------------------------------------------- random draws
  integer rng = SEED;
  function automatic real urand(input real lo, input real hi);
    return lo + (hi - lo) * (real'($unsigned($random(rng))) / 4294967296.0);
  endfunction

  // the latches' expected content, kept by the bench from the expected results
  int   exp_n0 = 0;
  logic exp_v0 = 1'b0;

  // a calibration at the sensor's present settings; checks the latches and the pins
  int   code0, code1;
  logic valid0, valid1;
  task automatic calibrate(input string what);
    code0 = exp_code();
    valid0 = exp_valid();
    run(1'b0, what);
    if (valid0) exp_n0 = code0;
    exp_v0 = valid0;
    check({what, ": V0 cleared before the search"}, v0_at_aon === 1'b0);
    check({what, ": N0 written only when valid, then V0"},
          valid0 ? (we_pulses == 1 && v0we_pulses == 2) : (we_pulses == 0 && v0we_pulses == 1));
    check({what, ": latches"}, $signed(ret_n0) == exp_n0 && ret_v0 === exp_v0);
    if (valid0) check({what, ": V0 set over the fresh N0"}, $signed(n0_at_v0) == code0);
    check({what, ": N0, V0 pins"}, $signed(n0) == exp_n0 && v0 === exp_v0);
    check({what, ": N0, V0 pins at BUSY's fall"}, fall_pins === {n0, v0, n1, v1});
    check({what, ": N1, V1 pins low"}, n1 === 8'd0 && v1 === 1'b0);
    check({what, ": analog side off"}, aon === 1'b0 && pos === 7'd0 && neg === 7'd0);
  endtask

  // a run with SEL = 1; checks N1, V1 and the kept N0, V0
  task automatic measure(input string what);
    code1 = exp_code();
    valid1 = exp_valid();
    run(1'b1, what);
    check({what, ": N1, V1 pins"}, $signed(n1) == code1 && v1 === valid1);
    check({what, ": N1, V1 pins at BUSY's fall"}, fall_pins === {n0, v0, n1, v1});
    check({what, ": no write"}, we_pulses == 0 && v0we_pulses == 0);
    check({what, ": kept N0, V0 shown"}, $signed(n0) == exp_n0 && v0 === exp_v0
          && $signed(ret_n0) == exp_n0 && ret_v0 === exp_v0);
  endtask

  // ---------------------------------------------------------------- EN dropped
  // waits for the nth event of a kind since the wake, at most 450 clocks
  localparam int EV_POR = 0, EV_BUSY_RISE = 1, EV_V0WE_RISE = 2, EV_V0WE_FALL = 3,
                 EV_AON_RISE = 4, EV_WE_RISE = 5, EV_WE_FALL = 6, EV_BUSY_FALL = 7;
  logic seen;
  task automatic wait_event(input int kind, input int nth);
    seen = 1'b0;
    fork : wait_ev
      begin
        if (kind != EV_POR)
          repeat (nth)
            case (kind)
              EV_BUSY_RISE: @(posedge busy);
              EV_V0WE_RISE: @(posedge v0we);
              EV_V0WE_FALL: @(negedge v0we);
              EV_AON_RISE: @(posedge aon);
              EV_WE_RISE: @(posedge we);
              EV_WE_FALL: @(negedge we);
              EV_BUSY_FALL: @(negedge busy);
              default: ;
            endcase
        seen = 1'b1;
      end
      begin cycles(450); end
    join_any
    disable wait_ev;
  endtask

  // What ptd_ret holds after the drop: the old N0 with its V0, V0 cleared over the old
  // N0, the new N0 with V0 still clear, or the new N0 with V0 set.
  localparam int HOLD_OLD = 0, HOLD_CLEARED = 1, HOLD_WRITTEN = 2, HOLD_SET = 3;

  // From a valid N0 at dt_old, a calibration at dt_new is cut by EN's fall `clocks`
  // rising edges and a quarter period after the event; then the latches are checked
  // and a run with SEL = 1 reads them at the pins.
  task automatic drop(input string what, input logic select, input int kind, input int nth,
                      input int clocks, input int holds, input real dt_old, input real dt_new);
    int code_old, code_new;
    nominal_sensor();
    u_sensor.dt = dt_old;
    if (!(ret_v0 === 1'b1 && $signed(ret_n0) == exp_code())) begin
      calibrate({what, ", before"});
      sleep(1'b1);
    end
    code_old = exp_code();
    u_sensor.dt = dt_new;
    code_new = exp_code();
    sel = select;
    #(3 * PERIOD);
    wake();
    wait_event(kind, nth);
    check({what, ": the event came"}, seen);
    cycles(clocks);
    #(PERIOD / 4);
    sleep(1'b1);
    case (holds)
      HOLD_OLD: begin exp_n0 = code_old; exp_v0 = 1'b1; end
      HOLD_CLEARED: begin exp_n0 = code_old; exp_v0 = 1'b0; end
      HOLD_WRITTEN: begin exp_n0 = code_new; exp_v0 = 1'b0; end
      default: begin exp_n0 = code_new; exp_v0 = 1'b1; end
    endcase
    check({what, ": ptd_ret holds what was written before EN fell"},
          $signed(ret_n0) == exp_n0 && ret_v0 === exp_v0);
    measure({what, ", next wake"});
    sleep(1'b0);
  endtask

  // ---------------------------------------------------------------- stimulus
  // a run that never ends must not hang the bench
  initial begin
    #(400_000_000);
    failed++;
    $display("FAIL watchdog: the bench did not finish in 400 ms");
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

  int   pairs;
  real  offset_c, rise_c, d_half, err;
  logic [7:0] n0_before;
  logic       v0_before;
  int   pins_shown_bad;
  int   near_codes[9] = '{10, -10, 0, 1, -1, 63, -64, 125, -125};
  int   limit_codes[3] = '{-127, -126, 126};

  initial begin
    nominal_sensor();
    // VDDA and VDDD up, RST_N released with EN low
    #1 rst_n = 1'b0;
    #(2 * PERIOD);
    rst_n = 1'b1;
    #(2 * PERIOD);
    check("reset: ptd_ret cleared", ret_n0 === 8'd0 && ret_v0 === 1'b0);
    exp_n0 = 0;
    exp_v0 = 1'b0;

    // ---- the nominal sensor: a calibration, Mhot 5 C hotter, then cooler
    u_sensor.dt = 3.0;
    calibrate("N0 nominal");
    check("N0 nominal: N0 = 11, valid", code0 == 11 && valid0 && run_time <= 400);
    $display("N0 = %0d in %0d us from EN (expected %0d), BUSY %0d clocks after por_n",
             $signed(n0), run_time, code0, busy_delay);
    sleep(1'b1);
    u_sensor.dt = 8.0;
    measure("N1 hot");
    check("N1 hot: N1 - N0 = 17 at the pins", $signed(n1) - $signed(n0) == 17);
    sleep(1'b0);
    u_sensor.dt = -4.0;
    measure("N1 cold");
    check("N1 cold: N1 - N0 = -24 at the pins", $signed(n1) - $signed(n0) == -24);
    sleep(1'b1);

    // ---- random searches in pairs: each its own sensor, offset and step
    pairs = SEARCHES / 2;
    for (int k = 0; k < pairs; k++) begin
      string name;
      name = $sformatf("pair %0d", k);
      u_sensor.gain = urand(0.25, 0.35);
      u_sensor.step = urand(0.06, 0.11);
      // one pair in four with a window narrower than a code step (comparator errors
      // beyond the design's), so that the ninth hold's hi_n often decides
      d_half = (k % 4 == 3) ? urand(0.02, 0.045) : urand(0.06, 0.12);
      err = (k % 4 == 3) ? 0.01 : 0.02;
      u_sensor.vhi = VREF + d_half + urand(-err, err);
      u_sensor.vlo = VREF - d_half + urand(-err, err);
      u_sensor.lo_shift = urand(-0.005, 0.005);
      offset_c = urand(-4.0, 4.0);
      // one pair in eight steps far enough for an end code
      rise_c = (k % 8 == 7) ? (k % 16 == 7 ? urand(30.0, 60.0) : urand(-60.0, -30.0))
                            : urand(-20.0, 20.0);
      en_phase = int'(urand(1.0, 998.0));
      por_delay = int'(urand(500.0, 8000.0));
      read_delay = int'(urand(50.0, 2500.0));
      u_sensor.dt = offset_c + urand(-5.0, 5.0);
      calibrate({name, " N0"});
      sleep(k % 2);
      u_sensor.dt = u_sensor.dt + rise_c;
      measure({name, " N1"});
      if (valid0 && valid1)
        check({name, ": N1 - N0 at the pins"}, $signed(n1) - $signed(n0) == code1 - code0);
      $display("%s: N0 %0d V0 %0d, N1 %0d V1 %0d (expected %0d %0d, %0d %0d)", name,
               $signed(n0), v0, $signed(n1), v1, exp_n0, exp_v0, code1, valid1);
      sleep(k % 3 != 0);
    end
    $display("random searches = %0d", 2 * pairs);
    nominal_sensor();
    en_phase = PERIOD / 4 + 7;
    por_delay = 1000;
    read_delay = 150;

    // ---- comparators stuck: each alone at 0 and at 1, then both
    u_sensor.dt = 2.0;
    calibrate("before the stuck comparators");
    sleep(1'b1);
    // hi_n stuck low ("out above the window"): the code as ever, never valid
    u_sensor.hi_stuck = 1;
    code1 = exp_code();
    run(1'b1, "hi_n stuck low, SEL 1");
    check("hi_n stuck low, SEL 1: N1 as the window gives, V1 = 0", $signed(n1) == code1 && v1 === 1'b0);
    sleep(1'b1);
    run(1'b0, "hi_n stuck low, SEL 0");
    check("hi_n stuck low, SEL 0: no N0 write, V0 = 0", we_pulses == 0 && $signed(ret_n0) == exp_n0
          && ret_v0 === 1'b0 && v0 === 1'b0 && $signed(n0) == exp_n0);
    exp_v0 = 1'b0;
    sleep(1'b1);
    u_sensor.hi_stuck = 0;
    calibrate("restore");
    sleep(1'b1);
    // hi_n stuck high: lo_n alone decides, a code inside the range stays valid
    u_sensor.hi_stuck = 2;
    code1 = exp_code();
    run(1'b1, "hi_n stuck high");
    check("hi_n stuck high: N1 and V1 as lo_n gives", $signed(n1) == code1 && v1 === 1'b1);
    sleep(1'b1);
    u_sensor.hi_stuck = 0;
    // lo_n stuck low: every bit cleared, c = 0, N = -128, invalid
    u_sensor.lo_stuck = 1;
    run(1'b1, "lo_n stuck low, SEL 1");
    check("lo_n stuck low, SEL 1: N1 = -128, V1 = 0", $signed(n1) == -128 && v1 === 1'b0);
    sleep(1'b1);
    run(1'b0, "lo_n stuck low, SEL 0");
    check("lo_n stuck low, SEL 0: no N0 write, V0 = 0", we_pulses == 0 && $signed(ret_n0) == exp_n0
          && ret_v0 === 1'b0 && v0 === 1'b0);
    exp_v0 = 1'b0;
    sleep(1'b1);
    u_sensor.lo_stuck = 0;
    calibrate("restore");
    sleep(1'b1);
    // lo_n stuck high: every bit kept, c = 255, N = 127, invalid
    u_sensor.lo_stuck = 2;
    run(1'b1, "lo_n stuck high, SEL 1");
    check("lo_n stuck high, SEL 1: N1 = 127, V1 = 0", $signed(n1) == 127 && v1 === 1'b0);
    sleep(1'b1);
    run(1'b0, "lo_n stuck high, SEL 0");
    check("lo_n stuck high, SEL 0: no N0 write, V0 = 0", we_pulses == 0 && $signed(ret_n0) == exp_n0
          && ret_v0 === 1'b0 && v0 === 1'b0);
    exp_v0 = 1'b0;
    sleep(1'b1);
    u_sensor.lo_stuck = 0;
    calibrate("restore");
    sleep(1'b1);
    // both low (a dead analog side): no store, V = 0
    u_sensor.hi_stuck = 1;
    u_sensor.lo_stuck = 1;
    run(1'b1, "both stuck low, SEL 1");
    check("both stuck low, SEL 1: V1 = 0", v1 === 1'b0);
    sleep(1'b1);
    run(1'b0, "both stuck low, SEL 0");
    check("both stuck low, SEL 0: no N0 write, V0 = 0", we_pulses == 0 && $signed(ret_n0) == exp_n0
          && ret_v0 === 1'b0 && v0 === 1'b0 && $signed(n0) == exp_n0);
    exp_v0 = 1'b0;
    sleep(1'b1);
    // both high: an end code, invalid
    u_sensor.hi_stuck = 2;
    u_sensor.lo_stuck = 2;
    run(1'b1, "both stuck high, SEL 1");
    check("both stuck high, SEL 1: N1 = 127, V1 = 0", $signed(n1) == 127 && v1 === 1'b0);
    sleep(1'b1);
    u_sensor.hi_stuck = 0;
    u_sensor.lo_stuck = 0;
    calibrate("restore");
    sleep(1'b1);
    u_sensor.hi_stuck = 2;
    u_sensor.lo_stuck = 2;
    run(1'b0, "both stuck high, SEL 0");
    check("both stuck high, SEL 0: no N0 write, V0 = 0", we_pulses == 0 && $signed(ret_n0) == exp_n0
          && ret_v0 === 1'b0 && v0 === 1'b0);
    exp_v0 = 1'b0;
    sleep(1'b1);
    nominal_sensor();

    // ---- EN dropped at each phase of a calibration (N0 from 3 C, new one at -2 C)
    drop("drop after por_n", 1'b0, EV_POR, 1, 0, HOLD_OLD, 3.0, -2.0);
    drop("drop at BUSY's rise", 1'b0, EV_BUSY_RISE, 1, 0, HOLD_OLD, 3.0, -2.0);
    drop("drop in V0's clearing strobe", 1'b0, EV_V0WE_RISE, 1, 0, HOLD_CLEARED, 3.0, -2.0);
    drop("drop after V0's clearing strobe", 1'b0, EV_V0WE_FALL, 1, 0, HOLD_CLEARED, 3.0, -2.0);
    drop("drop at the settle", 1'b0, EV_AON_RISE, 1, 0, HOLD_CLEARED, 3.0, -2.0);
    drop("drop in the first trial", 1'b0, EV_AON_RISE, 1, 24 + 5, HOLD_CLEARED, 3.0, -2.0);
    drop("drop in the fourth trial", 1'b0, EV_AON_RISE, 1, 24 + 3 * 32 + 31, HOLD_CLEARED, 3.0, -2.0);
    drop("drop in the last trial", 1'b0, EV_AON_RISE, 1, 24 + 7 * 32 + 16, HOLD_CLEARED, 3.0, -2.0);
    drop("drop in the ninth hold", 1'b0, EV_AON_RISE, 1, 24 + 8 * 32 + 30, HOLD_CLEARED, 3.0, -2.0);
    drop("drop in N0's strobe, first clock", 1'b0, EV_WE_RISE, 1, 0, HOLD_WRITTEN, 3.0, -2.0);
    drop("drop in N0's strobe, second clock", 1'b0, EV_WE_RISE, 1, 1, HOLD_WRITTEN, 3.0, -2.0);
    drop("drop after N0's strobe", 1'b0, EV_WE_FALL, 1, 0, HOLD_WRITTEN, 3.0, -2.0);
    drop("drop in V0's setting strobe, first clock", 1'b0, EV_V0WE_RISE, 2, 0, HOLD_SET, 3.0, -2.0);
    drop("drop in V0's setting strobe, second clock", 1'b0, EV_V0WE_RISE, 2, 1, HOLD_SET, 3.0, -2.0);
    drop("drop in the readback", 1'b0, EV_V0WE_FALL, 2, 1, HOLD_SET, 3.0, -2.0);
    drop("drop after BUSY's fall", 1'b0, EV_BUSY_FALL, 1, 0, HOLD_SET, 3.0, -2.0);
    drop("drop in a SEL = 1 search", 1'b1, EV_AON_RISE, 1, 100, HOLD_OLD, 3.0, -2.0);
    drop("drop at a SEL = 1 BUSY's rise", 1'b1, EV_BUSY_RISE, 1, 0, HOLD_OLD, 3.0, -2.0);

    // ---- RST_N in power-down, CLK stopped: the latches clear, the next wake reads them
    u_sensor.dt = 3.0;
    calibrate("before RST_N in power-down");
    sleep(1'b1);
    rst_n = 1'b0;
    #(2 * PERIOD);
    rst_n = 1'b1;
    #(2 * PERIOD);
    exp_n0 = 0;
    exp_v0 = 1'b0;
    check("RST_N in power-down: ptd_ret cleared", ret_n0 === 8'd0 && ret_v0 === 1'b0);
    u_sensor.dt = 5.0;
    measure("after RST_N in power-down");
    sleep(1'b0);
    // RST_N low in power-down with CLK running and held through the wake: the logic
    // stays in reset, nothing is written or shown, then a calibration follows
    u_sensor.dt = 1.0;
    calibrate("before RST_N through a wake");
    sleep(1'b0);
    rst_n = 1'b0;
    #(5 * PERIOD);
    sel = 1'b0;
    we_pulses = 0;
    v0we_pulses = 0;
    wake();
    cycles(20);
    check("RST_N through a wake: held in reset", busy === 1'b0 && aon === 1'b0 && we_pulses == 0
          && v0we_pulses == 0 && result_pins === 18'd0 && ret_n0 === 8'd0 && ret_v0 === 1'b0);
    @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
    started = 1'b0;
    code0 = exp_code();
    fork : wait_release
      begin @(posedge busy); @(negedge busy); end
      begin cycles(420); end
    join_any
    disable wait_release;
    #(2 * PERIOD);
    exp_n0 = code0;
    exp_v0 = 1'b1;
    check("RST_N through a wake: a calibration follows its release", $signed(ret_n0) == code0
          && ret_v0 === 1'b1 && $signed(n0) == code0 && v0 === 1'b1 && busy === 1'b0);
    sleep(1'b1);

    // ---- R8: SEL moved just after BUSY rises has no effect
    u_sensor.dt = 6.0;
    n0_before = ret_n0;
    sel = 1'b1;
    #(3 * PERIOD);
    we_pulses = 0;
    v0we_pulses = 0;
    wake();
    @(posedge busy);
    #20 sel = 1'b0;
    @(negedge busy);
    #(2 * PERIOD);
    check("SEL moved after BUSY rose (1 to 0): an N1 run", $signed(n1) == exp_code() && v1 === 1'b1
          && we_pulses == 0 && v0we_pulses == 0 && ret_n0 === n0_before && ret_v0 === 1'b1
          && $signed(n0) == exp_n0 && v0 === 1'b1);
    sleep(1'b1);
    sel = 1'b0;
    #(3 * PERIOD);
    we_pulses = 0;
    wake();
    @(posedge busy);
    #20 sel = 1'b1;
    @(negedge busy);
    #(2 * PERIOD);
    exp_n0 = exp_code();
    check("SEL moved after BUSY rose (0 to 1): an N0 run", $signed(ret_n0) == exp_n0 && ret_v0 === 1'b1
          && $signed(n0) == exp_n0 && v0 === 1'b1 && n1 === 8'd0 && v1 === 1'b0 && we_pulses == 1);
    sleep(1'b1);
    // SEL toggled on every clock from BUSY's rise to its fall, from each start
    for (int s = 0; s < 2; s++) begin
      u_sensor.dt = (s == 0) ? -7.0 : 4.5;
      sel = s[0];
      #(3 * PERIOD);
      we_pulses = 0;
      wake();
      @(posedge busy);
      fork : toggle
        forever begin #(PERIOD / 2 + 13) sel = ~sel; end
        @(negedge busy);
      join_any
      disable toggle;
      #(2 * PERIOD);
      if (s == 0)
        check("SEL toggled after BUSY rose from 0: an N0 run", $signed(ret_n0) == exp_code()
              && ret_v0 === 1'b1 && $signed(n0) == exp_code() && v0 === 1'b1 && n1 === 8'd0 && we_pulses == 1);
      else
        check("SEL toggled after BUSY rose from 1: an N1 run", $signed(n1) == exp_code() && v1 === 1'b1
              && we_pulses == 0 && $signed(n0) == exp_n0);
      if (s == 0) exp_n0 = exp_code();
      sleep(1'b1);
    end

    // ---- R7: the pins through a recalibration, sampled every 50 ns from EN's rise to
    // BUSY's fall: nothing shown, then the new N0 and V0 = 1 at BUSY's fall; once with a
    // readback of 3.5 clocks
    for (int s = 0; s < 2; s++) begin
      read_delay = (s == 0) ? 150 : 3500;
      u_sensor.dt = (s == 0) ? 9.0 : -3.0;
      n0_before = ret_n0;
      v0_before = ret_v0;
      check("recalibration: an old valid N0 that differs from the new", v0_before === 1'b1
            && $signed(n0_before) != exp_code());
      pins_shown_bad = 0;
      fork : watch
        forever begin
          #50;
          if (awake() && (busy !== 1'b0 || !started) && result_pins !== 18'd0) pins_shown_bad++;
        end
        calibrate($sformatf("recalibration %0d", s));
      join_any
      disable watch;
      check("recalibration: no pin shown from EN's rise to BUSY's fall", pins_shown_bad == 0);
      check("recalibration: the new N0 and V0 at BUSY's fall", fall_pins[17:9] == {exp_n0[7:0], 1'b1}
            && fall_pins[8:0] == 9'd0 && exp_n0 == code0);
      sleep(1'b1);
    end
    read_delay = 150;

    // ---- finding 12: out just above vlo at the final code, with the lo comparator
    // reading 5 mV higher in the ninth hold (so it reads low there): still valid
    u_sensor.lo_shift = 0.005;
    foreach (near_codes[i]) begin
      int n;
      n = near_codes[i];
      u_sensor.dt = dt_above_vlo(n, (i % 2) ? 0.0005 : 0.002);
      check($sformatf("near vlo %0d: the expected code", n), exp_code() == n && exp_valid());
      measure($sformatf("near vlo %0d", n));
      sleep(1'b1);
    end
    // the last codes at either end: -126 and 126 valid, -127 (c = 1) an end code
    u_sensor.lo_shift = 0.0;
    foreach (limit_codes[i]) begin
      int n;
      n = limit_codes[i];
      u_sensor.dt = dt_above_vlo(n, 0.001);
      check($sformatf("limit code %0d: the expected code", n), exp_code() == n && exp_valid() == (n != -127));
      measure($sformatf("limit code %0d", n));
      sleep(1'b1);
    end
    u_sensor.lo_shift = 0.005;
    u_sensor.dt = dt_above_vlo(-20, 0.001);
    calibrate("near vlo, calibration");
    check("near vlo, calibration: N0 = -20, valid", exp_n0 == -20 && exp_v0 === 1'b1);
    sleep(1'b1);
    // out just below and just above vhi at the final code (a step wider than the window)
    u_sensor.lo_shift = 0.0;
    u_sensor.step = 0.2;
    u_sensor.dt = dt_above_vlo(30, 2 * HALF_WINDOW - 0.001);
    check("just below vhi: the expected code", exp_code() == 30 && exp_valid());
    measure("just below vhi");
    sleep(1'b1);
    u_sensor.dt = dt_above_vlo(30, 2 * HALF_WINDOW + 0.001);
    check("just above vhi: the expected code", exp_code() == 30 && !exp_valid());
    measure("just above vhi");
    sleep(1'b1);
    nominal_sensor();

    // ---- end code from a real out beyond the range
    u_sensor.dt = 40.0;
    measure("end code high");
    check("end code high: N1 = 127", $signed(n1) == 127);
    sleep(1'b1);
    u_sensor.dt = -40.0;
    measure("end code low");
    check("end code low: N1 = -128", $signed(n1) == -128);
    sleep(1'b1);

    // ---- analog side dead during the last trial only: the LSB is lost and the code
    // one step off would still sit in the window, so only the dead reading makes it
    // invalid
    u_sensor.dt = 3.0;
    calibrate("before the dead last trial");
    sleep(1'b1);
    n0_before = ret_n0;
    dead_last = 1'b1;
    run(1'b0, "dead in the last trial");
    dead_last = 1'b0;
    check("dead in the last trial: a case where the lost LSB alone would pass", exp_code() % 2 != 0
          && !(VREF + GAIN * u_sensor.dt - STEP * (exp_code() - 1) > u_sensor.vhi));
    check("dead in the last trial: invalid, no N0 write, V0 = 0",
          we_pulses == 0 && ret_n0 === n0_before && ret_v0 === 1'b0 && v0 === 1'b0);
    exp_v0 = 1'b0;
    sleep(1'b1);

    // ---- slow readback (4.5 clocks): BUSY waits for V0 to read 1
    read_delay = 4500;
    calibrate("slow readback");
    sleep(1'b1);
    read_delay = 150;

    // ---- V0's latch does not answer: the readback wait ends, no hang
    v0_stuck = 1'b1;
    v0_stuck_value = 1'b0;
    run(1'b0, "V0 stuck at 0");
    check("V0 stuck at 0: BUSY falls, V0 pin shows the latch", busy_fell && v0 === 1'b0);
    sleep(1'b1);
    v0_stuck_value = 1'b1;
    run(1'b0, "V0 stuck at 1");
    check("V0 stuck at 1: BUSY falls, V0 pin shows the latch", busy_fell && v0 === 1'b1
          && $signed(n0) == exp_code());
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
    check("RST_N in a run: latches and pins clear", ret_n0 === 8'd0 && ret_v0 === 1'b0 && busy === 1'b0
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
    check("RST_N in a run: a fresh run stores N0", $signed(ret_n0) == exp_code() && ret_v0 === 1'b1
          && v0 === 1'b1);
    sleep(1'b1);

    // ---- monitors
    check("no result pin shown before BUSY rose or while BUSY was high", shown_early == 0);
    check("every wake began with the logic unknown", wakes > 0 && wakes_unknown == wakes);
    check("no unknown output while powered, from reset on", unknown_out == 0);
    check("aon and the strobes only while BUSY is high", busy_less == 0);
    check("ptd_ret's write protocol kept", protocol_errors == 0);
    check("BUSY never fell before V0 read back", busy_before_readback == 0);
    $display("monitors: %0d early pins, %0d unknown outputs, %0d outside BUSY, %0d protocol errors, %0d early BUSY falls",
             shown_early, unknown_out, busy_less, protocol_errors, busy_before_readback);
    $display("runs = %0d, wakes = %0d", runs, wakes);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end
endmodule
