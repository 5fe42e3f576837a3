`timescale 1ns / 1ps

module reset_tb;

  localparam real HALF = 30.5475;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       above;
  logic       below;
  logic [5:0] code;
  logic       reset;
  logic       run;
  logic       strobe;
  logic       settled;

  tuning_ctrl dut (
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

  always #HALF clk = ~clk;

  logic [9:0] unknown = '0;
  int samples = 0;

  task automatic sample();
    logic [9:0] outputs;
    outputs = {code, reset, run, strobe, settled};
    for (int bit_index = 0; bit_index < 10; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
        unknown[bit_index] = 1'b1;
    samples++;
  endtask

  initial begin
    // unknown start: registers and inputs all X, clock already running
    rst_n = 1'bx;
    above = 1'bx;
    below = 1'bx;
    repeat (2) @(posedge clk);

    // reset asserted between edges, inputs known from then on
    #(HALF / 2);
    rst_n = 1'b0;
    above = 1'b1;
    below = 1'b0;
    repeat (3) begin
      @(posedge clk);
      #1 sample();
      @(negedge clk);
      #1 sample();
    end

    // released between edges, then four frames in both clock phases
    #(HALF / 2);
    rst_n = 1'b1;
    repeat (16) begin
      @(posedge clk);
      #1 sample();
      @(negedge clk);
      #1 sample();
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
