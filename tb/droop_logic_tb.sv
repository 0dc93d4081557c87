// Droop logic testbench

`timescale 1ns / 1ps

module droop_logic_tb;

  localparam real CLOCK_PERIOD = 4.0;
  localparam int  WATCHDOG_CLOCKS = 60000;
  localparam int  SETTLE_WAIT = 300;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test_en = 1'b0;
  logic       bias_ok = 1'b0;
  logic [3:0] count_addr = 4'd0;
  logic [7:0] therm;
  logic       mux_sel, strobe, direction, overflow;
  logic [2:0] code;
  logic [7:0] count_data;

  droop_logic dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .therm      (therm),
    .test_en    (test_en),
    .bias_ok    (bias_ok),
    .count_addr (count_addr),
    .mux_sel    (mux_sel),
    .strobe     (strobe),
    .code       (code),
    .direction  (direction),
    .overflow   (overflow),
    .count_data (count_data)
  );

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // Analog side of the monitor
  // The rail and the pad reach the comparators through the input mux, which
  // follows mux_sel and pulls six lines low for a few nanoseconds each time
  // it switches.
  real        rail_volts = 1.26;
  real        pad_volts = 0.60;
  real        disturb_ns = 3.0;
  logic [7:0] rail_lines = 8'hff;
  logic [7:0] pad_lines = 8'h00;
  logic [7:0] disturb = 8'h00;
  logic       mux_view = 1'b0;

  assign therm = (mux_view ? pad_lines : rail_lines) & ~disturb;

  always @(mux_sel) begin
    mux_view <= #0.3 mux_sel;
    disturb  <= #0.3 8'h3f;
    disturb  <= #(0.3 + disturb_ns) 8'h00;
  end

  function automatic logic [7:0] rail_code(real volts);
    for (int level = 0; level < 8; level++)
      rail_code[level] = volts > 0.96 + 0.04 * level;
  endfunction

  function automatic logic [7:0] pad_code(real volts);
    for (int level = 0; level < 8; level++)
      pad_code[level] = volts > 0.64 + 0.0266667 * level;
  endfunction

  task automatic set_rail(real volts);
    rail_volts = volts;
    rail_lines = rail_code(volts);
  endtask

  task automatic set_pad(real volts);
    pad_volts = volts;
    pad_lines = pad_code(volts);
  endtask

  // Ramp in 10 ps steps
  task automatic ramp_rail(real target, real volts_per_ns);
    real start = rail_volts;
    int  steps = $rtoi((target > start ? target - start : start - target) /
                       volts_per_ns / 0.01);
    for (int step = 1; step <= steps; step++) begin
      #0.01;
      set_rail(start + (target - start) * step / steps);
    end
  endtask

  task automatic ramp_pad(real target, real volts_per_ns);
    real start = pad_volts;
    int  steps = $rtoi((target > start ? target - start : start - target) /
                       volts_per_ns / 0.01);
    for (int step = 1; step <= steps; step++) begin
      #0.01;
      set_pad(start + (target - start) * step / steps);
    end
  endtask

  // Strobe log and checks
  logic [3:0] seen[$];
  logic [3:0] expected[$];
  int         passed = 0;
  int         failed = 0;
  int         clocks = 0;
  int         mux_rises = 0;
  bit         outputs_checked = 1'b0;

  logic [14:0] outputs;

  assign outputs = {count_data, overflow, direction, code, strobe, mux_sel};

  always @(posedge clk) begin
    clocks++;
    if (strobe === 1'b1) seen.push_back({code, direction});
    if (outputs_checked && $isunknown(outputs)) begin
      $display("  unknown output at %0t ps: %b", $realtime, outputs);
      failed++;
      outputs_checked = 1'b0;
    end
    if (clocks > WATCHDOG_CLOCKS) begin
      $display("watchdog: %0d clocks without finishing", WATCHDOG_CLOCKS);
      $display("%0d passed, %0d failed", passed, failed + 1);
      $finish_and_return(2);
    end
  end

  always @(posedge mux_sel) mux_rises++;

  task automatic check(bit condition, string what);
    if (condition) begin
      passed++;
      $display("  pass  %s", what);
    end else begin
      failed++;
      $display("  FAIL  %s", what);
    end
  endtask

  function automatic string event_name(logic [3:0] entry);
    return $sformatf(" %0d%s", entry[3:1], entry[0] ? "u" : "d");
  endfunction

  task automatic expect_down(int first, int last);
    for (int level = first; level >= last; level--) expected.push_back({3'(level), 1'b0});
  endtask

  task automatic expect_up(int first, int last);
    for (int level = first; level <= last; level++) expected.push_back({3'(level), 1'b1});
  endtask

  task automatic check_strobes(string what);
    bit same = seen.size() == expected.size();
    for (int index = 0; same && index < seen.size(); index++)
      same = seen[index] === expected[index];
    if (!same) begin
      string expected_text = "";
      string seen_text = "";
      for (int index = 0; index < expected.size(); index++)
        expected_text = {expected_text, event_name(expected[index])};
      for (int index = 0; index < seen.size(); index++)
        seen_text = {seen_text, event_name(seen[index])};
      $display("        expected%s", expected_text);
      $display("        seen    %s", seen_text);
    end
    check(same, $sformatf("%s (%0d strobes)", what, seen.size()));
    seen.delete();
    expected.delete();
  endtask

  task automatic wait_clocks(int count);
    repeat (count) @(posedge clk);
  endtask

  // Wait for a clock edge and then a fraction of the period
  task automatic after_edge(real offset_ns);
    @(posedge clk);
    #(offset_ns);
  endtask

  // Reset and let the blank run out
  task automatic restart(logic bias);
    #0.7 rst_n = 1'b0;
    test_en = 1'b0;
    bias_ok = bias;
    wait_clocks(4);
    #1.3 rst_n = 1'b1;
    wait_clocks(SETTLE_WAIT);
    seen.delete();
    expected.delete();
  endtask

  logic [7:0] counts[16];

  task automatic read_counts();
    for (int address = 0; address < 16; address++) begin
      #1.1 count_addr = 4'(address);
      wait_clocks(3);
      counts[address] = count_data;
    end
  endtask

  // Cases
  task automatic full_droop();
    $display("case 1: full droop 1.26 V to 0.92 V and back");
    restart(1'b1);
    after_edge(1.37);
    ramp_rail(0.92, 0.04 / 4.7);
    ramp_rail(1.26, 0.04 / 4.7);
    wait_clocks(40);
    expect_down(7, 0);
    expect_up(0, 7);
    check_strobes("full droop gives 7..0 down then 0..7 up");
  endtask

  task automatic turn_back();
    $display("case 2: turn-back 1.18 V to 1.02 V at eight clock phases");
    restart(1'b1);
    set_rail(1.18);
    wait_clocks(20);
    seen.delete();
    for (int phase = 0; phase < 8; phase++) begin
      after_edge(0.1 + 0.5 * phase);
      ramp_rail(1.02, 0.02);
      #4;
      ramp_rail(1.18, 0.02);
      wait_clocks(30);
      expect_down(5, 2);
      expect_up(2, 5);
      check_strobes($sformatf("turn-back at phase %0.1f ns", 0.1 + 0.5 * phase));
    end
  endtask

  task automatic late_bias();
    int seed = 7;
    $display("case 3: lines moving while bias_ok is low or settling, reset with lines high");
    set_rail(1.26);
    restart(1'b0);
    for (int change = 0; change < 10; change++) begin
      #(10.0 + (($random(seed) & 32'h3ff) / 10.0));
      rail_lines = 8'($random(seed));
    end
    #2.9 bias_ok = 1'b1;
    for (int change = 0; change < 6; change++) begin
      #(20.0 + (($random(seed) & 32'h3ff) / 10.0));
      rail_lines = 8'($random(seed));
    end
    #3.3 rail_lines = 8'h0f;
    wait_clocks(SETTLE_WAIT);
    check_strobes("no strobe while bias_ok is low or settling");

    after_edge(1.9);
    rail_lines = 8'h07;
    wait_clocks(20);
    expect_down(3, 3);
    check_strobes("blank ends after the settling time");

    #0.4 bias_ok = 1'b0;
    #37 rail_lines = 8'hff;
    #61 bias_ok = 1'b1;
    wait_clocks(100);
    #1.7 rail_lines = 8'h01;
    wait_clocks(SETTLE_WAIT);
    check_strobes("no strobe after bias_ok drops and returns");

    set_rail(1.26);
    restart(1'b1);
    check_strobes("no strobe after reset release with lines high");
  endtask

  task automatic test_pulse();
    int rises_before;
    $display("case 4: 2 ns test_en pulse at eight clock phases");
    set_rail(1.18);
    set_pad(0.60);
    restart(1'b1);
    rises_before = mux_rises;
    for (int phase = 0; phase < 8; phase++) begin
      disturb_ns = 2.0 + 0.25 * phase;
      after_edge(0.2 + 0.5 * phase);
      test_en = 1'b1;
      #2 test_en = 1'b0;
      wait_clocks(30);
    end
    $display("  mux_sel pulsed at %0d of 8 phases", mux_rises - rises_before);
    check(mux_rises - rises_before >= 1 && mux_rises - rises_before <= 7,
          "pulse caught at some phases and missed at others");
    check_strobes("no strobe from test_en pulses");
    disturb_ns = 3.0;
  endtask

  task automatic test_mode();
    bit         all_ones, all_zero, saturated;
    $display("case 5: test-mode counters");
    set_rail(1.26);
    set_pad(0.60);
    restart(1'b1);

    #1.9 test_en = 1'b1;
    wait_clocks(20);
    check(mux_sel === 1'b1, "mux_sel follows test_en");
    ramp_pad(0.87, 0.27 / 500.0);
    ramp_pad(0.60, 0.27 / 500.0);
    wait_clocks(20);
    expect_up(0, 7);
    expect_down(7, 0);
    check_strobes("triangle gives 0..7 up then 7..0 down");
    read_counts();
    all_ones = 1'b1;
    for (int address = 0; address < 16; address++) all_ones &= counts[address] === 8'd1;
    check(all_ones, "triangle leaves one count in each of the 16 counters");

    #2.3 test_en = 1'b0;
    wait_clocks(20);
    ramp_rail(0.92, 0.04 / 4.7);
    ramp_rail(1.26, 0.04 / 4.7);
    wait_clocks(20);
    expect_down(7, 0);
    expect_up(0, 7);
    check_strobes("droop outside test mode");
    read_counts();
    all_ones = 1'b1;
    for (int address = 0; address < 16; address++) all_ones &= counts[address] === 8'd1;
    check(all_ones, "counters hold outside test mode");

    #0.6 test_en = 1'b1;
    wait_clocks(20);
    read_counts();
    all_zero = 1'b1;
    for (int address = 0; address < 16; address++) all_zero &= counts[address] === 8'd0;
    check(all_zero, "entering test mode clears the counters");

    ramp_pad(0.705, 0.27 / 500.0);
    for (int pulse = 0; pulse < 300; pulse++) begin
      #20 set_pad(0.73);
      #20 set_pad(0.705);
    end
    ramp_pad(0.60, 0.27 / 500.0);
    wait_clocks(20);
    expect_up(0, 2);
    for (int pulse = 0; pulse < 300; pulse++) begin
      expect_up(3, 3);
      expect_down(3, 3);
    end
    expect_down(2, 0);
    check_strobes("line 3 toggled 300 times");
    read_counts();
    saturated = counts[7] === 8'd255 && counts[6] === 8'd255;
    for (int address = 0; address < 6; address++) saturated &= counts[address] === 8'd1;
    for (int address = 8; address < 16; address++) saturated &= counts[address] === 8'd0;
    check(saturated, "level 3 counters saturate at 255");
    #1.0 test_en = 1'b0;
    wait_clocks(20);
    seen.delete();
  endtask

  task automatic queue_overflow();
    $display("case 6: event queue overflow");
    set_rail(1.26);
    restart(1'b1);
    after_edge(2.1);
    for (int toggle = 0; toggle < 12; toggle++) begin
      rail_lines = ~rail_lines;
      #(CLOCK_PERIOD);
    end
    wait_clocks(120);
    for (int toggle = 0; toggle < 6; toggle++) begin
      expect_down(7, 0);
      expect_up(0, 7);
    end
    check_strobes("twelve full entries queue without loss");
    check(overflow === 1'b0, "no overflow while the queue keeps up");

    after_edge(2.1);
    for (int toggle = 0; toggle < 30; toggle++) begin
      rail_lines = ~rail_lines;
      #(CLOCK_PERIOD);
    end
    wait_clocks(200);
    check(overflow === 1'b1, "overflow set once more than 16 entries wait");
    #1.4 test_en = 1'b1;
    wait_clocks(20);
    #1.4 test_en = 1'b0;
    wait_clocks(20);
    check(overflow === 1'b1, "overflow stays set through a mode change");
    seen.delete();
    restart(1'b1);
    check(overflow === 1'b0, "reset clears overflow");
  endtask

  task automatic short_pulses();
    int pairs = 0;
    $display("case 7: 1 ns line pulses at eight clock phases");
    set_rail(1.18);
    restart(1'b1);
    for (int phase = 0; phase < 8; phase++) begin
      after_edge(0.2 + 0.5 * phase);
      rail_lines[6] = 1'b1;
      #1 rail_lines[6] = 1'b0;
      wait_clocks(20);
      if (seen.size() != 0) begin
        pairs++;
        expect_up(6, 6);
        expect_down(6, 6);
      end
      check_strobes($sformatf("rising pulse on line 6 at phase %0.1f ns", 0.2 + 0.5 * phase));

      after_edge(0.2 + 0.5 * phase);
      rail_lines[2] = 1'b0;
      #1 rail_lines[2] = 1'b1;
      wait_clocks(20);
      if (seen.size() != 0) begin
        pairs++;
        expect_down(2, 2);
        expect_up(2, 2);
      end
      check_strobes($sformatf("falling pulse on line 2 at phase %0.1f ns", 0.2 + 0.5 * phase));
    end
    $display("  %0d of 16 pulses were sampled and gave a pair", pairs);
  endtask

  initial begin
    $display("droop_logic testbench");
    restart(1'b1);
    outputs_checked = 1'b1;
    full_droop();
    turn_back();
    late_bias();
    test_pulse();
    test_mode();
    queue_overflow();
    short_pulses();
    check(outputs_checked, "no unknown output after the first reset");
    $display("%0d clocks simulated", clocks);
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed == 0 ? 0 : 1);
  end

endmodule
