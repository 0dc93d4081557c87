// Droop logic testbench

`timescale 1ns / 1fs

module droop_logic_tb;

  localparam real CLOCK_PERIOD = 4.0;
  localparam int  WATCHDOG_CLOCKS = 1000000;
  localparam int  SETTLE_WAIT = 300;
  localparam real STEP_NS = 0.02;
  localparam real EDGE_VOLTS_PER_NS = 0.4;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test_en = 1'b0;
  logic       count_en = 1'b0;
  logic       bias_ok = 1'b0;
  logic [3:0] count_addr = 4'd0;
  logic [7:0] therm;
  logic       mux_sel, strobe, direction, overflow;
  logic [2:0] code;
  logic [15:0] count_data;

  droop_logic dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .therm      (therm),
    .test_en    (test_en),
    .count_en   (count_en),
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

  // Analog side
  real        rail_volts = 1.26;
  real        pad_volts = 0.60;
  real        checker_volts = 1.26;
  real        disturb_ns = 3.0;
  logic [7:0] model_therm;
  logic [7:0] disturb = 8'h00;
  logic [7:0] forced_low = 8'h00;

  droop_frontend_model frontend (
    .rail_volts (rail_volts),
    .pad_volts  (pad_volts),
    .mux_sel    (mux_sel),
    .therm      (model_therm)
  );

  // forced_low holds lines low on top of the model, for the saturation case
  assign therm = model_therm & ~disturb & ~forced_low;

  // Pull six lines low for a few nanoseconds whenever mux_sel switches. This
  // stands for the input mux's switching transient, which the model lacks.
  always @(mux_sel) begin
    disturb <= #0.3 8'h3f;
    disturb <= #(0.3 + disturb_ns) 8'h00;
  end

  // Give the checker whichever input the mux passes, in rail volts
  always @(rail_volts, pad_volts, mux_sel)
    checker_volts = mux_sel === 1'b1 ? 1.5 * pad_volts : rail_volts;

  strobe_checker check (
    .clk       (clk),
    .strobe    (strobe),
    .code      (code),
    .direction (direction),
    .therm     (therm),
    .volts     (checker_volts)
  );

  // Watchdog and unknown outputs
  int          clocks = 0;
  int          mux_rises = 0;
  bit          outputs_watched = 1'b0;
  bit          outputs_known = 1'b1;
  logic [22:0] outputs;

  assign outputs = {count_data, overflow, direction, code, strobe, mux_sel};

  always @(posedge clk) begin
    clocks++;
    if (outputs_watched && outputs_known && $isunknown(outputs)) begin
      $display("  FAIL  unknown output at %.3f ns: %b", $realtime, outputs);
      outputs_known = 1'b0;
    end
    if (clocks > WATCHDOG_CLOCKS) begin
      $display("  FAIL  watchdog: %0d clocks without finishing", WATCHDOG_CLOCKS);
      $finish_and_return(2);
    end
  end

  always @(posedge mux_sel) mux_rises++;

  // Stimulus
  task automatic wait_clocks(int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic after_edge(real offset_ns);
    @(posedge clk);
    #(offset_ns);
  endtask

  // Ramp in steps of at most 20 ps
  task automatic move_rail(real target, real volts_per_ns);
    real start = rail_volts;
    real span_ns = (target > start ? target - start : start - target) / volts_per_ns;
    int  steps = $rtoi(span_ns / STEP_NS) + 1;
    for (int step = 1; step <= steps; step++) begin
      #(span_ns / steps);
      rail_volts = start + (target - start) * step / steps;
    end
  endtask

  task automatic move_pad(real target, real volts_per_ns);
    real start = pad_volts;
    real span_ns = (target > start ? target - start : start - target) / volts_per_ns;
    int  steps = $rtoi(span_ns / STEP_NS) + 1;
    for (int step = 1; step <= steps; step++) begin
      #(span_ns / steps);
      pad_volts = start + (target - start) * step / steps;
    end
  endtask

  // Pulse the rail with 100 ps edges, width measured between edge midpoints
  task automatic pulse_rail(real peak, real width_ns);
    real rest = rail_volts;
    move_rail(peak, EDGE_VOLTS_PER_NS);
    #(width_ns - (peak > rest ? peak - rest : rest - peak) / EDGE_VOLTS_PER_NS);
    move_rail(rest, EDGE_VOLTS_PER_NS);
  endtask

  // Reset and let the settling blank run out
  task automatic restart(logic bias);
    check.go_quiet();
    #0.7 rst_n = 1'b0;
    test_en = 1'b0;
    bias_ok = bias;
    wait_clocks(4);
    #1.3 rst_n = 1'b1;
    wait_clocks(SETTLE_WAIT);
    if (bias) check.go_active();
  endtask

  // Switch test mode with the checker quiet through the mux blank
  task automatic set_test_mode(logic enable);
    check.go_quiet();
    after_edge(1.9);
    test_en = enable;
    wait_clocks(20);
    check.go_active();
  endtask

  // Droop from 1.26 V and back, checked once the queue has drained
  task automatic droop(real bottom, real down_volts_per_ns, real rest_ns,
                       real up_volts_per_ns, string what);
    after_edge(1.37);
    move_rail(bottom, down_volts_per_ns);
    #(rest_ns);
    move_rail(1.26, up_volts_per_ns);
    wait_clocks(40);
    check.flush(what);
  endtask

  logic [15:0] counts[16];
  logic [15:0] expected[16];

  task automatic read_counts();
    for (int address = 0; address < 16; address++) begin
      #1.1 count_addr = 4'(address);
      wait_clocks(3);
      counts[address] = count_data;
    end
  endtask

  // Compare every counter with its expected value, one item each
  task automatic check_counts(string what, bit verbose = 1'b1);
    int wrong = 0;
    read_counts();
    for (int address = 0; address < 16; address++) begin
      check.item(counts[address] === expected[address],
                 $sformatf("counter %0d (level %0d, %s) reads %0d, expected %0d", address,
                           address / 2, address % 2 ? "up" : "down", counts[address],
                           expected[address]), 1'b0);
      if (counts[address] !== expected[address]) wrong++;
    end
    if (wrong != 0) $display("  FAIL  %s (%0d of 16 counters wrong)", what, wrong);
    else if (verbose) $display("  pass  %s (16 counters)", what);
  endtask

  // Cases
  task automatic full_droops();
    $display("case 1: full droops 1.26 V to 0.92 V and back");
    rail_volts = 1.26;
    restart(1'b1);
    droop(0.92, 0.34 / 40.0, 0.0, 0.34 / 40.0, "40 ns down, 40 ns up");
    droop(0.92, 0.34 / 200.0, 0.0, 0.34 / 200.0, "200 ns down, 200 ns up");
    droop(0.92, 0.34 / 10.0, 0.0, 0.34 / 10.0, "10 ns down, 10 ns up");
    droop(0.92, 0.34 / 10.0, 20.0, 0.34 / 200.0, "10 ns down, 20 ns at 0.92 V, 200 ns up");
  endtask

  task automatic partial_droops();
    $display("case 2: partial droops to each depth at 8.5 mV/ns");
    for (int level = 7; level >= 1; level--)
      droop(0.94 + 0.04 * level, 0.0085, 20.0, 0.0085,
            $sformatf("down to %.2f V, through thresholds 7 to %0d", 0.94 + 0.04 * level, level));
  endtask

  task automatic turn_back();
    $display("case 3: 1.18 V to 1.02 V at 20 mV/ns, 4 ns there and back, at eight clock phases");
    move_rail(1.18, 0.0085);
    wait_clocks(40);
    check.flush("move to 1.18 V");
    for (int phase = 0; phase < 8; phase++) begin
      after_edge(0.1 + 0.5 * phase);
      move_rail(1.02, 0.02);
      #4;
      move_rail(1.18, 0.02);
      wait_clocks(40);
      check.flush($sformatf("turn-back at phase %.1f ns", 0.1 + 0.5 * phase));
    end
  endtask

  task automatic short_pulses();
    real widths[4] = '{0.5, 1.0, 2.0, 3.5};
    int  pairs, failures_before;
    $display("case 4: rail pulses shorter than a clock across one threshold at eight clock phases");
    for (int width = 0; width < 4; width++)
      for (int sense = 0; sense < 2; sense++) begin
        pairs = 0;
        failures_before = check.failures;
        for (int phase = 0; phase < 8; phase++) begin
          after_edge(0.2 + 0.5 * phase);
          pulse_rail(sense ? 1.14 : 1.22, widths[width]);
          wait_clocks(20);
          check.flush($sformatf("%.1f ns pulse to %s V at phase %.1f ns", widths[width],
                                sense ? "1.14" : "1.22", 0.2 + 0.5 * phase), 1'b0);
          if (check.last_strobes != 0) pairs++;
        end
        $display("  %s  %.1f ns pulses across threshold %0d: %0d of 8 phases gave a pair, the rest none",
                 check.failures == failures_before ? "pass" : "FAIL", widths[width],
                 sense ? 5 : 6, pairs);
      end
  endtask

  task automatic triangle();
    $display("case 5: test-mode triangle on the pad, 0.60 V to 0.87 V and back in 1 us");
    rail_volts = 1.26;
    pad_volts = 0.60;
    restart(1'b1);
    set_test_mode(1'b1);
    check.item(mux_sel === 1'b1, "mux_sel follows test_en");
    move_pad(0.87, 0.27 / 500.0);
    move_pad(0.60, 0.27 / 500.0);
    wait_clocks(40);
    check.flush("triangle gives 0 to 7 up, then 7 to 0 down");
    foreach (expected[address]) expected[address] = 16'd1;
    check_counts("every counter reads exactly 1 after the triangle");
  endtask

  task automatic pad_pulses();
    int         failures_before, strobes_before;
    $display("case 6: counts past 255, 300 pad pulses across threshold 3");
    set_test_mode(1'b0);
    droop(0.92, 0.0085, 0.0, 0.0085, "droop outside test mode");
    foreach (expected[address]) expected[address] = 16'd1;
    check_counts("counters hold outside test mode");
    set_test_mode(1'b1);
    foreach (expected[address]) expected[address] = 16'd0;
    check_counts("entering test mode clears the counters");

    failures_before = check.failures;
    strobes_before = check.strobes;
    move_pad(0.705, 0.27 / 500.0);
    for (int pulse = 0; pulse < 300; pulse++) begin
      #18;
      move_pad(0.735, EDGE_VOLTS_PER_NS);
      #20;
      move_pad(0.705, EDGE_VOLTS_PER_NS);
      if (pulse % 25 == 24) begin
        wait_clocks(10);
        check.flush($sformatf("pad pulses %0d to %0d", pulse - 23, pulse + 1), 1'b0);
      end
    end
    move_pad(0.60, 0.27 / 500.0);
    wait_clocks(40);
    check.flush("ramp down from 0.705 V", 1'b0);
    $display("  %s  300 pad pulses across threshold 3 (%0d strobes)",
             check.failures == failures_before ? "pass" : "FAIL",
             check.strobes - strobes_before);

    foreach (expected[address]) expected[address] = address < 6 ? 16'd1 : 16'd0;
    expected[6] = 16'd300;
    expected[7] = 16'd300;
    check_counts("level 3 counters read 300, the others are untouched");
    set_test_mode(1'b0);
  endtask

  task automatic queue_overflow();
    $display("case 7: event queue overflow");
    rail_volts = 1.26;
    restart(1'b1);
    after_edge(2.1);
    for (int toggle = 0; toggle < 12; toggle++) begin
      move_rail(rail_volts > 1.0 ? 0.92 : 1.26, 3.4);
      #(CLOCK_PERIOD - 0.1);
    end
    wait_clocks(120);
    check.flush("twelve steps through all eight thresholds, one a clock");
    check.item(overflow === 1'b0, "no overflow while 12 entries wait");

    // Lost events leave the strobes unpredictable, so only the flag is checked
    check.go_ignore();
    after_edge(2.1);
    for (int toggle = 0; toggle < 30; toggle++) begin
      move_rail(rail_volts > 1.0 ? 0.92 : 1.26, 3.4);
      #(CLOCK_PERIOD - 0.1);
    end
    wait_clocks(300);
    check.discard();
    check.go_active();
    check.item(overflow === 1'b1, "overflow set once more than 16 entries wait");
    droop(0.92, 0.0085, 0.0, 0.0085, "droop after the overflow");
    check.item(overflow === 1'b1, "overflow stays set through normal traffic");
    set_test_mode(1'b1);
    set_test_mode(1'b0);
    check.item(overflow === 1'b1, "overflow stays set through a mode change");
    restart(1'b1);
    check.item(overflow === 1'b0, "reset clears overflow");
  endtask

  task automatic reset_in_traffic();
    real droop_start;
    $display("case 8: reset asserted in the middle of a droop");
    rail_volts = 1.26;
    restart(1'b1);
    after_edge(1.37);
    droop_start = $realtime;
    move_rail(0.92, 0.034);
    #13.6 rst_n = 1'b0;
    check.flush("strobes before the reset", 1'b1, droop_start);
    check.go_quiet();
    #0.5;
    check.item(strobe === 1'b0 && code === 3'd0 && direction === 1'b0 && overflow === 1'b0 &&
               mux_sel === 1'b0 && count_data === 16'd0, "outputs at their reset values");

    // The rail recovers through every threshold inside the settling blank
    fork
      begin
        wait_clocks(4);
        #1.3 rst_n = 1'b1;
      end
      move_rail(1.26, 0.0085);
    join
    wait_clocks(220);
    move_rail(1.22, 0.0085);
    wait_clocks(40);
    check.expect_none("no strobe from reset release to 256 clocks after it");
    check.go_active();
    move_rail(1.26, 0.0085);
    wait_clocks(40);
    check.flush("first crossing after the settling blank");
    droop(0.92, 0.0085, 0.0, 0.0085, "droop after the reset");
  endtask

  task automatic late_bias();
    $display("case 9: lines moving while bias_ok is low");
    rail_volts = 1.26;
    restart(1'b0);
    move_rail(0.92, 0.0085);
    move_rail(1.10, 0.0085);
    #2.9 bias_ok = 1'b1;
    wait_clocks(50);
    move_rail(1.26, 0.0085);
    wait_clocks(SETTLE_WAIT);
    check.expect_none("no strobe while bias_ok is low or settling");
    check.go_active();
    droop(0.92, 0.0085, 0.0, 0.0085, "droop once bias_ok has settled");

    check.go_quiet();
    #0.4 bias_ok = 1'b0;
    wait_clocks(5);
    move_rail(0.92, 0.0085);
    #61 bias_ok = 1'b1;
    wait_clocks(40);
    move_rail(1.26, 0.0085);
    wait_clocks(SETTLE_WAIT);
    check.expect_none("no strobe after bias_ok drops and returns");
    check.go_active();
    droop(0.92, 0.0085, 0.0, 0.0085, "droop after bias_ok returns");
  endtask

  task automatic test_pulses();
    int rises_before;
    $display("case 10: 2 ns test_en pulses at eight clock phases");
    rail_volts = 1.18;
    pad_volts = 0.60;
    restart(1'b1);
    check.go_quiet();
    rises_before = mux_rises;
    for (int phase = 0; phase < 8; phase++) begin
      disturb_ns = 2.0 + 0.25 * phase;
      after_edge(0.2 + 0.5 * phase);
      test_en = 1'b1;
      #2 test_en = 1'b0;
      wait_clocks(30);
    end
    disturb_ns = 3.0;
    check.expect_none("no strobe from the test_en pulses");
    $display("        mux_sel pulsed at %0d of 8 phases", mux_rises - rises_before);
    check.item(mux_rises - rises_before >= 1 && mux_rises - rises_before <= 7,
               "the pulse is caught at some phases and missed at others");
    check.go_active();
    move_rail(1.02, 0.02);
    #4;
    move_rail(1.18, 0.02);
    wait_clocks(40);
    check.flush("rail strobes after the pulses");
  endtask

  // Rail counting
  task automatic set_count(logic enable);
    after_edge(1.9);
    count_en = enable;
    wait_clocks(4);
  endtask

  // Reset at 1.26 V, let the settle blank run out and open a rail count
  task automatic start_rail_count();
    rail_volts = 1.26;
    restart(1'b1);
    set_count(1'b1);
  endtask

  // Expect counts of droops through levels 7 to first_level, times droops each way
  task automatic expect_droops(int first_level, int droops);
    foreach (expected[address])
      expected[address] = address / 2 >= first_level ? 16'(droops) : 16'd0;
  endtask

  task automatic rail_count();
    $display("case 11: rail counting over two droops, read after count_en falls");
    start_rail_count();
    droop(1.10, 0.0085, 20.0, 0.0085, "droop to 1.10 V while counting the rail");
    droop(0.93, 0.0085, 20.0, 0.0085, "droop to 0.93 V while counting the rail");
    check.item(mux_sel === 1'b0, "rail counting leaves mux_sel low");
    set_count(1'b0);
    foreach (expected[address]) expected[address] = address / 2 >= 4 ? 16'd2 : 16'd1;
    check_counts("two droops read 2 at levels 4 to 7 and 1 at levels 0 to 3, each way");
    droop(0.92, 0.0085, 0.0, 0.0085, "droop with count_en low");
    check_counts("the counts hold once count_en is low");
  endtask

  task automatic toggle_in_hold();
    $display("case 12: a line that toggles and returns while the rail holds near a trip");
    start_rail_count();
    move_rail(1.215, 0.0085);
    wait_clocks(40);
    check.flush("rail held at 1.215 V, below threshold 7");
    after_edge(0.6);
    pulse_rail(1.19, 8.0);
    wait_clocks(40);
    check.flush("line 6 falls and returns within 8 ns");
    move_rail(1.26, 0.0085);
    wait_clocks(40);
    check.flush("rail back to 1.26 V");
    set_count(1'b0);
    expect_droops(7, 1);
    expected[12] = 16'd1;
    expected[13] = 16'd1;
    check_counts("the toggle adds one to each of line 6's counters");
  endtask

  // Drop test_en and count_en after a pad count, in the given order
  // order 0 drops both at once, 1 drops test_en a clock first, 2 drops count_en a clock first.
  task automatic drop_both(int order, real phase_ns);
    check.go_quiet();
    after_edge(phase_ns);
    case (order)
      0: begin
        test_en = 1'b0;
        count_en = 1'b0;
      end
      1: begin
        test_en = 1'b0;
        #(CLOCK_PERIOD) count_en = 1'b0;
      end
      default: begin
        count_en = 1'b0;
        #(CLOCK_PERIOD) test_en = 1'b0;
      end
    endcase
    wait_clocks(20);
    check.go_active();
  endtask

  task automatic count_drops();
    string orders[3] = '{"together", "test_en a clock first", "count_en a clock first"};
    int    failures_before;
    $display("case 13: test_en and count_en dropped after a pad count, at eight clock phases");
    rail_volts = 1.26;
    pad_volts = 0.60;
    restart(1'b1);
    for (int order = 0; order < 3; order++) begin
      failures_before = check.failures;
      for (int phase = 0; phase < 8; phase++) begin
        check.go_quiet();
        after_edge(1.9);
        test_en = 1'b1;
        count_en = 1'b1;
        wait_clocks(20);
        check.go_active();
        move_pad(0.735, 0.02);
        #20;
        move_pad(0.60, 0.02);
        wait_clocks(40);
        check.flush("pad pulse across thresholds 0 to 3", 1'b0);
        drop_both(order, 0.25 + 0.5 * phase);
        check.item(mux_sel === 1'b0, "mux_sel low after the drop", 1'b0);
        foreach (expected[address]) expected[address] = address < 8 ? 16'd1 : 16'd0;
        check_counts($sformatf("pad counts kept, %s at phase %.2f ns", orders[order], 0.25 + 0.5 * phase),
                     1'b0);
      end
      $display("  %s  counts kept with both pins dropped %s, at eight phases",
               check.failures == failures_before ? "pass" : "FAIL", orders[order]);
    end
  endtask

  task automatic count_restart();
    $display("case 14: count_en lowered for six clocks during a count");
    start_rail_count();
    droop(1.10, 0.0085, 20.0, 0.0085, "droop before the toggle");
    after_edge(1.9);
    count_en = 1'b0;
    wait_clocks(6);
    count_en = 1'b1;
    wait_clocks(4);
    droop(1.10, 0.0085, 20.0, 0.0085, "droop after the toggle");
    set_count(1'b0);
    expect_droops(4, 1);
    check_counts("count_en's second rise starts a new window, which holds only the droop after it");
  endtask

  task automatic count_interruptions();
    $display("case 15: bias_ok drop and reset during a rail count");
    start_rail_count();
    droop(1.10, 0.0085, 20.0, 0.0085, "droop before bias_ok drops");
    check.go_quiet();
    after_edge(0.4);
    bias_ok = 1'b0;
    wait_clocks(5);
    move_rail(1.10, 0.0085);
    move_rail(1.26, 0.0085);
    #3.1 bias_ok = 1'b1;
    wait_clocks(SETTLE_WAIT);
    check.expect_none("no strobe while bias_ok is low or settling");
    check.go_active();
    droop(1.10, 0.0085, 20.0, 0.0085, "droop after bias_ok returns");
    expect_droops(4, 2);
    check_counts("a bias_ok drop pauses the count and keeps it");

    // Reset with count_en still high
    check.go_quiet();
    #0.7 rst_n = 1'b0;
    wait_clocks(4);
    #1.3 rst_n = 1'b1;
    wait_clocks(SETTLE_WAIT);
    check.go_active();
    expect_droops(8, 0);
    check_counts("reset clears the counts");
    droop(0.93, 0.0085, 20.0, 0.0085, "droop after the reset");
    set_count(1'b0);
    expect_droops(0, 1);
    check_counts("counting resumes after the settle blank");
  endtask

  task automatic saturation();
    $display("case 16: line 3 forced low and released 65,540 times while counting the rail");
    start_rail_count();
    check.go_ignore();
    // One clock low and one high, so each toggle gives two events and the queue never grows
    for (int toggle = 0; toggle < 65540; toggle++) begin
      forced_low[3] = 1'b1;
      wait_clocks(1);
      forced_low[3] = 1'b0;
      wait_clocks(1);
    end
    wait_clocks(20);
    check.discard();
    check.go_active();
    set_count(1'b0);
    expect_droops(8, 0);
    expected[6] = 16'hffff;
    expected[7] = 16'hffff;
    check_counts("level 3 counters stop at 65535, the others stay at 0");
  endtask

  string table_path;
  int    table_file;

  initial begin
    if (!$value$plusargs("table=%s", table_path))
      $fatal(1, "droop_logic_tb: no +table=PATH given");
    table_file = $fopen(table_path, "r");
    if (table_file == 0) $fatal(1, "droop_logic_tb: table %s not found", table_path);
    $fclose(table_file);
    $display("droop_logic testbench, table %s", table_path);

    // Let the first clock edge apply the reset before anything is checked
    wait_clocks(2);
    restart(1'b1);
    outputs_watched = 1'b1;
    full_droops();
    partial_droops();
    turn_back();
    short_pulses();
    triangle();
    pad_pulses();
    queue_overflow();
    reset_in_traffic();
    late_bias();
    test_pulses();
    rail_count();
    toggle_in_hold();
    count_drops();
    count_restart();
    count_interruptions();
    saturation();
    check.item(outputs_known, "no unknown output after the first reset");
    $display("droop_logic testbench: %0d clocks simulated, %0d crossings, %0d strobes",
             clocks, check.crossings, check.strobes);
    $display("failures = %0d", check.failures);
    $display("checked = %0d", check.checked);
    $finish_and_return(0);
  end

endmodule
