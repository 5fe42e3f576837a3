module tuning_ctrl (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       ABOVE,
  input  logic       BELOW,
  output logic [5:0] CODE,
  output logic       RESET,
  output logic       RUN,
  output logic       STROBE,
  output logic       SETTLED
);

  localparam logic [5:0] CODE_MID = 6'd32;
  localparam logic [5:0] CODE_MAX = 6'd63;

  logic [1:0] phase;
  logic       hold_phase;
  logic       hold_late;

  // frame sequencer and counter
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      phase      <= 2'd0;
      CODE       <= CODE_MID;
      RESET      <= 1'b1;
      RUN        <= 1'b0;
      hold_phase <= 1'b0;
      SETTLED    <= 1'b0;
    end else if (!SETTLED) begin
      phase <= phase + 2'd1;
      case (phase)
        2'd0: begin
          RESET <= 1'b0;
          RUN   <= 1'b1;
        end
        2'd2: begin
          RUN        <= 1'b0;
          hold_phase <= 1'b1;
        end
        2'd3: begin
          hold_phase <= 1'b0;
          if (ABOVE || BELOW)
            RESET <= 1'b1;
          else
            SETTLED <= 1'b1;
          if (ABOVE && !BELOW && CODE != CODE_MAX)
            CODE <= CODE + 6'd1;
          if (BELOW && !ABOVE && CODE != 6'd0)
            CODE <= CODE - 6'd1;
        end
        default: ;
      endcase
    end
  end

  // strobe in the second half of the hold phase
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N)
      hold_late <= 1'b0;
    else
      hold_late <= hold_phase;
  end

  assign STROBE = hold_phase & hold_late;

endmodule
