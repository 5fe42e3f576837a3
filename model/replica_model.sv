`timescale 1ns/1fs

module replica_model #(
  // defaults from the model bench at tt
  parameter real RC_SCALE    = 1.0,
  parameter real V_REF       = 1.19932,
  parameter real R_REP       = 77.5438e3,
  parameter real C_UNIT      = 23.473e-15,
  parameter real FIXED_UNITS = 59.0,
  parameter real EXTRA_UNITS = 0.685183,
  parameter real OFFSET      = 0.2102e-3,
  parameter real EDGE_LOW    = 0.784,
  parameter real EDGE_HIGH   = 0.816001
) (
  input  logic       reset,
  input  logic       run,
  input  logic       strobe,
  input  logic [5:0] code,
  output logic       above,
  output logic       below
);

  real step = 0.0;
  real rate = 0.0;
  real since = 0.0;

  // step slope with the reference across R_REP into C(code)
  function automatic real slope(input logic [5:0] setting);
    real capacitance;
    capacitance = C_UNIT * (FIXED_UNITS + EXTRA_UNITS + setting);
    return V_REF / (RC_SCALE * R_REP * capacitance);
  endfunction

  task automatic advance;
    step = step + rate * ($realtime - since) * 1.0e-9;
    since = $realtime;
  endtask

  // integration
  always @(reset or run or code) begin
    advance();
    rate = (run && !reset) ? slope(code) : 0.0;
    if (reset)
      step = 0.0;
  end

  // window decision
  initial begin
    above = 1'b0;
    below = 1'b0;
  end

  always @(posedge strobe) begin
    advance();
    above = step + OFFSET > EDGE_HIGH * V_REF;
    below = step + OFFSET < EDGE_LOW * V_REF;
  end

endmodule
