`timescale 1ns/1fs

module model_draw #(
  parameter int INDEX  = 0,
  parameter int CYCLES = 256
);

  localparam real PERIOD = 1.0e3 / 16.368;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       wide = 1'b0;
  logic [5:0] code;
  logic       settled;
  real        centre;

  if_filter_model dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .wide    (wide),
    .code    (code),
    .settled (settled),
    .centre  (centre)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  real release_time = 0.0;
  real last_change = -1.0;

  always @(code)
    if (rst_n)
      last_change = $realtime;

  // one line a draw: index, code, settled, cycles to the last change, both centres
  initial begin
    real narrow;
    #(3.75 * PERIOD);
    rst_n = 1'b1;
    release_time = $realtime;
    #(CYCLES * PERIOD);
    narrow = centre;
    wide = 1'b1;
    #2;
    $display("draw %0d %0d %0d %.2f %.6e %.6e", INDEX, code, settled,
             last_change < 0.0 ? 0.0 : (last_change - release_time) / PERIOD,
             narrow, centre);
  end

endmodule
