// Long droop records

`timescale 1ns / 1fs

module droop_records_tb;

  localparam real CLOCK_PERIOD = 4.0;
  localparam real STEP_NS = 0.02;
  localparam real TOP_VOLTS = 1.26;
  localparam real PI = 3.14159265358979;
  localparam int  SETTLE_WAIT = 300;
  localparam int  DRAIN_CLOCKS = 40;
  localparam int  MAX_EPISODES = 5000;
  localparam int  PROGRESS_EPISODES = 50;
  localparam int  WATCHDOG_CLOCKS = 2000000;

  // Keep the ripple at 4 to 8 mV and 9 to 10 ns. Up to 10 ns, a ripple
  // centred on a threshold crosses it at most 5 ns apart, inside the
  // checker's window, and from 9 ns a rail resting there stays below one
  // event a clock. A slower or smaller ripple makes shallow excursions that
  // outlast the window without moving the comparator, which the checker
  // would count as misses.
  localparam real RIPPLE_MIN_VOLTS = 0.004;
  localparam real RIPPLE_MAX_VOLTS = 0.008;
  localparam real RIPPLE_MIN_NS = 9.0;
  localparam real RIPPLE_MAX_NS = 10.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       bias_ok = 1'b0;
  logic [7:0] therm;
  logic       mux_sel, strobe, direction, overflow;
  logic [2:0] code;
  logic [15:0] count_data;

  droop_logic dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .therm      (therm),
    .test_en    (1'b0),
    .count_en   (1'b0),
    .bias_ok    (bias_ok),
    .count_addr (4'd0),
    .mux_sel    (mux_sel),
    .strobe     (strobe),
    .code       (code),
    .direction  (direction),
    .overflow   (overflow),
    .count_data (count_data)
  );

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  real rail_volts = TOP_VOLTS;

  droop_frontend_model frontend (
    .rail_volts (rail_volts),
    .pad_volts  (0.60),
    .mux_sel    (mux_sel),
    .therm      (therm)
  );

  strobe_checker check (
    .clk       (clk),
    .strobe    (strobe),
    .code      (code),
    .direction (direction),
    .therm     (therm),
    .volts     (rail_volts)
  );

  // Watchdog
  int clocks = 0;

  always @(posedge clk) begin
    clocks++;
    if (clocks > WATCHDOG_CLOCKS) begin
      $display("  FAIL  watchdog: %0d clocks without finishing", WATCHDOG_CLOCKS);
      $finish_and_return(2);
    end
  end

  // Seeded draws
  int seed;

  function automatic real uniform(real low, real high);
    return low + (high - low) * $dist_uniform(seed, 0, 1000000) / 1.0e6;
  endfunction

  // The model's own thresholds, which the checker reads from the table
  function automatic real threshold(int level);
    return check.threshold[level];
  endfunction

  task automatic wait_clocks(int count);
    repeat (count) @(posedge clk);
  endtask

  // One droop: fall and rise with ripple, rest at the bottom, then rest at
  // the top until the queue has drained. The rail is updated only while it
  // moves, so the ripple stays off during a rest that no threshold is near.
  real bottom, fall_slope, rise_slope, rest_ns, ripple_volts, ripple_ns, ripple_phase;
  int  bottom_kind, bottom_level, overflow_episode = 0;
  bit  rest_ripple;

  task automatic pick_episode();
    bottom_level = $dist_uniform(seed, 0, 7);
    bottom_kind = $dist_uniform(seed, 0, 19);
    ripple_volts = uniform(RIPPLE_MIN_VOLTS, RIPPLE_MAX_VOLTS);
    ripple_ns = uniform(RIPPLE_MIN_NS, RIPPLE_MAX_NS);
    ripple_phase = uniform(0.0, 2.0 * PI);

    // Rest on a threshold, between two, or beyond threshold 0. A rest on a
    // threshold is set off it by at least a quarter of the ripple, because
    // a slow comparator cannot decide a rail whose mean sits on its threshold.
    rest_ripple = bottom_kind < 10;
    if (bottom_kind < 10)
      bottom = threshold(bottom_level) + ($dist_uniform(seed, 0, 1) ? 1.0 : -1.0) *
               uniform(0.25, 0.8) * ripple_volts;
    else if (bottom_kind < 17)
      bottom = threshold(bottom_level) - uniform(0.008, 0.032);
    else
      bottom = uniform(0.90, 0.945);

    // Slopes spread evenly in log between 2 and 20 mV/ns
    fall_slope = 0.002 * 10.0 ** uniform(0.0, 1.0);
    rise_slope = 0.002 * 10.0 ** uniform(0.0, 1.0);
    rest_ns = uniform(20.0, 200.0);
  endtask

  // Move the rail along a ramp with ripple, in steps of at most 20 ps
  real ripple_start;

  task automatic ramp(real from, real to, real duration_ns, bit ripple);
    int steps = $rtoi(duration_ns / STEP_NS) + 1;
    for (int step = 1; step <= steps; step++) begin
      #(duration_ns / steps);
      rail_volts = from + (to - from) * step / steps;
      if (ripple)
        rail_volts += ripple_volts * $sin(2.0 * PI * ($realtime - ripple_start) / ripple_ns +
                                          ripple_phase);
    end
  endtask

  task automatic run_episode();
    @(posedge clk);
    ripple_start = $realtime;
    ramp(TOP_VOLTS, bottom, (TOP_VOLTS - bottom) / fall_slope, 1'b1);
    if (rest_ripple) begin
      ramp(bottom, bottom, rest_ns, 1'b1);
    end else begin
      rail_volts = bottom;
      #(rest_ns);
    end
    ramp(bottom, TOP_VOLTS, (TOP_VOLTS - bottom) / rise_slope, 1'b1);
    rail_volts = TOP_VOLTS;
    wait_clocks(DRAIN_CLOCKS);
  endtask

  int episodes = 0;
  int target = 10000;

  initial begin
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "droop_records_tb: no +seed=N given");
    if ($value$plusargs("target=%d", target) && target < 1) $fatal(1, "droop_records_tb: +target must be positive");
    $display("droop records, seed %0d", seed);

    // Reset and let the settling blank run out
    wait_clocks(2);
    #0.7 rst_n = 1'b0;
    bias_ok = 1'b1;
    wait_clocks(4);
    #1.3 rst_n = 1'b1;
    check.go_quiet();
    wait_clocks(SETTLE_WAIT);
    check.go_active();

    while ((check.crossings < target || check.strobes < target) && episodes < MAX_EPISODES) begin
      episodes++;
      pick_episode();
      run_episode();
      check.flush($sformatf("episode %0d: bottom %.4f V, %.1f and %.1f mV/ns, %.0f ns rest, %.1f mV ripple at %.1f ns",
                            episodes, bottom, 1.0e3 * fall_slope, 1.0e3 * rise_slope, rest_ns,
                            1.0e3 * ripple_volts, ripple_ns), 1'b0);
      if (overflow === 1'b1 && overflow_episode == 0) begin
        overflow_episode = episodes;
        $display("  FAIL  overflow rose in episode %0d", episodes);
      end
      if (episodes % PROGRESS_EPISODES == 0)
        $display("episode %0d: %0d crossings, %0d strobes, %0d failures", episodes,
                 check.crossings, check.strobes, check.failures);
    end

    check.item(check.crossings >= target && check.strobes >= target,
               $sformatf("%0d crossings and %0d strobes in %0d episodes", check.crossings, check.strobes,
                         episodes));
    check.item(check.latencies > 0, $sformatf("%0d line latencies taken", check.latencies));
    check.item(overflow_episode == 0, "overflow never rose");
    $display("droop records: %0d episodes, %0d clocks simulated, %0d crossing pairs inside the window without strobes",
             episodes, clocks, check.dropped_pairs);
    $display("droop records: line latency %.1f to %.1f ps after the true crossing, over %0d strobes",
             1.0e3 * check.latency_min, 1.0e3 * check.latency_max, check.latencies);
    $display("records_grazes = %0d", check.grazes);
    $display("records_latency_min_ps = %.1f", 1.0e3 * check.latency_min);
    $display("records_latency_max_ps = %.1f", 1.0e3 * check.latency_max);
    $display("records_excused_pairs = %0d", check.dropped_pairs);
    $display("records_failures = %0d", check.failures);
    $display("records_crossings = %0d", check.crossings);
    $display("records_strobes = %0d", check.strobes);
    $finish_and_return(0);
  end

endmodule
