`timescale 1ns/1fs

module if_filter_model #(
  // defaults from the model bench at tt
  parameter real RC_SCALE                    = 1.0,
  parameter real REPLICA_MISMATCH            = 0.0,
  parameter real C_UNIT                      = 23.473e-15,
  parameter real FIXED_UNITS                 = 59.0,
  parameter real REPLICA_V_REF               = 1.19932,
  parameter real REPLICA_R_REP               = 77.5438e3,
  parameter real REPLICA_EXTRA_UNITS         = 0.685183,
  parameter real REPLICA_OFFSET              = 0.2102e-3,
  parameter real REPLICA_EDGE_LOW            = 0.784,
  parameter real REPLICA_EDGE_HIGH           = 0.816001,
  parameter real LOW_R_NARROW                = 23.5253e3,
  parameter real LOW_R_Q_NARROW              = 93.1214e3,
  parameter real LOW_R_IN_NARROW             = 54.4102e3,
  parameter real LOW_EXTRA_UNITS_NARROW      = 0.391895,
  parameter real LOW_GBW_NARROW              = 244.18e6,
  parameter real LOW_Q_ENHANCE_NARROW        = 9.91812,
  parameter real LOW_R_WIDE                  = 28.2154e3,
  parameter real LOW_R_Q_WIDE                = 63.7794e3,
  parameter real LOW_R_IN_WIDE               = 32.7908e3,
  parameter real LOW_EXTRA_UNITS_WIDE        = 0.357194,
  parameter real LOW_GBW_WIDE                = 178.34e6,
  parameter real LOW_Q_ENHANCE_WIDE          = 3.96798,
  parameter real HIGH_R_NARROW               = 16.0778e3,
  parameter real HIGH_R_Q_NARROW             = 59.9595e3,
  parameter real HIGH_R_IN_NARROW            = 37.0835e3,
  parameter real HIGH_EXTRA_UNITS_NARROW     = 0.70668,
  parameter real HIGH_GBW_NARROW             = 260.39e6,
  parameter real HIGH_Q_ENHANCE_NARROW       = 11.5593,
  parameter real HIGH_R_WIDE                 = 13.1893e3,
  parameter real HIGH_R_Q_WIDE               = 28.0102e3,
  parameter real HIGH_R_IN_WIDE              = 15.3532e3,
  parameter real HIGH_EXTRA_UNITS_WIDE       = 0.767898,
  parameter real HIGH_GBW_WIDE               = 171.89e6,
  parameter real HIGH_Q_ENHANCE_WIDE         = 3.92271
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       wide,
  output logic [5:0] code,
  output logic       settled,
  output real        centre
);

  logic reset, run, strobe, above, below;
  real  low_w0, low_q, low_gain, high_w0, high_q, high_gain;

  replica_model #(
    .RC_SCALE    (RC_SCALE * (1.0 + REPLICA_MISMATCH)),
    .V_REF       (REPLICA_V_REF),
    .R_REP       (REPLICA_R_REP),
    .C_UNIT      (C_UNIT),
    .FIXED_UNITS (FIXED_UNITS),
    .EXTRA_UNITS (REPLICA_EXTRA_UNITS),
    .OFFSET      (REPLICA_OFFSET),
    .EDGE_LOW    (REPLICA_EDGE_LOW),
    .EDGE_HIGH   (REPLICA_EDGE_HIGH)
  ) replica (
    .reset  (reset),
    .run    (run),
    .strobe (strobe),
    .code   (code),
    .above  (above),
    .below  (below)
  );

  tuning_ctrl ctrl (
    .CLK     (clk),
    .RST_N   (rst_n),
    .ABOVE   (above),
    .BELOW   (below),
    .CODE    (code),
    .RESET   (reset),
    .RUN     (run),
    .STROBE  (strobe),
    .SETTLED (settled)
  );

  section_model #(
    .RC_SCALE           (RC_SCALE),
    .C_UNIT             (C_UNIT),
    .FIXED_UNITS        (FIXED_UNITS),
    .R_NARROW           (LOW_R_NARROW),
    .R_Q_NARROW         (LOW_R_Q_NARROW),
    .R_IN_NARROW        (LOW_R_IN_NARROW),
    .EXTRA_UNITS_NARROW (LOW_EXTRA_UNITS_NARROW),
    .GBW_NARROW         (LOW_GBW_NARROW),
    .Q_ENHANCE_NARROW   (LOW_Q_ENHANCE_NARROW),
    .R_WIDE             (LOW_R_WIDE),
    .R_Q_WIDE           (LOW_R_Q_WIDE),
    .R_IN_WIDE          (LOW_R_IN_WIDE),
    .EXTRA_UNITS_WIDE   (LOW_EXTRA_UNITS_WIDE),
    .GBW_WIDE           (LOW_GBW_WIDE),
    .Q_ENHANCE_WIDE     (LOW_Q_ENHANCE_WIDE)
  ) biquad_low (
    .wide (wide),
    .code (code),
    .w0   (low_w0),
    .q    (low_q),
    .gain (low_gain)
  );

  section_model #(
    .RC_SCALE           (RC_SCALE),
    .C_UNIT             (C_UNIT),
    .FIXED_UNITS        (FIXED_UNITS),
    .R_NARROW           (HIGH_R_NARROW),
    .R_Q_NARROW         (HIGH_R_Q_NARROW),
    .R_IN_NARROW        (HIGH_R_IN_NARROW),
    .EXTRA_UNITS_NARROW (HIGH_EXTRA_UNITS_NARROW),
    .GBW_NARROW         (HIGH_GBW_NARROW),
    .Q_ENHANCE_NARROW   (HIGH_Q_ENHANCE_NARROW),
    .R_WIDE             (HIGH_R_WIDE),
    .R_Q_WIDE           (HIGH_R_Q_WIDE),
    .R_IN_WIDE          (HIGH_R_IN_WIDE),
    .EXTRA_UNITS_WIDE   (HIGH_EXTRA_UNITS_WIDE),
    .GBW_WIDE           (HIGH_GBW_WIDE),
    .Q_ENHANCE_WIDE     (HIGH_Q_ENHANCE_WIDE)
  ) biquad_high (
    .wide (wide),
    .code (code),
    .w0   (high_w0),
    .q    (high_q),
    .gain (high_gain)
  );

  // centre of the cascade at the code in use
  // It is found once, 1 ns after the code or the mode changes, rather than at
  // every update of the sections' figures, because each search costs a few
  // hundred evaluations of the response.
  always @(code or wide)
    #1 centre = (low_w0 > 0.0 && high_w0 > 0.0)
              ? filter_response::cascade_centre(low_w0, low_q, low_gain, high_w0, high_q, high_gain)
              : 0.0;

endmodule
