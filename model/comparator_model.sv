// Comparator delay model

`timescale 1ns / 1fs

module comparator_model #(
  parameter        TABLE     = "",
  parameter real   THRESHOLD = 0.64
) (
  input  real  in_volts,
  output logic out
);

  localparam int MAX_TAPS = 8;
  localparam int MAX_POINTS = 16;

  // Delay table as read, one curve per tap and edge (0 rise, 1 fall)
  real table_tap[MAX_TAPS];
  real table_t0[MAX_TAPS][2];
  real table_overdrive[MAX_POINTS];
  real table_delay[MAX_TAPS][2][MAX_POINTS];
  int  taps = 0;
  int  points = 0;

  // This comparator's curves at its own threshold
  real t0[2];
  real charge[2][MAX_POINTS];

  function automatic int tap_index(real volts);
    for (int i = 0; i < taps; i++)
      if (volts > table_tap[i] - 1e-6 && volts < table_tap[i] + 1e-6) return i;
    table_tap[taps] = volts;
    taps++;
    return taps - 1;
  endfunction

  function automatic int point_index(real overdrive);
    for (int i = 0; i < points; i++)
      if (overdrive > table_overdrive[i] - 1e-9 && overdrive < table_overdrive[i] + 1e-9) return i;
    table_overdrive[points] = overdrive;
    points++;
    return points - 1;
  endfunction

  // Read the table
  task automatic read_table();
    int    file, count;
    string path, line, kind, edge_name;
    real   tap, overdrive_mv, value;

    // Take the table from +table= when no parameter names it
    path = TABLE;
    if (path == "" && !$value$plusargs("table=%s", path))
      $fatal(1, "comparator_model: no TABLE parameter and no +table=");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "comparator_model: cannot open table '%s'", path);
    while ($fgets(line, file)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      count = $sscanf(line, "%s", kind);
      if (kind == "t0") begin
        count = $sscanf(line, "%s %f %s %f", kind, tap, edge_name, value);
        if (count != 4) $fatal(1, "comparator_model: bad line '%s'", line);
        table_t0[tap_index(tap)][edge_name == "fall"] = value;
      end else if (kind == "delay") begin
        count = $sscanf(line, "%s %f %s %f %f", kind, tap, edge_name, overdrive_mv, value);
        if (count != 5) $fatal(1, "comparator_model: bad line '%s'", line);
        table_delay[tap_index(tap)][edge_name == "fall"][point_index(overdrive_mv * 1e-3)] = value;
      end else begin
        $fatal(1, "comparator_model: bad line '%s'", line);
      end
    end
    $fclose(file);
    if (taps < 1 || points < 2) $fatal(1, "comparator_model: table '%s' is empty", path);
  endtask

  // Sort taps and overdrives so that interpolation can walk them
  task automatic sort_table();
    real swap;
    for (int i = 0; i < taps; i++)
      for (int j = 0; j < taps - 1 - i; j++)
        if (table_tap[j] > table_tap[j + 1]) begin
          swap = table_tap[j]; table_tap[j] = table_tap[j + 1]; table_tap[j + 1] = swap;
          for (int sense = 0; sense < 2; sense++) begin
            swap = table_t0[j][sense]; table_t0[j][sense] = table_t0[j + 1][sense];
            table_t0[j + 1][sense] = swap;
            for (int p = 0; p < points; p++) begin
              swap = table_delay[j][sense][p];
              table_delay[j][sense][p] = table_delay[j + 1][sense][p];
              table_delay[j + 1][sense][p] = swap;
            end
          end
        end
    for (int i = 0; i < points; i++)
      for (int j = 0; j < points - 1 - i; j++)
        if (table_overdrive[j] > table_overdrive[j + 1]) begin
          swap = table_overdrive[j]; table_overdrive[j] = table_overdrive[j + 1];
          table_overdrive[j + 1] = swap;
          for (int tap = 0; tap < taps; tap++)
            for (int sense = 0; sense < 2; sense++) begin
              swap = table_delay[tap][sense][j];
              table_delay[tap][sense][j] = table_delay[tap][sense][j + 1];
              table_delay[tap][sense][j + 1] = swap;
            end
        end
  endtask

  // Interpolate the curves to this threshold, then turn each delay d into
  // the charge K = (d - t0) V that the first stage integrates
  task automatic build_curves();
    int  low = 0, high = 0;
    real weight = 0.0, delay;

    if (THRESHOLD >= table_tap[taps - 1]) begin
      low = taps - 1; high = taps - 1;
    end else if (THRESHOLD > table_tap[0]) begin
      while (table_tap[high] < THRESHOLD) high++;
      low = high - 1;
      weight = (THRESHOLD - table_tap[low]) / (table_tap[high] - table_tap[low]);
    end

    for (int sense = 0; sense < 2; sense++) begin
      t0[sense] = (1.0 - weight) * table_t0[low][sense] + weight * table_t0[high][sense];
      for (int p = 0; p < points; p++) begin
        delay = (1.0 - weight) * table_delay[low][sense][p] + weight * table_delay[high][sense][p];
        if (delay <= t0[sense])
          $fatal(1, "comparator_model: delay %f ns below t0 %f ns", delay, t0[sense]);
        charge[sense][p] = (delay - t0[sense]) * table_overdrive[p];
      end
    end
  endtask

  // K(V), linear in ln V between points and held beyond the ends
  function automatic real charge_needed(int sense, real overdrive);
    real position;
    if (overdrive <= table_overdrive[0]) return charge[sense][0];
    for (int p = 1; p < points; p++)
      if (overdrive <= table_overdrive[p]) begin
        position = $ln(overdrive / table_overdrive[p - 1]) /
                   $ln(table_overdrive[p] / table_overdrive[p - 1]);
        return charge[sense][p - 1] + position * (charge[sense][p] - charge[sense][p - 1]);
      end
    return charge[sense][points - 1];
  endfunction

  // Firing state
  // The integral runs while the input is past the threshold on the side
  // that flips the output, and restarts whenever it turns back.
  real integral = 0.0;
  real last_time = 0.0;
  real last_overdrive = 0.0;
  bit  committed = 1'b0;
  bit  ready = 1'b0;
  int  schedule = 0;

  function automatic int edge_of(logic state);
    return state ? 1 : 0;
  endfunction

  function automatic real overdrive_of(real volts, logic state);
    return state ? THRESHOLD - volts : volts - THRESHOLD;
  endfunction

  task automatic flip();
    committed = 1'b1;
    #(t0[edge_of(out)]);
    out = ~out;
    committed = 1'b0;
    integral = 0.0;
    last_overdrive = 0.0;
    evaluate();
  endtask

  // Scheduled firings carry the schedule count at the time they were made, so a
  // later input change voids them. Nonblocking assignments with a delay keep the
  // value of the count without holding a process per firing.
  int fire_request = 0;

  task automatic evaluate();
    real now, overdrive, remaining;

    now = $realtime;
    if (last_overdrive > 0.0) integral += last_overdrive * (now - last_time);
    overdrive = overdrive_of(in_volts, out);
    last_time = now;
    last_overdrive = overdrive;
    schedule++;
    if (overdrive <= 0.0) begin
      integral = 0.0;
      return;
    end

    remaining = charge_needed(edge_of(out), overdrive) - integral;
    if (remaining <= 0.0) fire_request <= schedule;
    else                  fire_request <= #(remaining / overdrive) schedule;
  endtask

  always @(fire_request)
    if (fire_request == schedule && !committed) flip();

  // Start settled on the first input value, whichever of these sees it first
  task automatic settle();
    out = in_volts > THRESHOLD;
    last_time = $realtime;
    ready = 1'b1;
  endtask

  initial begin
    read_table();
    sort_table();
    build_curves();
    #0;
    if (!ready) settle();
  end

  always @(in_volts)
    if (!ready)          settle();
    else if (!committed) evaluate();

endmodule
