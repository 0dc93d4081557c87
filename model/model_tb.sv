// Model run on a CMP_IN waveform

`timescale 1ns / 1fs

module model_tb;

  // The comparators integrate in 5 ps steps, so finer samples add nothing
  localparam real SAMPLE_NS = 0.005;

  string stimulus_path, log_path;
  real   cmp_in = 0.0;
  real   rail = 1.2;
  logic  [7:0] therm;
  int    log_file;

  // The mux passes the pad straight to the comparators, so CMP_IN is driven there
  droop_frontend_model frontend (
    .rail_volts (rail),
    .pad_volts  (cmp_in),
    .mux_sel    (1'b1),
    .therm      (therm)
  );

  // Log every line change
  for (genvar level = 0; level < 8; level++) begin : watch
    always @(therm[level])
      if (log_file != 0) $fdisplay(log_file, "flip %0d %.6f %0d", level, $realtime, therm[level]);
  end

  // Play the piecewise-linear waveform, sampled only while it moves
  task automatic play(int file);
    real time_ns, volts, last_time, last_volts;
    int  count, steps;

    last_time = 0.0;
    last_volts = cmp_in;
    while (!$feof(file)) begin
      count = $fscanf(file, "%f %f", time_ns, volts);
      if (count != 2) break;
      if (time_ns < last_time) $fatal(1, "model_tb: time goes back at %f ns", time_ns);
      if (volts == last_volts) begin
        #(time_ns - $realtime);
      end else begin
        steps = $rtoi((time_ns - last_time) / SAMPLE_NS) + 1;
        for (int step = 1; step <= steps; step++) begin
          #(last_time + (time_ns - last_time) * step / steps - $realtime);
          cmp_in = last_volts + (volts - last_volts) * step / steps;
        end
      end
      last_time = time_ns;
      last_volts = volts;
    end
  endtask

  int  stimulus;
  real first_time;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "model_tb: no +stimulus");
    if (!$value$plusargs("log=%s", log_path)) $fatal(1, "model_tb: no +log");
    log_file = $fopen(log_path, "w");
    stimulus = $fopen(stimulus_path, "r");
    if (log_file == 0 || stimulus == 0) $fatal(1, "model_tb: cannot open %s or %s", log_path, stimulus_path);

    // Start the comparators at rest on the first point
    if ($fscanf(stimulus, "%f %f", first_time, cmp_in) != 2 || first_time != 0.0)
      $fatal(1, "model_tb: %s must start with a point at 0 ns", stimulus_path);
    play(stimulus);
    #5;
    $fdisplay(log_file, "end %.6f", $realtime);
    $fclose(log_file);
    $finish;
  end

endmodule
