// Strobe checker against true crossings

`timescale 1ns / 1fs

module strobe_checker (
  input logic       clk,
  input logic       strobe,
  input logic [2:0] code,
  input logic       direction,
  input logic [7:0] therm,
  input real        volts
);

  // A crossing may go without a strobe only together with the next crossing
  // of its level, and only when the two lie less than 5 ns apart. The
  // synchronisers sample every 4 ns, so a shorter line pulse can fall between
  // two samples. The extra 1 ns covers the comparator's integrating delay,
  // which can shorten such a pulse or swallow it.
  localparam real WINDOW_NS = 5.0;

  // Active mode records crossings and strobes. Quiet mode records nothing and
  // fails every strobe, for the logic's blanks. Ignore mode looks at nothing.
  localparam int ACTIVE = 0;
  localparam int QUIET = 1;
  localparam int IGNORE = 2;

  localparam int MATCH = 0;
  localparam int PAIR = 1;
  localparam int MISS = 2;
  localparam int EXTRA = 3;

  localparam int SHOWN_EVENTS = 40;

  // The model sees the rail through the 2/3 divider
  localparam real DIVIDER = 2.0 / 3.0;

  // A turn of the rail this close to a trip (at the comparator) may or may not switch it
  localparam real GRAZE_VOLTS = 0.1e-3;

  int mode = IGNORE;

  // Totals
  int failures = 0;
  int checked = 0;
  int crossings = 0;
  int strobes = 0;
  int quiet_strobes = 0;
  int dropped_pairs = 0;
  int grazes = 0;
  int last_failures = 0;
  int last_strobes = 0;

  // Line latency after each true crossing that gave a strobe, ns
  int  latencies = 0;
  real latency_min = 1.0e30;
  real latency_max = -1.0e30;

  // Crossings and strobes since the last flush
  real cross_time[$];
  int  cross_level[$];
  bit  cross_up[$];
  bit  cross_graze[$];
  real line_time[$];
  int  line_level[$];
  bit  line_up[$];
  real strobe_time[$];
  int  strobe_level[$];
  bit  strobe_up[$];

  bit  above[8];
  bit  graze_next[8];
  real last_volts;
  int  heading = 0;
  real last_turn = -1.0e30;
  bit  started = 1'b0;
  real threshold[8];
  real band_low, band_high;

  function automatic string event_name(int level, bit up);
    return $sformatf("%0d%s", level, up ? "u" : "d");
  endfunction

  // Find the thresholds on either side, so that most updates cost two compares
  task automatic find_band();
    band_low = -1.0e30;
    band_high = 1.0e30;
    for (int level = 0; level < 8; level++)
      if (above[level]) begin
        if (threshold[level] > band_low) band_low = threshold[level];
      end else begin
        if (threshold[level] < band_high) band_high = threshold[level];
      end
  endtask

  // Take each level's threshold from the model's own trips in the table
  task automatic read_trips();
    int    file, level, count;
    string path, line, kind;
    real   trip;
    bit    found[8];

    if (!$value$plusargs("table=%s", path)) $fatal(1, "strobe_checker: no +table= with the model's trips");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "strobe_checker: cannot open table '%s'", path);
    while ($fgets(line, file)) begin
      count = $sscanf(line, "%s %d %f", kind, level, trip);
      if (count == 3 && kind == "trip" && level >= 0 && level < 8) begin
        threshold[level] = trip / DIVIDER;
        found[level] = 1'b1;
      end
    end
    $fclose(file);
    for (level = 0; level < 8; level++)
      if (!found[level]) $fatal(1, "strobe_checker: table '%s' has no trip for level %0d", path, level);
  endtask

  task automatic start_levels();
    read_trips();
    for (int level = 0; level < 8; level++)
      above[level] = volts > threshold[level];
    find_band();
    last_volts = volts;
    started = 1'b1;
  endtask

  task automatic record(int level, bit up);
    if (mode != ACTIVE) return;
    cross_time.push_back($realtime);
    cross_level.push_back(level);
    cross_up.push_back(up);
    cross_graze.push_back(graze_next[level]);
    graze_next[level] = 1'b0;
    crossings++;
  endtask

  // Excuse the crossings next to a turn within GRAZE_VOLTS of a trip: the
  // last crossing of that level if it came after the previous turn, and the
  // next one if it comes before the next turn. An older crossing was followed
  // by a turn far from this trip, so its strobe is owed whatever this turn does.
  task automatic check_turn(real turn_volts);
    int  index;
    real distance;

    for (int level = 0; level < 8; level++) begin
      graze_next[level] = 1'b0;
      distance = turn_volts * DIVIDER - threshold[level] * DIVIDER;
      if (distance < GRAZE_VOLTS && -distance < GRAZE_VOLTS && mode == ACTIVE) begin
        grazes++;
        graze_next[level] = 1'b1;
        index = cross_level.size() - 1;
        while (index >= 0 && cross_level[index] != level) index--;
        if (index >= 0 && cross_time[index] >= last_turn) cross_graze[index] = 1'b1;
      end
    end
    last_turn = $realtime;
  endtask

  // Track the levels, falling ones from the top and rising ones from the bottom
  always @(volts) begin
    if (!started) begin
      start_levels();
    end else begin
      if (volts > last_volts) begin
        if (heading < 0) check_turn(last_volts);
        heading = 1;
      end else if (volts < last_volts) begin
        if (heading > 0) check_turn(last_volts);
        heading = -1;
      end
      last_volts = volts;
    end
    if (started && (volts < band_low || volts > band_high)) begin
      for (int level = 7; level >= 0; level--)
        if (above[level] && volts < threshold[level]) begin
          above[level] = 1'b0;
          record(level, 1'b0);
        end
      for (int level = 0; level < 8; level++)
        if (!above[level] && volts > threshold[level]) begin
          above[level] = 1'b1;
          record(level, 1'b1);
        end
      find_band();
    end
  end

  initial begin
    #0.001;
    if (!started) start_levels();
  end

  // Collect line edges
  for (genvar level = 0; level < 8; level++) begin : lines
    always @(therm[level])
      if (mode == ACTIVE && (therm[level] === 1'b0 || therm[level] === 1'b1)) begin
        line_time.push_back($realtime);
        line_level.push_back(level);
        line_up.push_back(therm[level]);
      end
  end

  // Collect strobes
  always @(posedge clk)
    if (mode != IGNORE) begin
      if (strobe !== 1'b0 && strobe !== 1'b1) begin
        $display("  FAIL  strobe unknown at %.3f ns", $realtime);
        failures++;
        checked++;
      end else if (strobe && mode == QUIET) begin
        $display("  FAIL  strobe %s at %.3f ns while the logic should be blank",
                 event_name(code, direction), $realtime);
        failures++;
        checked++;
        quiet_strobes++;
      end else if (strobe) begin
        strobe_time.push_back($realtime);
        strobe_level.push_back(code);
        strobe_up.push_back(direction);
        strobes++;
      end
    end

  // Switch modes
  task automatic go_quiet();
    mode = QUIET;
  endtask

  task automatic go_active();
    mode = ACTIVE;
  endtask

  task automatic go_ignore();
    mode = IGNORE;
  endtask

  // Forget what was collected since the last flush
  task automatic discard();
    cross_time.delete();
    cross_level.delete();
    cross_up.delete();
    cross_graze.delete();
    line_time.delete();
    line_level.delete();
    line_up.delete();
    strobe_time.delete();
    strobe_level.delete();
    strobe_up.delete();
  endtask

  // Count one checked item
  task automatic item(bit ok, string what, bit verbose = 1'b1);
    checked++;
    if (!ok) begin
      failures++;
      $display("  FAIL  %s", what);
    end else if (verbose) begin
      $display("  pass  %s", what);
    end
  endtask

  // Require that no strobe came while quiet since the last call
  task automatic expect_none(string what);
    item(quiet_strobes == 0, what);
    quiet_strobes = 0;
  endtask

  // Alignment results, by strobe and by crossing
  int matched[];
  bit missed[], extra[];

  // Order faults, printed after the case's headline
  string order_faults[$];

  // One level's crossings and strobes. Icarus crashes on queues declared
  // inside an automatic task, so these live here.
  int crossing_index[$];
  int strobe_index[$];

  // Align the strobes of one level with its crossings. Every strobe matches
  // a later crossing of its level and direction, a crossing may drop out
  // only with the next crossing of its level inside the window, and
  // everything else is a miss or an extra. Crossings from cleared_from on
  // may go missing without a failure, since a reset or blank cleared them.
  task automatic align_level(int level, real cleared_from);
    int  count_c, count_s, columns, here, best, cost_here, i, j;
    int  cost[], choice[];

    crossing_index.delete();
    strobe_index.delete();
    foreach (cross_level[index])
      if (cross_level[index] == level) crossing_index.push_back(index);
    foreach (strobe_level[index])
      if (strobe_level[index] == level) strobe_index.push_back(index);
    count_c = crossing_index.size();
    count_s = strobe_index.size();
    if (count_c == 0 && count_s == 0) return;

    columns = count_s + 1;
    cost = new[(count_c + 1) * columns];
    choice = new[(count_c + 1) * columns];

    // Fill the cost table from the end
    for (i = count_c; i >= 0; i--)
      for (j = count_s; j >= 0; j--) begin
        here = i * columns + j;
        if (i == count_c && j == count_s) begin
          cost[here] = 0;
          choice[here] = MATCH;
          continue;
        end
        // A pair is tried before a match, so that of two alignments that cost the same the one
        // that gives each strobe the later crossing wins. A strobe follows the crossing that set
        // its line, and an earlier crossing of a pair that came back would put it out of order.
        best = 1 << 30;
        if (i + 1 < count_c &&
            cross_time[crossing_index[i + 1]] - cross_time[crossing_index[i]] < WINDOW_NS &&
            cost[(i + 2) * columns + j] < best) begin
          best = cost[(i + 2) * columns + j];
          choice[here] = PAIR;
        end
        if (i < count_c && j < count_s &&
            cross_up[crossing_index[i]] == strobe_up[strobe_index[j]] &&
            strobe_time[strobe_index[j]] > cross_time[crossing_index[i]] &&
            cost[(i + 1) * columns + j + 1] < best) begin
          best = cost[(i + 1) * columns + j + 1];
          choice[here] = MATCH;
        end
        if (i < count_c) begin
          cost_here = cross_time[crossing_index[i]] >= cleared_from || cross_graze[crossing_index[i]] ? 0 : 1;
          if (cost[(i + 1) * columns + j] + cost_here < best) begin
            best = cost[(i + 1) * columns + j] + cost_here;
            choice[here] = MISS;
          end
        end
        if (j < count_s && cost[i * columns + j + 1] + 1 < best) begin
          best = cost[i * columns + j + 1] + 1;
          choice[here] = EXTRA;
        end
        cost[here] = best;
      end

    // Walk the cheapest path
    i = 0;
    j = 0;
    while (i < count_c || j < count_s) begin
      case (choice[i * columns + j])
        MATCH: begin
          matched[strobe_index[j]] = crossing_index[i];
          i++;
          j++;
        end
        PAIR: begin
          dropped_pairs++;
          i += 2;
        end
        MISS: begin
          if (cross_time[crossing_index[i]] < cleared_from && !cross_graze[crossing_index[i]])
            missed[crossing_index[i]] = 1'b1;
          i++;
        end
        default: begin
          extra[strobe_index[j]] = 1'b1;
          j++;
        end
      endcase
    end
  endtask

  // Check everything collected since the last flush
  task automatic flush(string what, bit verbose = 1'b1, real cleared_from = 1.0e30);
    int    found, previous, shown;
    string expected_text, seen_text;

    matched = new[strobe_time.size()];
    extra = new[strobe_time.size()];
    missed = new[cross_time.size()];
    foreach (matched[index]) matched[index] = -1;

    for (int level = 0; level < 8; level++)
      align_level(level, cleared_from);

    found = 0;
    foreach (missed[index]) if (missed[index]) found++;
    foreach (extra[index]) if (extra[index]) found++;

    // Matched strobes must keep the order of their crossings
    previous = -1;
    foreach (matched[index])
      if (matched[index] >= 0) begin
        if (previous >= 0 && cross_time[matched[index]] < cross_time[previous]) begin
          found++;
          order_faults.push_back($sformatf("strobe %s at %.3f ns came after %s, whose crossing is later",
                                           event_name(strobe_level[index], strobe_up[index]),
                                           strobe_time[index],
                                           event_name(cross_level[previous], cross_up[previous])));
        end
        previous = matched[index];
      end

    // Latency of the line after each matched crossing
    foreach (matched[index])
      if (matched[index] >= 0)
        foreach (line_time[entry])
          if (line_level[entry] == cross_level[matched[index]] && line_up[entry] == cross_up[matched[index]] &&
              line_time[entry] >= cross_time[matched[index]]) begin
            if (line_time[entry] - cross_time[matched[index]] < latency_min)
              latency_min = line_time[entry] - cross_time[matched[index]];
            if (line_time[entry] - cross_time[matched[index]] > latency_max)
              latency_max = line_time[entry] - cross_time[matched[index]];
            latencies++;
            break;
          end

    checked += strobe_time.size();
    failures += found;
    last_failures = found;
    last_strobes = strobe_time.size();

    if (found != 0) begin
      expected_text = "";
      seen_text = "";
      shown = 0;
      foreach (cross_time[index])
        if (shown++ < SHOWN_EVENTS)
          expected_text = {expected_text, " ", event_name(cross_level[index], cross_up[index])};
      if (cross_time.size() > SHOWN_EVENTS) expected_text = {expected_text, " ..."};
      shown = 0;
      foreach (strobe_time[index])
        if (shown++ < SHOWN_EVENTS)
          seen_text = {seen_text, " ", event_name(strobe_level[index], strobe_up[index])};
      if (strobe_time.size() > SHOWN_EVENTS) seen_text = {seen_text, " ..."};
      $display("  FAIL  %s (%0d strobes, %0d failures)", what, strobe_time.size(), found);
      $display("        expected%s", expected_text);
      $display("        seen    %s", seen_text);
      foreach (missed[index])
        if (missed[index])
          $display("        missing %s, crossing at %.3f ns",
                   event_name(cross_level[index], cross_up[index]), cross_time[index]);
      foreach (extra[index])
        if (extra[index])
          $display("        extra %s at %.3f ns",
                   event_name(strobe_level[index], strobe_up[index]), strobe_time[index]);
      foreach (order_faults[index]) $display("        %s", order_faults[index]);
    end else if (verbose) begin
      $display("  pass  %s (%0d strobe%s)", what, strobe_time.size(),
               strobe_time.size() == 1 ? "" : "s");
    end

    order_faults.delete();
    discard();
  endtask

endmodule
