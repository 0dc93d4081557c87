// Droop logic reset test

`timescale 1ns / 1ps

module reset_test;

  localparam real CLOCK_PERIOD = 4.0;
  localparam int  SAMPLES = 8;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       test_en = 1'bx;
  logic       count_en = 1'bx;
  logic       bias_ok = 1'bx;
  logic [3:0] count_addr = 4'bx;
  logic [7:0] therm = 8'bx;
  logic       mux_sel, strobe, direction, overflow;
  logic [2:0] code;
  logic [15:0] count_data;
  logic [22:0] outputs;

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

  assign outputs = {count_data, overflow, direction, code, strobe, mux_sel};

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  int unknown_bits = 0;
  int sampled_bits = 0;
  int seed = 11;

  // Count unknown output bits once a clock
  task automatic sample(int count);
    repeat (count) begin
      for (int bit_index = 0; bit_index < 23; bit_index++)
        if ($isunknown(outputs[bit_index])) unknown_bits++;
      sampled_bits += 23;
      #(CLOCK_PERIOD);
    end
  endtask

  task automatic unknown_inputs();
    test_en    = 1'bx;
    count_en   = 1'bx;
    bias_ok    = 1'bx;
    count_addr = 4'bx;
    therm      = 8'bx;
  endtask

  task automatic random_inputs();
    test_en    = 1'($random(seed));
    count_en   = 1'($random(seed));
    bias_ok    = 1'($random(seed));
    count_addr = 4'($random(seed));
    therm      = 8'($random(seed));
  endtask

  initial begin
    $display("droop_logic reset test");

    $display("reset asserted at power-up with unknown inputs");
    #1.3 rst_n = 1'b0;
    #(CLOCK_PERIOD);
    sample(SAMPLES);

    $display("reset held with random inputs");
    repeat (SAMPLES) begin
      random_inputs();
      sample(1);
    end

    $display("reset released, random activity for 600 clocks");
    #0.9 rst_n = 1'b1;
    bias_ok = 1'b1;
    repeat (600) begin
      #(CLOCK_PERIOD * 0.73);
      therm = 8'($random(seed));
      count_addr = 4'($random(seed));
      if (($random(seed) & 63) == 0) test_en = ~test_en;
      if (($random(seed) & 63) == 0) count_en = ~count_en;
    end

    $display("reset asserted mid-cycle, inputs unknown");
    #1.7 rst_n = 1'b0;
    unknown_inputs();
    #(CLOCK_PERIOD);
    sample(SAMPLES);

    $display("released and asserted again with random inputs");
    #0.5 rst_n = 1'b1;
    random_inputs();
    #(CLOCK_PERIOD * 5.3);
    rst_n = 1'b0;
    #(CLOCK_PERIOD);
    repeat (SAMPLES) begin
      random_inputs();
      sample(1);
    end

    $display("%0d output bits sampled", sampled_bits);
    $display("unknown_outputs = %0d", unknown_bits);
    $finish_and_return(0);
  end

endmodule
