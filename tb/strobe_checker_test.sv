// Strobe checker test: the graze rule on hand-made rail waveforms and strobes

`timescale 1ns / 1fs

module strobe_checker_test;

  localparam real CLOCK_PERIOD = 4.0;

  logic       clk = 1'b0;
  logic       strobe = 1'b0;
  logic [2:0] code = 3'd0;
  logic       direction = 1'b0;
  real        volts = 1.10;

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  strobe_checker check (
    .clk       (clk),
    .strobe    (strobe),
    .code      (code),
    .direction (direction),
    .therm     (8'h00),
    .volts     (volts)
  );

  // Move the rail in 1 mV steps of 0.1 ns, then land on the target
  task automatic move(real target);
    while (volts > target + 1.0e-3 || volts < target - 1.0e-3) begin
      #0.1 volts = volts + (target > volts ? 1.0e-3 : -1.0e-3);
    end
    #0.1 volts = target;
  endtask

  task automatic give_strobe(int level, bit up);
    @(negedge clk);
    strobe = 1'b1;
    code = 3'(level);
    direction = up;
    @(negedge clk);
    strobe = 1'b0;
  endtask

  int wrong = 0;

  // Compare the failures of one case with the count that the case expects
  task automatic expect_failures(int expected, string what);
    if (check.last_failures == expected) begin
      $display("  pass  %s: %0d failure%s", what, expected, expected == 1 ? "" : "s");
    end else begin
      $display("  FAIL  %s: %0d failures, expected %0d", what, check.last_failures, expected);
      wrong++;
    end
  endtask

  initial begin
    #1;
    check.go_active();

    // A fall through level 3 whose strobe is missing, then 200 ns later a rise that
    // turns 0.05 mV short of trip 3. The turn is a graze, but the fall came before
    // the previous turn, so its missing strobe must still be counted.
    $display("case 1: missing strobe 200 ns before a graze of the same level");
    move(1.05);
    #200;
    move(check.threshold[3] - 0.05e-3);
    move(1.05);
    #20;
    check.flush("fall through level 3 without a strobe, graze 200 ns later", 1'b0);
    expect_failures(1, "the fall's missing strobe is counted");

    // A rise that passes trip 3 by 0.05 mV, holds 20 ns and falls back, with no
    // strobe. Both crossings sit next to the graze, one each side of it, so
    // neither is owed a strobe.
    $display("case 2: graze past trip 3 held 20 ns, no strobe");
    move(check.threshold[3] + 0.05e-3);
    #20;
    move(1.05);
    #20;
    check.flush("graze past trip 3 and back", 1'b0);
    expect_failures(0, "both crossings of the graze are excused");

    // The same rise well past the trip gives a strobe pair, which is owed.
    $display("case 3: rise past trip 3 by 20 mV and back, with and without strobes");
    move(check.threshold[3] + 20.0e-3);
    give_strobe(3, 1'b1);
    #20;
    move(1.05);
    give_strobe(3, 1'b0);
    #20;
    check.flush("rise and fall with their strobes", 1'b0);
    expect_failures(0, "both strobes match");
    move(check.threshold[3] + 20.0e-3);
    #20;
    move(1.05);
    #20;
    check.flush("rise and fall without strobes", 1'b0);
    expect_failures(2, "both missing strobes are counted");

    $display("wrong_cases = %0d", wrong);
    $finish_and_return(0);
  end

endmodule
