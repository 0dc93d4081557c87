// Droop crossing logic

module droop_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  therm,
  input  logic        test_en,
  input  logic        count_en,
  input  logic        bias_ok,
  input  logic [3:0]  count_addr,
  output logic        mux_sel,
  output logic        strobe,
  output logic [2:0]  code,
  output logic        direction,
  output logic        overflow,
  output logic [15:0] count_data
);

  // Ignore line changes for 256 clocks after reset release and after bias_ok
  // rises, because the comparators are still settling while IBIAS ramps up
  // and after power-up.
  localparam logic [8:0] SETTLE_CLOCKS = 9'd256;

  // Ignore them for 8 clocks after mux_sel changes, because switching the
  // input mux disturbs the lines for a few nanoseconds.
  localparam logic [3:0] MUX_BLANK_CLOCKS = 4'd8;

  localparam int QUEUE_DEPTH = 16;

  // Counting sources, decided each clock from the synchronised test_en and count_en
  localparam logic [1:0] SOURCE_NONE = 2'd0;
  localparam logic [1:0] SOURCE_RAIL = 2'd1;
  localparam logic [1:0] SOURCE_PAD  = 2'd2;

  localparam logic [15:0] COUNT_FULL = 16'hffff;
  localparam logic [4:0] QUEUE_FULL = 5'd16;

  // Release reset synchronously
  logic [1:0] reset_chain;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_chain <= 2'b00;
    else        reset_chain <= {reset_chain[0], 1'b1};
  end

  assign reset_n = reset_chain[1];

  // Synchronise the asynchronous inputs
  logic [7:0] therm_capture, therm_sync, therm_last;
  logic       test_en_capture, test_en_sync;
  logic       count_en_capture, count_en_sync;
  logic       bias_ok_capture, bias_ok_sync;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      therm_capture    <= '0;
      therm_sync       <= '0;
      therm_last       <= '0;
      test_en_capture  <= 1'b0;
      test_en_sync     <= 1'b0;
      count_en_capture <= 1'b0;
      count_en_sync    <= 1'b0;
      bias_ok_capture  <= 1'b0;
      bias_ok_sync     <= 1'b0;
    end else begin
      therm_capture    <= therm;
      therm_sync       <= therm_capture;
      therm_last       <= therm_sync;
      test_en_capture  <= test_en;
      test_en_sync     <= test_en_capture;
      count_en_capture <= count_en;
      count_en_sync    <= count_en_capture;
      bias_ok_capture  <= bias_ok;
      bias_ok_sync     <= bias_ok_capture;
    end
  end

  // Register the test mode
  logic mode_change;

  assign mode_change = test_en_sync != mux_sel;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) mux_sel <= 1'b0;
    else          mux_sel <= test_en_sync;
  end

  // Count down the blanking intervals
  logic [8:0] settle_count;
  logic [3:0] mux_blank_count;
  logic       blank;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)                settle_count <= SETTLE_CLOCKS;
    else if (!bias_ok_sync)      settle_count <= SETTLE_CLOCKS;
    else if (settle_count != 0)  settle_count <= settle_count - 9'd1;
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)                  mux_blank_count <= '0;
    else if (mode_change)          mux_blank_count <= MUX_BLANK_CLOCKS;
    else if (mux_blank_count != 0) mux_blank_count <= mux_blank_count - 4'd1;
  end

  // Blank from the clock before mux_sel moves, so that no strobe is left
  // standing while the mode changes.
  assign blank = !bias_ok_sync || (settle_count != 0) || mode_change ||
                 (mux_blank_count != 0);

  // Detect line changes
  logic [7:0] changed;
  logic       push_request;

  assign changed      = therm_sync ^ therm_last;
  assign push_request = |changed;

  // Hold 16 entries behind the head
  logic [QUEUE_DEPTH-1:0][7:0] queue_changed;
  logic [QUEUE_DEPTH-1:0][7:0] queue_level;
  logic [3:0] read_index, write_index;
  logic [4:0] fill;
  logic       queue_empty, queue_full, queue_push, queue_pop;

  // Drain the head entry one event a clock
  logic [7:0] head_pending, head_level;
  logic [7:0] falling, rising, select_mask;
  logic [2:0] select_code;
  logic       select_direction, head_valid, head_take;

  assign head_valid = head_pending != 8'd0;
  assign falling    = head_pending & ~head_level;
  assign rising     = head_pending & head_level;

  // Falling events leave highest level first and rising ones lowest first.
  // Within one entry every falling event leaves ahead of the rising ones.
  always_comb begin
    select_code      = 3'd0;
    select_direction = 1'b0;
    if (falling != 8'd0) begin
      for (int level = 0; level < 8; level++)
        if (falling[level]) select_code = 3'(level);
    end else begin
      select_direction = 1'b1;
      for (int level = 7; level >= 0; level--)
        if (rising[level]) select_code = 3'(level);
    end
  end

  assign select_mask = 8'd1 << select_code;

  // The head takes a new entry once at most one event is left in it.
  assign head_take   = (head_pending & (head_pending - 8'd1)) == 8'd0;
  assign queue_empty = fill == 5'd0;
  assign queue_full  = fill == QUEUE_FULL;
  assign queue_pop   = head_take && !queue_empty;
  assign queue_push  = push_request && !(head_take && queue_empty) &&
                       (!queue_full || queue_pop);

  // Update the head entry
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      head_pending <= '0;
      head_level   <= '0;
    end else if (blank) begin
      head_pending <= '0;
    end else if (!head_take) begin
      head_pending <= head_pending & ~select_mask;
    end else if (!queue_empty) begin
      head_pending <= queue_changed[read_index];
      head_level   <= queue_level[read_index];
    end else begin
      head_pending <= changed;
      head_level   <= therm_sync;
    end
  end

  // Update the queue
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      queue_changed <= '0;
      queue_level   <= '0;
      read_index    <= '0;
      write_index   <= '0;
      fill          <= '0;
    end else if (blank) begin
      read_index    <= '0;
      write_index   <= '0;
      fill          <= '0;
    end else begin
      if (queue_push) begin
        queue_changed[write_index] <= changed;
        queue_level[write_index]   <= therm_sync;
        write_index                <= write_index + 4'd1;
      end
      if (queue_pop) read_index <= read_index + 4'd1;
      fill <= fill + {4'd0, queue_push} - {4'd0, queue_pop};
    end
  end

  // Flag a lost event
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      overflow <= 1'b0;
    else if (!blank && push_request && !(head_take && queue_empty) && !queue_push)
      overflow <= 1'b1;
  end

  // Register the strobe
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      strobe    <= 1'b0;
      code      <= '0;
      direction <= 1'b0;
    end else begin
      strobe <= head_valid && !blank;
      if (head_valid && !blank) begin
        code      <= select_code;
        direction <= select_direction;
      end
    end
  end

  // Choose the counting source
  // Test mode counts the pad and takes precedence; count_en alone counts the rail.
  // A window is a run of clocks with one source. Its counters are cleared at
  // its first clock that is not blank, so a source seen only during the mux's
  // blank, as when test_en and count_en fall a clock apart, never clears them.
  logic [1:0] source, last_source;
  logic       counting, window_start, window_cleared, count_clear;

  assign source       = test_en_sync  ? SOURCE_PAD :
                        count_en_sync ? SOURCE_RAIL : SOURCE_NONE;
  assign counting     = source != SOURCE_NONE && !blank;
  assign window_start = source != last_source;
  assign count_clear  = counting && (window_start || !window_cleared);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      last_source    <= SOURCE_NONE;
      window_cleared <= 1'b0;
    end else begin
      last_source    <= source;
      window_cleared <= count_clear || (window_cleared && !window_start);
    end
  end

  // Mark the strobes that count, beside the strobe register
  logic count_strobe;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) count_strobe <= 1'b0;
    else          count_strobe <= head_valid && counting;
  end

  // Count one clock after the strobe
  // Each counter increments in place from its own bit of a one-hot enable, so
  // neither the read mux nor a counter's carry lies on the strobe path.
  logic [15:0]       count_hit;
  logic [15:0][15:0] counts;

  assign count_hit = count_strobe ? 16'd1 << {code, direction} : 16'd0;

  for (genvar index = 0; index < 16; index++) begin : counter
    always_ff @(posedge clk or negedge reset_n) begin
      if (!reset_n)
        counts[index] <= '0;
      else if (count_clear)
        counts[index] <= '0;
      else if (count_hit[index] && counts[index] != COUNT_FULL)
        counts[index] <= counts[index] + 16'd1;
    end
  end

  // Read a counter back
  // count_addr is taken straight from the tester pins without a
  // synchroniser, so it must be held steady for a clock before count_data is read.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) count_data <= '0;
    else          count_data <= counts[count_addr];
  end

endmodule
