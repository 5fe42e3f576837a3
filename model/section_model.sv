`timescale 1ns/1fs

module section_model #(
  // defaults are biquad_low at tt, from the model bench
  parameter real RC_SCALE           = 1.0,
  parameter real C_UNIT             = 23.473e-15,
  parameter real FIXED_UNITS        = 59.0,
  parameter real R_NARROW           = 23.5253e3,
  parameter real R_Q_NARROW         = 93.1214e3,
  parameter real R_IN_NARROW        = 54.4102e3,
  parameter real EXTRA_UNITS_NARROW = 0.391895,
  parameter real GBW_NARROW         = 244.18e6,
  parameter real Q_ENHANCE_NARROW   = 9.91812,
  parameter real R_WIDE             = 28.2154e3,
  parameter real R_Q_WIDE           = 63.7794e3,
  parameter real R_IN_WIDE          = 32.7908e3,
  parameter real EXTRA_UNITS_WIDE   = 0.357194,
  parameter real GBW_WIDE           = 178.34e6,
  parameter real Q_ENHANCE_WIDE     = 3.96798
) (
  input  logic       wide,
  input  logic [5:0] code,
  output real        w0,
  output real        q,
  output real        gain
);

  localparam real PI = 3.14159265358979323846;

  real r, r_q, r_in, extra_units, gbw, q_enhance;
  real ideal_w0, shift;

  // mode switches pick the resistor segments
  assign r           = wide ? R_WIDE : R_NARROW;
  assign r_q         = wide ? R_Q_WIDE : R_Q_NARROW;
  assign r_in        = wide ? R_IN_WIDE : R_IN_NARROW;
  assign extra_units = wide ? EXTRA_UNITS_WIDE : EXTRA_UNITS_NARROW;
  assign gbw         = wide ? GBW_WIDE : GBW_NARROW;
  assign q_enhance   = wide ? Q_ENHANCE_WIDE : Q_ENHANCE_NARROW;

  // two integrators of R and C(code) in a loop, the lossy one damped by R_Q
  // The op-amps' finite GBW lowers w0 in proportion to w0/GBW. Their bias
  // is constant-gm with MIM Miller capacitors, so GBW scales with 1/RC.
  assign ideal_w0 = 1.0 / (RC_SCALE * r * C_UNIT * (FIXED_UNITS + extra_units + code));
  assign shift    = ideal_w0 * RC_SCALE / (2.0 * PI * gbw);
  assign w0       = ideal_w0 * (1.0 - shift);
  assign q        = r_q / r * (1.0 + q_enhance * shift);
  assign gain     = q * r / r_in;

endmodule
