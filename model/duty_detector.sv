// Duty detector model: the two RC sections and the clocked comparator.
// The filter is two real poles acting on u = VDD (2D - 1), stepped exactly from one event to the
// next (a change of duty or a comparator clock), so no clock waveform is simulated. At each
// rising edge of clk the comparator reads the filter's difference plus the ripple at that instant
// against its offset, whose sign follows swap, and its output changes decision_ns later.
`timescale 1ns / 1ps
module duty_detector #(
  parameter real TAU1_NS     = 7.2,
  parameter real TAU2_NS     = 7.2,
  parameter real RIPPLE_MV   = 0.0,   // differential, peak to peak
  parameter real OFFSET_MV   = 0.0,   // straight orientation
  parameter real DECISION_NS = 0.15,
  parameter real VDD         = 0.7
) (
  input  real  duty,
  input  logic clk,
  input  logic swap,
  output logic out
);
  localparam real RippleHz  = 4.0e9;
  localparam real MinHighNs = 1.0;
  localparam real Pi        = 3.14159265358979;

  real u;          // input, V
  real first;      // first section, V
  real second;     // second section, V
  real updated;    // time of the state, ns
  real clk_rose;   // ns

  initial begin
    assert (TAU1_NS > 0.0 && TAU2_NS > 0.0) else $fatal(1, "duty_detector: poles must be positive");
    assert (DECISION_NS > 0.0 && DECISION_NS <= 1.0)
      else $fatal(1, "duty_detector: decision time %f ns is outside (0, 1]", DECISION_NS);
    assert (VDD > 0.0) else $fatal(1, "duty_detector: VDD must be positive");
    assert (RIPPLE_MV >= 0.0) else $fatal(1, "duty_detector: ripple must not be negative");
    assert (OFFSET_MV > -1000.0 * VDD / 2 && OFFSET_MV < 1000.0 * VDD / 2)
      else $fatal(1, "duty_detector: offset %f mV is beyond half the supply", OFFSET_MV);
    first    = 0.0;
    second   = 0.0;
    updated  = 0.0;
    clk_rose = -1.0;
    out      = 1'bx;
  end

  // exact step of the two poles over h ns with the input held at u
  task automatic advance(input real now);
    real h, a, w, e1, e2;
    h = now - updated;
    assert (h >= 0.0) else $fatal(1, "duty_detector: time ran backwards");
    a  = first - u;
    w  = second - u;
    e1 = $exp(-h / TAU1_NS);
    e2 = $exp(-h / TAU2_NS);
    if ($abs(TAU1_NS - TAU2_NS) < 1.0e-9 * TAU1_NS)
      second = u + w * e2 + a * (h / TAU1_NS) * e1;
    else
      second = u + w * e2 + a * TAU1_NS / (TAU1_NS - TAU2_NS) * (e1 - e2);
    first   = u + a * e1;
    updated = now;
    assert ($abs(first) <= VDD && $abs(second) <= VDD)
      else $fatal(1, "duty_detector: filter state beyond the supply");
  endtask

  always @(duty) begin
    assert (duty > 0.0 && duty < 1.0) else $fatal(1, "duty_detector: duty %f is not a fraction", duty);
    advance($realtime);
    u = VDD * (2.0 * duty - 1.0);
  end

  // decision
  always @(posedge clk) begin
    real ripple_mv, offset_mv, input_mv;
    assert (!$isunknown(swap)) else $fatal(1, "duty_detector: swap unknown at a decision");
    advance($realtime);
    clk_rose  = $realtime;
    ripple_mv = RIPPLE_MV / 2.0 * $cos(2.0 * Pi * RippleHz * $realtime * 1.0e-9);
    offset_mv = swap ? -OFFSET_MV : OFFSET_MV;
    input_mv  = 1000.0 * second + ripple_mv;
    out <= #(DECISION_NS) (input_mv > offset_mv);
  end

  // comparator contract
  always @(negedge clk)
    if (clk_rose >= 0.0)
      assert ($realtime - clk_rose >= MinHighNs - 1.0e-6)
        else $fatal(1, "duty_detector: clk high for %f ns, under %f ns", $realtime - clk_rose, MinHighNs);

  always @(swap)
    assert (clk !== 1'b1) else $fatal(1, "duty_detector: swap moved while clk was high at %t", $realtime);
endmodule
