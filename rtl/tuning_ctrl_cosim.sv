// vlnggen orders separate ports as Verilator lists them, so d_cosim gets one
// input and one output vector, MSB first in the instance's brackets.
module tuning_ctrl_cosim (
  input  logic [3:0] in_bits,
  output logic [9:0] out_bits
);

  logic [5:0] code;
  logic       reset, run, strobe, settled;

  tuning_ctrl ctrl (
    .CLK     (in_bits[3]),
    .RST_N   (in_bits[2]),
    .ABOVE   (in_bits[1]),
    .BELOW   (in_bits[0]),
    .CODE    (code),
    .RESET   (reset),
    .RUN     (run),
    .STROBE  (strobe),
    .SETTLED (settled)
  );

  assign out_bits = {code, reset, run, strobe, settled};

endmodule
