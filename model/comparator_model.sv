// Comparator model

`timescale 1ns / 1fs

module comparator_model #(
  parameter      TABLE = "",
  parameter int  INDEX = 0,
  parameter real CREEP_STEP_NS = 0.02
) (
  input  real  in_volts,
  output logic out
);

  // Steps while the states move fast; CREEP_STEP_NS is the step while they creep
  localparam real STEP_NS = 0.005;
  localparam real CREEP_VOLTS_PER_NS = 0.05;
  localparam real GRID_VOLTS = 0.001;
  localparam int  CURVE_POINTS = 1024;
  localparam int  DRIVE_POINTS = 501;
  localparam int  RISE = 0;
  localparam int  FALL = 1;

  // The output delay grows as 1/sqrt of the second stage's slope, so a stalled stage must not give an
  // endless delay
  localparam real SLOPE_FLOOR_MV_PER_NS = 1.0;

  // Away from the trip the first stage sits on its rest curve and the comparator sleeps. It wakes
  // and steps again once the input leaves a window of a third of its distance from the trip, so
  // a step from far away starts from the rest it had there, and a slow drift is followed.
  localparam real BAND_VOLTS = 0.010;
  localparam real WINDOW_SHARE = 0.33;

  // This comparator's trip on CMP_IN
  real trip = 0.0;

  // First stage at rest: the overdrive vrest at which u would rest, and the second stage's gain
  real curve_low = 0.0;
  real curve_high = 0.0;
  int  curve_points = 0;
  real curve_vrest[CURVE_POINTS];
  real curve_miller[CURVE_POINTS];

  // G(vrest(u)) for each edge on the same grid, so that a step reads one index of u
  real rest_drive[2][CURVE_POINTS];

  // Pair drive G/C by edge, V/ns, at the table's knots, then on a uniform grid of overdrive from drive_low
  localparam int KNOTS = 32;
  real knot_volts[2][KNOTS], knot_drive[2][KNOTS];
  int  knots[2] = '{0, 0};
  real drive_low = -0.25;
  real drive[2][DRIVE_POINTS];
  real miller_factor[2];

  // Second stage by the edge it waits for
  real tau[2], hold[2], fire_level[2], delay[2], slope_delay[2];
  bit  second_read[2] = '{1'b0, 1'b0};

  // Read this comparator's lines of the table
  task automatic read_table();
    int    file, count, comparator, lines;
    string path, line, kind, edge_name;
    real   a, b, c, d, e;
    int    side;

    path = TABLE;
    if (path == "" && !$value$plusargs("table=%s", path))
      $fatal(1, "comparator_model: no TABLE parameter and no +table=");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "comparator_model: cannot open table '%s'", path);
    lines = 0;
    while ($fgets(line, file)) begin
      lines++;
      if (line.len() < 2 || line[0] == "#") continue;
      count = $sscanf(line, "%s %d", kind, comparator);
      if (count != 2) $fatal(1, "comparator_model: %s line %0d not understood", path, lines);
      if (comparator != INDEX) continue;
      if (kind == "trip") begin
        count = $sscanf(line, "%s %d %f", kind, comparator, a);
        if (count != 3) $fatal(1, "comparator_model: %s line %0d not understood", path, lines);
        trip = a;
      end else if (kind == "curve") begin
        count = $sscanf(line, "%s %d %f %f %f", kind, comparator, a, b, c);
        if (count != 5 || curve_points >= CURVE_POINTS)
          $fatal(1, "comparator_model: %s line %0d not understood", path, lines);
        if (curve_points == 0) curve_low = a * 1e-3;
        else if (a * 1e-3 - curve_low - curve_points * GRID_VOLTS > 1e-6 ||
                 a * 1e-3 - curve_low - curve_points * GRID_VOLTS < -1e-6)
          $fatal(1, "comparator_model: %s line %0d is off the 1 mV grid", path, lines);
        curve_vrest[curve_points] = b * 1e-3;
        curve_miller[curve_points] = c;
        curve_points++;
      end else if (kind == "drive") begin
        count = $sscanf(line, "%s %d %s %f %f", kind, comparator, edge_name, a, b);
        side = edge_name == "fall" ? FALL : RISE;
        if (count != 5 || knots[side] >= KNOTS ||
            (knots[side] > 0 && a * 1e-3 <= knot_volts[side][knots[side] - 1]))
          $fatal(1, "comparator_model: %s line %0d not understood", path, lines);
        knot_volts[side][knots[side]] = a * 1e-3;
        knot_drive[side][knots[side]] = b * 1e-3;
        knots[side]++;
      end else if (kind == "miller") begin
        count = $sscanf(line, "%s %d %s %f", kind, comparator, edge_name, a);
        if (count != 4) $fatal(1, "comparator_model: %s line %0d not understood", path, lines);
        miller_factor[edge_name == "fall" ? FALL : RISE] = a;
      end else if (kind == "second") begin
        count = $sscanf(line, "%s %d %s %f %f %f %f %f", kind, comparator, edge_name, a, b, c, d, e);
        if (count != 8) $fatal(1, "comparator_model: %s line %0d not understood", path, lines);
        side = edge_name == "fall" ? FALL : RISE;
        tau[side] = a;
        hold[side] = b * 1e-3;
        fire_level[side] = c * 1e-3;
        delay[side] = d;
        slope_delay[side] = e;
        second_read[side] = 1'b1;
      end else begin
        $fatal(1, "comparator_model: %s line %0d has unknown kind '%s'", path, lines, kind);
      end
    end
    $fclose(file);
    if (trip == 0.0 || curve_points < 10 || knots[RISE] < 3 || knots[FALL] < 3 ||
        !second_read[RISE] || !second_read[FALL])
      $fatal(1, "comparator_model: table '%s' lacks comparator %0d", path, INDEX);
  endtask

  // Look-ups on the uniform grids, held beyond their ends, for the start only
  function automatic real rest_input(real u);
    real position = (u - curve_low) / GRID_VOLTS;
    int  index = position <= 0.0 ? 0 : position >= curve_points - 1 ? curve_points - 2 : $rtoi(position);
    real weight = position <= 0.0 ? 0.0 : position >= curve_points - 1 ? 1.0 : position - index;
    return curve_vrest[index] + weight * (curve_vrest[index + 1] - curve_vrest[index]);
  endfunction

  function automatic real drive_at(int side, real overdrive);
    real position = (overdrive - drive_low) / GRID_VOLTS;
    int  last = DRIVE_POINTS - 1;
    int  index = position <= 0.0 ? 0 : position >= last ? last - 1 : $rtoi(position);
    real weight = position <= 0.0 ? 0.0 : position >= last ? 1.0 : position - index;
    return drive[side][index] + weight * (drive[side][index + 1] - drive[side][index]);
  endfunction

  // States, in volts: u is x less d less its value at the trip, p the second stage in the same terms
  real u = 0.0;
  real p = 0.0;
  real last_ns = 0.0;
  bit  fast = 1'b1;
  bit  asleep = 1'b0;
  bit  committed = 1'b0;

  // Window of the input in which a sleeping comparator stays asleep
  real window_low = 0.0;
  real window_high = 0.0;
  wire [1:0] zone = (in_volts > window_low) + (in_volts > window_high);

  // Schedule the line's flip once the second stage fires
  int flip_request = 0;
  int flips = 0;

  task automatic fire(real fire_ns, real slope);
    int  waiting = out ? FALL : RISE;
    real wait_ns;

    committed = 1'b1;
    wait_ns = fire_ns + delay[waiting] +
              slope_delay[waiting] / $sqrt(1.0e3 * slope > SLOPE_FLOOR_MV_PER_NS ? 1.0e3 * slope : SLOPE_FLOOR_MV_PER_NS)
              - $realtime;
    flips++;
    if (wait_ns <= 0.0) flip_request <= flips;
    else                flip_request <= #(wait_ns) flips;
  endtask

  always @(flip_request) begin
    out = ~out;
    committed = 1'b0;
  end

  // One step of both stages with the input held at vid
  // Icarus spends more on a function call than on the arithmetic, so the grid look-ups are written out.
  int  side, waiting, index;
  real position, weight, vrest, miller, drive_vid, drive_rest, sense, moved, after, share, pushed, held, part;
  real fast_share[2], creep_share[2];
  real moved_by = 1.0;
  real stepped_vid = 0.0;
  real input_change = 1.0;

  task step(input real step_ns, input real vid);

    // look up the rest, the Miller gain and the drive at the rest for this u
    position = (u - curve_low) / GRID_VOLTS;
    index = position <= 0.0 ? 0 : position >= curve_points - 1 ? curve_points - 2 : $rtoi(position);
    weight = position <= 0.0 ? 0.0 : position >= curve_points - 1 ? 1.0 : position - index;
    vrest = curve_vrest[index] + weight * (curve_vrest[index + 1] - curve_vrest[index]);
    miller = curve_miller[index] + weight * (curve_miller[index + 1] - curve_miller[index]);
    side = vid > vrest ? RISE : FALL;
    drive_rest = rest_drive[side][index] + weight * (rest_drive[side][index + 1] - rest_drive[side][index]);

    // and the drive at the input
    position = (vid - drive_low) / GRID_VOLTS;
    index = position <= 0.0 ? 0 : position >= DRIVE_POINTS - 1 ? DRIVE_POINTS - 2 : $rtoi(position);
    weight = position <= 0.0 ? 0.0 : position >= DRIVE_POINTS - 1 ? 1.0 : position - index;
    drive_vid = drive[side][index] + weight * (drive[side][index + 1] - drive[side][index]);

    // first stage: C du/dt = G(vid) - G(vrest(u)), slowed by the second stage's Miller load
    moved = u + (drive_vid - drive_rest) / (1.0 + miller_factor[side] * miller) * step_ns;
    if (moved < curve_low) moved = curve_low;
    if (moved > curve_high) moved = curve_high;

    // never step past the rest
    position = (moved - curve_low) / GRID_VOLTS;
    index = position <= 0.0 ? 0 : position >= curve_points - 1 ? curve_points - 2 : $rtoi(position);
    weight = position <= 0.0 ? 0.0 : position >= curve_points - 1 ? 1.0 : position - index;
    after = curve_vrest[index] + weight * (curve_vrest[index + 1] - curve_vrest[index]);
    if ((vid - after) * (vid - vrest) < 0.0)
      moved = u + (moved - u) * (vid - vrest) / (after - vrest);

    // second stage: p follows u, held on the far side, and fires past its level
    waiting = out ? FALL : RISE;
    sense = out ? -1.0 : 1.0;
    if (step_ns == STEP_NS)            share = fast_share[waiting];
    else if (step_ns == CREEP_STEP_NS) share = creep_share[waiting];
    else                               share = 1.0 - $exp(-step_ns / tau[waiting]);
    pushed = sense * (moved - p) * share;
    held = sense * p + pushed;
    if (held < -hold[waiting]) held = -hold[waiting];
    if (!committed && held >= fire_level[waiting]) begin
      part = (fire_level[waiting] - sense * p) / (held - sense * p);
      fire(last_ns + step_ns * (part < 0.0 ? 0.0 : part > 1.0 ? 1.0 : part), pushed / step_ns);
    end

    moved_by = (moved - u) * (moved - u) > (sense * held - p) * (sense * held - p) ? moved - u : sense * held - p;
    fast = moved_by > CREEP_VOLTS_PER_NS * step_ns || moved_by < -CREEP_VOLTS_PER_NS * step_ns;
    u = moved;
    p = sense * held;
    input_change = vid - stepped_vid;
    stepped_vid = vid;
    last_ns += step_ns;
  endtask

  // Tabulate the drive on its uniform grid, flat beyond the end knots, and at each rest of u
  task automatic tabulate();
    real volts;
    int  knot;

    for (int which = RISE; which <= FALL; which++)
      for (int i = 0; i < DRIVE_POINTS; i++) begin
        volts = drive_low + i * GRID_VOLTS;
        knot = 0;
        while (knot < knots[which] - 2 && volts > knot_volts[which][knot + 1]) knot++;
        if (volts <= knot_volts[which][0])
          drive[which][i] = knot_drive[which][0];
        else if (volts >= knot_volts[which][knots[which] - 1])
          drive[which][i] = knot_drive[which][knots[which] - 1];
        else
          drive[which][i] = knot_drive[which][knot] + (volts - knot_volts[which][knot]) *
                            (knot_drive[which][knot + 1] - knot_drive[which][knot]) /
                            (knot_volts[which][knot + 1] - knot_volts[which][knot]);
      end
    curve_high = curve_low + (curve_points - 1) * GRID_VOLTS;
    for (int i = 0; i < curve_points; i++)
      for (int which = RISE; which <= FALL; which++)
        rest_drive[which][i] = drive_at(which, curve_vrest[i]);
    for (int which = RISE; which <= FALL; which++) begin
      fast_share[which] = 1.0 - $exp(-STEP_NS / tau[which]);
      creep_share[which] = 1.0 - $exp(-CREEP_STEP_NS / tau[which]);
    end
  endtask

  // Put both states at rest on the present input
  task automatic rest();
    real low = curve_low;
    real high = curve_high;
    real vid = in_volts - trip;

    for (int i = 0; i < 24; i++)
      if (rest_input((low + high) / 2) < vid) low = (low + high) / 2;
      else                                    high = (low + high) / 2;
    u = (low + high) / 2;
    p = out ? (u > hold[FALL] ? hold[FALL] : u) : (u < -hold[RISE] ? -hold[RISE] : u);
    last_ns = $realtime;
  endtask

  // Sleep once decided and away from the trip, with the input moving by less than a hundredth of its
  // distance from the trip a step, so never on the edge of a step. Far from the trip the first stage
  // is fast, so a comparator that barely moves is put at its rest. Nearer, it sleeps only once at rest,
  // because its lag behind a ramp is what it carries to the trip.
  localparam real FAR_VOLTS = 0.05;
  localparam real CREEPING_VOLTS = 0.1e-3;
  localparam real RESTING_VOLTS = 1.0e-6;

  function automatic bit settled();
    real vid = in_volts - trip;
    real distance = vid > 0.0 ? vid : -vid;
    real still = distance > FAR_VOLTS ? CREEPING_VOLTS : RESTING_VOLTS;
    return !committed && (out ? vid > BAND_VOLTS : vid < -BAND_VOLTS) &&
           moved_by < still && moved_by > -still && input_change * input_change < 1.0e-4 * vid * vid;
  endfunction

  task automatic open_window();
    real vid = in_volts - trip;
    real span = WINDOW_SHARE * (vid > 0.0 ? vid : -vid);

    if (vid > 0.0) begin
      window_low = trip + (vid - span > BAND_VOLTS ? vid - span : BAND_VOLTS);
      window_high = in_volts + span;
    end else begin
      window_low = in_volts - span;
      window_high = trip - (-vid - span > BAND_VOLTS ? -vid - span : BAND_VOLTS);
    end
  endtask

  initial begin
    read_table();
    tabulate();
    #0;
    out = in_volts > trip;
    rest();
    forever begin
      asleep = settled();
      if (asleep) begin
        if (in_volts - trip > FAR_VOLTS || in_volts - trip < -FAR_VOLTS) rest();
        open_window();
        @(zone);
        last_ns = $realtime - STEP_NS;
      end else begin
        #(fast || committed ? STEP_NS : CREEP_STEP_NS);
      end
      step($realtime - last_ns, in_volts - trip);
    end
  end

endmodule
