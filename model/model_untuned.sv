`timescale 1ns/1fs

module model_untuned;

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

  // every code held on the sections, the controller left in reset
  initial begin
    real narrow;
    for (int setting = 0; setting < 64; setting++) begin
      force dut.ctrl.CODE = setting[5:0];
      wide = 1'b0;
      #2;
      narrow = centre;
      wide = 1'b1;
      #2;
      $display("code %0d %.6e %.6e", setting, narrow, centre);
    end
    $finish;
  end

endmodule
