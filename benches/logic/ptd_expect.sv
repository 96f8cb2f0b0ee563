// ptd_expect: the result a search must give, from the sensor's transfer alone
// (benches/logic/ptd_sensor.sv), not from the search's algorithm.
//
// With out(N) = vref + gain*dt - step*N, the comparator lo_n reads high for every code
// with out(N) >= vlo, which are all N <= x with x = (vref + gain*dt - vlo) / step. The
// search's result is the largest such code, floor(x), held to the codes that exist:
// 127 (c = 255) when every code keeps out above vlo, -128 (c = 0, all bits cleared)
// when none does. The code is valid when it is no end code (-126..126) and the ninth
// hold's comparator hi_n reads high, that is out(N) <= vhi.
`timescale 1ns/1ps
package ptd_expect;
  function automatic int expected_code(input real vref, input real gain, input real dt,
                                       input real step, input real vlo);
    real x;
    x = (vref + gain * dt - vlo) / step;
    if (x >= 127.0) return 127;
    if (x < -127.0) return -128;
    return int'($floor(x));
  endfunction

  function automatic logic expected_valid(input int code, input real vref, input real gain,
                                          input real dt, input real step, input real vhi);
    return code >= -126 && code <= 126 && !(vref + gain * dt - step * code > vhi);
  endfunction
endpackage
