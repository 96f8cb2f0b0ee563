// ptd_core: the sensor core as the search sees it, with the window and both comparators.
// Every parameter comes from a block simulation of the extracted core at the corner
// (benches/model.tcl); the defaults are placeholders of the right order only.
`include "disciplines.vams"
`include "constants.vams"

module ptd_core(out, vref, hi_n, lo_n, p6, p5, p4, p3, p2, p1, p0, m6, m5, m4, m3, m2, m1, m0);
  inout out, vref;
  output hi_n, lo_n;
  input p6, p5, p4, p3, p2, p1, p0, m6, m5, m4, m3, m2, m1, m0;
  electrical out, vref, hi_n, lo_n;
  electrical p6, p5, p4, p3, p2, p1, p0, m6, m5, m4, m3, m2, m1, m0;

  // transducers: temperature offsets of Mhot and Mref (K)
  (*type="instance"*) parameter real dta_hot = 0.0;
  (*type="instance"*) parameter real dta_ref = 0.0;

  // pair: tail current, tanh scale 2 n Ut / |dVGS/dT| (K) and its own offset (K)
  parameter real itail = 2e-6 from (0:inf);
  parameter real tw = 10.0 from (0:inf);
  parameter real toff = 0.0;

  // mirrors: gain from the pair's difference to out, and their own offset current
  parameter real km = 6.0;
  parameter real ios = 0.0;

  // out: RL with the cascodes' output resistance to VREF, and the node's capacitance
  parameter real rout = 300e3 from (0:inf);
  parameter real cout = 10e-12 from (0:inf);

  // DACs: each bit's current at out (pos pulls out down, neg pushes it up)
  parameter real wp0 = 20e-9, wp1 = 40e-9, wp2 = 80e-9, wp3 = 160e-9;
  parameter real wp4 = 320e-9, wp5 = 640e-9, wp6 = 1280e-9;
  parameter real wn0 = 20e-9, wn1 = 40e-9, wn2 = 80e-9, wn3 = 160e-9;
  parameter real wn4 = 320e-9, wn5 = 640e-9, wn6 = 1280e-9;

  // window half-widths about VREF and the comparators' own offsets, referred to out
  parameter real d_hi = 0.09 from (0:inf);
  parameter real d_lo = 0.09 from (0:inf);
  parameter real vos_hi = 0.0;
  parameter real vos_lo = 0.0;
  parameter real vw = 1e-3 from (0:inf);

  // bias: I_B = n Ut ln K / RB, measured at tmeas (C); RB's linear coefficient (1/K)
  parameter real tmeas = 27.0;
  parameter real tcr = -2.3e-3;

  // logic levels of the code bits and of hi_n, lo_n
  parameter real vddd = 1.2 from (0:inf);

  real t0, t, bias, dt, dI, ipos, ineg, isig, vo, thr_lo, thr_hi;

  // a code bit as the DAC switch sees it
  analog function real level;
    input v, vl;
    real v, vl;
    level = 0.5 * (1.0 + tanh((v - 0.5 * vl) / (0.05 * vl)));
  endfunction

  analog begin
    // bias current's temperature law: ln K and n fixed, Ut ~ T, RB ~ 1 + tcr (T - tmeas)
    t0 = tmeas + `P_CELSIUS0;
    t = $temperature;
    bias = (t / t0) / (1.0 + tcr * (t - t0));

    // pair: difference of the weak-inversion currents
    dt = dta_hot - dta_ref;
    dI = bias * itail * tanh((dt - toff) / (tw * t / t0));

    // both DACs, bits as driven by the search
    ipos = bias * (wp6 * level(V(p6), vddd) + wp5 * level(V(p5), vddd) + wp4 * level(V(p4), vddd)
         + wp3 * level(V(p3), vddd) + wp2 * level(V(p2), vddd) + wp1 * level(V(p1), vddd)
         + wp0 * level(V(p0), vddd));
    ineg = bias * (wn6 * level(V(m6), vddd) + wn5 * level(V(m5), vddd) + wn4 * level(V(m4), vddd)
         + wn3 * level(V(m3), vddd) + wn2 * level(V(m2), vddd) + wn1 * level(V(m1), vddd)
         + wn0 * level(V(m0), vddd));

    // out: mirrored difference and the DACs into RL, with the node's pole
    isig = km * dI + bias * ios - ipos + ineg;
    vo = V(out, vref);
    I(out, vref) <+ vo / rout + ddt(cout * vo) - isig;

    // window d = I_B Rw, proportional to T; comparators as steep tanh
    thr_hi = d_hi * t / t0 + vos_hi;
    thr_lo = -d_lo * t / t0 + vos_lo;
    V(hi_n) <+ 0.5 * vddd * (1.0 - tanh((vo - thr_hi) / vw));
    V(lo_n) <+ 0.5 * vddd * (1.0 + tanh((vo - thr_lo) / vw));
  end
endmodule
