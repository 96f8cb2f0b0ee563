// ptd_sensor: behavioural model of the analog side as the logic sees it, shared by the
// logic bench (benches/logic/logic_bench.sv) and the power bench's clock count
// (benches/power_logic_count.sv).
//
// The sign chain is that of spice/ptd_sense.spice: out rises with Mhot's temperature
// (S > 0); a code N > 0 drives DAC "pos" on the Mref side and pulls out down, a code
// N < 0 drives "neg" into out and pushes it up, so
//     out = VREF + S*dT - step*N,   N = pos - neg  (ptd_search's dac_drive)
// with dT the temperature Mhot sees above Mref, its untrimmed offset included. The
// window's comparators (ptd_comp, o_n low when inp > inn) give
//     hi_n = 0 when out > vhi (xchi: inp = out, inn = vhi)
//     lo_n = 0 when out < vlo (xclo: inp = vlo, inn = out)
// and both read low while aon is low (ptd_comp holds o_n low when off).
//
// The transfer's numbers are variables, set from the parameters at time 0, which a
// bench may change between runs by hierarchical assignment (u_sensor.dt = 3.0), with
// the fault modes below. Two inputs come from the bench: dead_now forces both
// comparators low (an analog side dead for a while), and check_hold shifts vlo by
// lo_shift (a comparator error that appears only in the ninth hold); tie both low
// where not used.
`timescale 1ns/1ps
module ptd_sensor #(
  parameter real VREF = 1.65,        // V
  parameter real GAIN = 0.29,        // S, V/C
  parameter real STEP = 0.085,       // V per code at out
  parameter real HALF_WINDOW = 0.087, // d, V: vhi = VREF + d, vlo = VREF - d
  parameter real DT = 0.0            // C
) (
  input  logic       aon,
  input  logic [6:0] pos,
  input  logic [6:0] neg,
  input  logic       dead_now,
  input  logic       check_hold,
  output logic       hi_n,
  output logic       lo_n
);
  real vref = VREF;
  real gain = GAIN;
  real step = STEP;
  real vhi = VREF + HALF_WINDOW;
  real vlo = VREF - HALF_WINDOW;
  real dt = DT;
  real lo_shift = 0.0;   // V added to vlo while check_hold is high

  // fault modes of each comparator: 0 works, 1 stuck at 0, 2 stuck at 1 (its o_n pin)
  int  hi_stuck = 0;
  int  lo_stuck = 0;

  real out;

  always @* begin
    out = vref + gain * dt - step * (int'(pos) - int'(neg));
    if (aon !== 1'b1 || dead_now === 1'b1) begin
      hi_n = 1'b0;
      lo_n = 1'b0;
    end else begin
      hi_n = !(out > vhi);
      lo_n = !(out < vlo + (check_hold === 1'b1 ? lo_shift : 0.0));
    end
    if (hi_stuck == 1) hi_n = 1'b0;
    if (hi_stuck == 2) hi_n = 1'b1;
    if (lo_stuck == 1) lo_n = 1'b0;
    if (lo_stuck == 2) lo_n = 1'b1;
  end
endmodule
