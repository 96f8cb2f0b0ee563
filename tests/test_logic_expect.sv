// Unit test of the logic bench's expected result (benches/logic/ptd_expect.sv): known
// answers at the nominal transfer, the sign of dT, a halved step and a doubled gain
// (a factor of 2 each), both end codes and the codes next to them, the window's rule with
// vlo and vhi not swapped, and 2,000 random transfers against the plain definition (the
// largest code from -127 to 127 whose out stays at or above vlo, else -128). Run by
// tests/test_logic.tcl; ends with "<passed> passed, <failed> failed".
`timescale 1ns/1ps
module test_logic_expect;
  import ptd_expect::*;

  localparam real VREF = 1.65;
  int passed = 0, failed = 0;

  task automatic check(input string what, input logic ok);
    if (ok === 1'b1) passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  function automatic int code(input real gain, input real dt, input real step, input real d);
    return expected_code(VREF, gain, dt, step, VREF - d);
  endfunction

  // the plain definition, by trying every code
  function automatic int by_trial(input real gain, input real dt, input real step, input real vlo);
    int best = -128;
    for (int n = -127; n <= 127; n++)
      if (VREF + gain * dt - step * n >= vlo) best = n;
    return best;
  endfunction

  integer rng = 7;
  function automatic real urand(input real lo, input real hi);
    return lo + (hi - lo) * (real'($unsigned($random(rng))) / 4294967296.0);
  endfunction

  initial begin
    int n, m;
    real g, t, s, lo, hi;
    // nominal: S 0.29 V/C, 85 mV a code, d 87 mV: N = floor((0.29 dT + 0.087) / 0.085)
    check("dT 3 C gives 11", code(0.29, 3.0, 0.085, 0.087) == 11);
    check("dT 8 C gives 28", code(0.29, 8.0, 0.085, 0.087) == 28);
    check("dT 0 gives 1", code(0.29, 0.0, 0.085, 0.087) == 1);
    check("dT -3 C gives -10 (sign)", code(0.29, -3.0, 0.085, 0.087) == -10);
    check("dT -4 C gives -13", code(0.29, -4.0, 0.085, 0.087) == -13);
    // a factor of 2 in the step or the gain
    check("half the step: dT 3 C gives 22", code(0.29, 3.0, 0.0425, 0.087) == 22);
    check("twice the gain: dT 3 C gives 21", code(0.58, 3.0, 0.085, 0.087) == 21);
    // ends: every code above vlo gives 127, none gives -128; the codes next to them
    check("dT 40 C gives 127", code(0.29, 40.0, 0.085, 0.087) == 127);
    check("dT -40 C gives -128", code(0.29, -40.0, 0.085, 0.087) == -128);
    // x = -126.5 and -127.5 codes: dT = (x * step - d) / S
    check("x = -126.5 gives -127", code(0.29, (-126.5 * 0.085 - 0.087) / 0.29, 0.085, 0.087) == -127);
    check("x = -127.5 gives -128", code(0.29, (-127.5 * 0.085 - 0.087) / 0.29, 0.085, 0.087) == -128);
    check("x = 126.5 gives 126", code(0.29, (126.5 * 0.085 - 0.087) / 0.29, 0.085, 0.087) == 126);
    check("x = 127.5 gives 127", code(0.29, (127.5 * 0.085 - 0.087) / 0.29, 0.085, 0.087) == 127);
    // validity: out(11) at dT 3 C is 1.585 V; vhi 1.737 V takes it, 1.58 V does not
    check("N 11 inside the window is valid", expected_valid(11, VREF, 0.29, 3.0, 0.085, VREF + 0.087));
    check("N 11 above vhi 1.58 V is invalid", !expected_valid(11, VREF, 0.29, 3.0, 0.085, 1.58));
    check("vlo given as vhi makes it invalid (no swap)", !expected_valid(11, VREF, 0.29, 3.0, 0.085, VREF - 0.087));
    check("end codes are never valid", !expected_valid(127, VREF, 0.29, 40.0, 0.085, 9.9)
          && !expected_valid(-128, VREF, 0.29, -40.0, 0.085, 9.9)
          && !expected_valid(-127, VREF, 0.29, -37.0, 0.085, 9.9));
    check("-126 and 126 can be valid", expected_valid(-126, VREF, 0.29, -37.0, 0.085, 9.9)
          && expected_valid(126, VREF, 0.29, 37.0, 0.085, 9.9));
    // random transfers against the definition
    m = 0;
    for (int k = 0; k < 2000; k++) begin
      g = urand(0.2, 0.4);
      t = urand(-60.0, 60.0);
      s = urand(0.04, 0.2);
      lo = VREF - urand(0.0, 0.15);
      n = expected_code(VREF, g, t, s, lo);
      if (n != by_trial(g, t, s, lo)) begin
        m++;
        if (m < 5) $display("random %0d: %0d against %0d by trial", k, n, by_trial(g, t, s, lo));
      end
    end
    check("2000 random transfers agree with the definition", m == 0);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end
endmodule
