`timescale 1ns / 1ps

module logic_tb;

  localparam real HALF = 30.5475;

  localparam int TYPICAL = 0;
  localparam int SLOWEST = 1;
  localparam int FASTEST = 2;
  localparam int FORCED  = 3;

  localparam int SETTLE_LIMIT = 160;
  localparam int RUN_CYCLES   = 256;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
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

  // replicas at the typical, slowest and fastest RC
  logic [2:0] model_above;
  logic [2:0] model_below;

  replica_model #(.RC_SCALE(1.0)) replica_typical (
    .reset (reset), .run (run), .strobe (strobe), .code (code),
    .above (model_above[TYPICAL]), .below (model_below[TYPICAL])
  );

  replica_model #(.RC_SCALE(1.384)) replica_slowest (
    .reset (reset), .run (run), .strobe (strobe), .code (code),
    .above (model_above[SLOWEST]), .below (model_below[SLOWEST])
  );

  replica_model #(.RC_SCALE(0.695)) replica_fastest (
    .reset (reset), .run (run), .strobe (strobe), .code (code),
    .above (model_above[FASTEST]), .below (model_below[FASTEST])
  );

  int   source = FORCED;
  logic forced_above = 1'b0;
  logic forced_below = 1'b0;

  assign above = (source == FORCED) ? forced_above : model_above[source];
  assign below = (source == FORCED) ? forced_below : model_below[source];

  // check counts
  int checks = 0;
  int failures = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 40)
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // expected controller state
  int         cycle;
  logic [5:0] expected_code;
  bit         expected_settled;
  int         settled_cycle;
  int         last_change_cycle;
  int         decisions;

  task automatic expect_release();
    cycle = 0;
    expected_code = 6'd32;
    expected_settled = 1'b0;
    settled_cycle = -1;
    last_change_cycle = 0;
    decisions = 0;
  endtask

  // decision at the rising edge that ends P3
  task automatic decide(input logic sampled_above, input logic sampled_below);
    logic [5:0] previous;
    previous = expected_code;
    decisions++;
    check((sampled_above === 1'b0 || sampled_above === 1'b1) && (sampled_below === 1'b0 || sampled_below === 1'b1),
          $sformatf("cycle %0d: ABOVE/BELOW known at the decision (%b%b)", cycle, sampled_above, sampled_below));
    if (sampled_above && !sampled_below && expected_code != 6'd63)
      expected_code = expected_code + 6'd1;
    if (sampled_below && !sampled_above && expected_code != 6'd0)
      expected_code = expected_code - 6'd1;
    if (!sampled_above && !sampled_below) begin
      expected_settled = 1'b1;
      settled_cycle = cycle;
    end
    if (expected_code != previous)
      last_change_cycle = cycle;
  endtask

  // outputs against the frame: RESET in P0, RUN in P1 and P2, STROBE in
  // the second half of P3, all low once settled
  task automatic check_outputs(input bit late);
    int   phase;
    logic expected_reset;
    logic expected_run;
    logic expected_strobe;
    phase = cycle % 4;
    expected_reset = !expected_settled && phase == 0;
    expected_run = !expected_settled && (phase == 1 || phase == 2);
    expected_strobe = !expected_settled && phase == 3 && late;
    check(code === expected_code && reset === expected_reset && run === expected_run &&
          strobe === expected_strobe && settled === expected_settled,
          $sformatf("cycle %0d, half %0d: CODE %0d RESET %b RUN %b STROBE %b SETTLED %b, expected %0d %b %b %b %b",
                    cycle, late + 1, code, reset, run, strobe, settled,
                    expected_code, expected_reset, expected_run, expected_strobe, expected_settled));
  endtask

  // one cycle, called one ns into the low half: inputs sampled just before
  // the rising edge, outputs checked in both halves of the next cycle
  task automatic step();
    logic sampled_above;
    logic sampled_below;
    #(HALF - 2.0);
    sampled_above = above;
    sampled_below = below;
    @(posedge clk);
    #1;
    cycle++;
    if (!expected_settled && cycle % 4 == 0)
      decide(sampled_above, sampled_below);
    check_outputs(1'b0);
    @(negedge clk);
    #1;
    check_outputs(1'b1);
  endtask

  task automatic steps(input int count);
    repeat (count) step();
  endtask

  task automatic frames(input int count);
    repeat (4 * count) step();
  endtask

  // reset for three cycles from the middle of a high half, released in the
  // middle of a low half as the flow's constraints require
  task automatic restart();
    @(posedge clk);
    #(HALF / 2);
    rst_n = 1'b0;
    expect_release();
    repeat (3) begin
      @(posedge clk);
      #1;
      check_outputs(1'b0);
      @(negedge clk);
      #1;
      check_outputs(1'b1);
    end
    rst_n <= #(HALF / 2 - 1.0) 1'b1;
  endtask

  task automatic force_inputs(input logic force_above, input logic force_below);
    source = FORCED;
    forced_above = force_above;
    forced_below = force_below;
  endtask

  // tuning from reset against one replica
  task automatic tune(input int replica, input string name, output int settle, output int final_code);
    source = replica;
    restart();
    steps(RUN_CYCLES);
    check(settled === 1'b1, $sformatf("%s RC: SETTLED raised within %0d cycles", name, RUN_CYCLES));
    check(settled_cycle >= 0 && settled_cycle <= SETTLE_LIMIT,
          $sformatf("%s RC: settled at cycle %0d, limit %0d", name, settled_cycle, SETTLE_LIMIT));
    check(last_change_cycle <= SETTLE_LIMIT,
          $sformatf("%s RC: last code change at cycle %0d, limit %0d", name, last_change_cycle, SETTLE_LIMIT));
    settle = settled_cycle;
    final_code = code;
  endtask

  int   seed = 7;
  int   settle_typical;
  int   settle_slowest;
  int   settle_fastest;
  int   code_typical;
  int   code_slowest;
  int   code_fastest;
  int   reset_pulses;
  logic [5:0] held;

  initial begin
    // reset value and up on ABOVE, to saturation at 63
    force_inputs(1'b1, 1'b0);
    restart();
    check(code === 6'd32, $sformatf("reset value: CODE %0d, expected 32", code));
    frames(1);
    check(code === 6'd33, $sformatf("up on ABOVE: CODE %0d after one decision, expected 33", code));
    frames(39);
    check(code === 6'd63 && decisions == 40,
          $sformatf("saturation at 63: CODE %0d after %0d decisions", code, decisions));

    // down on BELOW, to saturation at 0
    force_inputs(1'b0, 1'b1);
    restart();
    frames(1);
    check(code === 6'd31, $sformatf("down on BELOW: CODE %0d after one decision, expected 31", code));
    frames(39);
    check(code === 6'd0 && decisions == 40,
          $sformatf("saturation at 0: CODE %0d after %0d decisions", code, decisions));

    // stop at the first hold
    force_inputs(1'b0, 1'b0);
    restart();
    steps(3);
    check(settled === 1'b0, "first hold: SETTLED low before the first decision");
    steps(1);
    check(settled === 1'b1 && code === 6'd32 && settled_cycle == 4,
          $sformatf("first hold: SETTLED %b CODE %0d at cycle %0d", settled, code, cycle));
    reset_pulses = 0;
    repeat (64) begin
      step();
      if (reset || run || strobe)
        reset_pulses++;
    end
    check(reset_pulses == 0, $sformatf("first hold: frame stopped, %0d cycles with RESET, RUN or STROBE", reset_pulses));

    // both set holds without stopping, then the first hold stops
    force_inputs(1'b0, 1'b1);
    restart();
    frames(2);
    force_inputs(1'b1, 1'b1);
    reset_pulses = 0;
    repeat (40) begin
      step();
      if (reset && cycle % 4 == 0)
        reset_pulses++;
    end
    check(code === 6'd30 && settled === 1'b0 && reset_pulses == 10,
          $sformatf("both set: CODE %0d SETTLED %b, %0d new frames in 10 decisions", code, settled, reset_pulses));
    force_inputs(1'b0, 1'b0);
    frames(1);
    check(settled === 1'b1 && code === 6'd30,
          $sformatf("hold after both: SETTLED %b CODE %0d", settled, code));

    // no code change after SETTLED, whatever the comparators say
    held = code;
    repeat (256) begin
      forced_above = $random(seed);
      forced_below = $random(seed);
      step();
    end
    check(code === held && settled === 1'b1,
          $sformatf("after SETTLED: CODE %0d SETTLED %b, expected %0d and 1", code, settled, held));

    // a new reset restarts a settled loop
    force_inputs(1'b1, 1'b0);
    restart();
    check(code === 6'd32 && settled === 1'b0,
          $sformatf("reset after SETTLED: CODE %0d SETTLED %b", code, settled));
    frames(2);

    // tuning against the replica at the typical, slowest and fastest RC
    tune(TYPICAL, "typical", settle_typical, code_typical);
    tune(SLOWEST, "slowest", settle_slowest, code_slowest);
    tune(FASTEST, "fastest", settle_fastest, code_fastest);
    check(code_slowest < code_typical && code_typical < code_fastest,
          $sformatf("code order: slowest %0d, typical %0d, fastest %0d", code_slowest, code_typical, code_fastest));

    $display("settle_typical_cycles = %0d", settle_typical);
    $display("settle_slowest_cycles = %0d", settle_slowest);
    $display("settle_fastest_cycles = %0d", settle_fastest);
    $display("code_typical = %0d", code_typical);
    $display("code_slowest = %0d", code_slowest);
    $display("code_fastest = %0d", code_fastest);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
