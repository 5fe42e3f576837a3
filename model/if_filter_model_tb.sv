`timescale 1ns/1fs

module if_filter_model_tb #(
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

  // last code change after the release
  real release_time = 0.0;
  real last_change = -1.0;

  always @(code)
    if (rst_n)
      last_change = $realtime;

  initial begin
    real narrow, wide_centre;

    // release in the middle of a low phase, as the transistor benches do
    #(3.75 * PERIOD);
    rst_n = 1'b1;
    release_time = $realtime;
    #(CYCLES * PERIOD);

    wide = 1'b0;
    #2;
    narrow = centre;
    wide = 1'b1;
    #2;
    wide_centre = centre;

    $display("model_code = %0d", code);
    $display("model_settled = %0d", settled);
    $display("model_settle_cycles = %.2f",
             last_change < 0.0 ? 0.0 : (last_change - release_time) / PERIOD);
    $display("model_centre_narrow_hz = %.6e", narrow);
    $display("model_centre_wide_hz = %.6e", wide_centre);
    $finish;
  end

endmodule
