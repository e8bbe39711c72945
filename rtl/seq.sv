// Bring-up sequencer with a time-out and a failure state for each step, and bounded retries.
module seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        soft_reset,
  input  logic        retry_en,
  input  logic        manual_trim,
  input  logic [15:0] sampler_ones,   // {e1, e0, d1, d0}, each sampler's ones in the word
  input  logic [11:0] density_words,
  input  logic [11:0] density_distance,
  input  logic [15:0] settle_timeout,
  input  logic [15:0] cal_timeout,
  input  logic [15:0] acquire_timeout,
  input  logic        cal_finished,
  input  logic [3:0]  out_of_range,
  input  logic        lock,
  output logic [3:0]  state,
  output logic        fast,
  output logic        cal,
  output logic        hold,
  output logic        cdr_enable,
  output logic        cdr_clear,
  output logic        cal_done,
  output logic        cal_fail,
  output logic [3:0]  cal_fail_mask,
  output logic [2:0]  retries,
  output logic        lock_lost,      // TRACK left on a loss of lock, until TRACK is reached again
  output logic [7:0]  lock_losses     // held at 255
);

  localparam logic [3:0] IDLE         = 4'd0;
  localparam logic [3:0] SETTLE       = 4'd1;
  localparam logic [3:0] CALIBRATE    = 4'd2;
  localparam logic [3:0] ACQUIRE      = 4'd3;
  localparam logic [3:0] TRACK        = 4'd4;
  localparam logic [3:0] FAIL_SETTLE  = 4'd9;
  localparam logic [3:0] FAIL_CAL     = 4'd10;
  localparam logic [3:0] FAIL_ACQUIRE = 4'd11;

  // DENSITY OF ONES
  // Each sampler's ones are counted on its own, and a window is balanced when any one of them is within the
  // distance of half. The pair that sits on the data crossing reads up to 70% ones at 500 uApp with the loop
  // settled, and one sampler far out of trim must still let SETTLE end so that calibration can flag it.
  logic [3:0]  word_ones [4];
  logic [14:0] window_ones [4];  // the window's ones up to the previous word
  logic [3:0]  balanced;
  logic [14:0] half;
  logic [14:0] lower, upper;
  logic [11:0] density_count;
  logic        window_end;
  logic        density_good;
  logic        window_passed;  // previous window was balanced

  // A window ends once its count reaches the last word, so a shorter window written while a longer one runs
  // ends it at the next word. A window of 0 words ends at every word, as one of 1.
  assign half       = {1'b0, density_words, 2'b00};
  assign window_end = {1'b0, density_count} + 13'd1 >= {1'b0, density_words};

  // A count is within the distance of half when it lies between these bounds. They are registered, which
  // leaves no subtraction on the path into the state and makes a new distance or window count apply one
  // clock after its register write.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      upper <= 15'd0;
      lower <= 15'd0;
    end else begin
      upper <= half + {3'd0, density_distance};
      lower <= half > {3'd0, density_distance} ? half - {3'd0, density_distance} : 15'd0;
    end
  end

  // The window sum takes each word's ones one clock after the word, so the balance test starts from a
  // register. Every window therefore closes one word behind the gearbox.
  always_comb begin
    for (int s = 0; s < 4; s++) begin
      word_ones[s] = sampler_ones[4*s +: 4];
      balanced[s]  = window_ones[s] >= lower && window_ones[s] <= upper;
    end
  end

  assign density_good = balanced != 4'd0;

  // STATE
  logic [15:0] timer;
  logic [3:0]  next_state;
  logic        retry;

  assign retry = state[3] && retry_en && retries < 3'd3;

  always_comb begin
    next_state = state;
    case (state)
      IDLE:
        if (start) next_state = SETTLE;
      SETTLE:
        if (window_end && density_good && window_passed) next_state = CALIBRATE;
        else if (timer >= settle_timeout) next_state = FAIL_SETTLE;
      CALIBRATE:
        if (manual_trim) next_state = ACQUIRE;
        else if (cal_finished && out_of_range != 4'd0) next_state = FAIL_CAL;
        else if (cal_finished) next_state = ACQUIRE;
        else if (timer >= cal_timeout) next_state = FAIL_CAL;
      ACQUIRE:
        if (lock) next_state = TRACK;
        else if (timer >= acquire_timeout) next_state = FAIL_ACQUIRE;
      TRACK:
        if (!lock) next_state = ACQUIRE;
      FAIL_SETTLE, FAIL_CAL, FAIL_ACQUIRE:
        if (retry) next_state = SETTLE;
      default:
        next_state = IDLE;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      cdr_enable    <= 1'b0;
      timer         <= 16'd0;
      density_count <= 12'd0;
      for (int s = 0; s < 4; s++)
        window_ones[s] <= 15'd0;
      window_passed <= 1'b0;
      cal_done      <= 1'b0;
      cal_fail      <= 1'b0;
      cal_fail_mask <= 4'd0;
      retries       <= 3'd0;
      lock_lost     <= 1'b0;
      lock_losses   <= 8'd0;
    end else if (soft_reset) begin
      state         <= IDLE;
      cdr_enable    <= 1'b0;
      timer         <= 16'd0;
      density_count <= 12'd0;
      for (int s = 0; s < 4; s++)
        window_ones[s] <= {11'd0, word_ones[s]};
      window_passed <= 1'b0;
      cal_done      <= 1'b0;
      cal_fail      <= 1'b0;
      cal_fail_mask <= 4'd0;
      retries       <= 3'd0;
      lock_lost     <= 1'b0;
      lock_losses   <= 8'd0;
    end else begin
      state <= next_state;
      // cdr_enable is decoded from the next state into a flop, so the loop filter sees no state decode.
      cdr_enable <= next_state == ACQUIRE || next_state == TRACK;
      timer <= next_state == state ? timer + {15'd0, timer != 16'hffff} : 16'd0;

      if (state != SETTLE || window_end) begin
        density_count <= 12'd0;
        for (int s = 0; s < 4; s++)
          window_ones[s] <= {11'd0, word_ones[s]};
        window_passed <= state == SETTLE && density_good;
      end else begin
        density_count <= density_count + 12'd1;
        for (int s = 0; s < 4; s++)
          window_ones[s] <= window_ones[s] + {11'd0, word_ones[s]};
      end

      if (state == CALIBRATE && next_state != CALIBRATE && !manual_trim) begin
        cal_done      <= cal_finished;
        cal_fail      <= next_state == FAIL_CAL;
        cal_fail_mask <= cal_finished ? out_of_range : 4'd0;
      end

      if (state == IDLE)
        retries <= 3'd0;
      else if (retry)
        retries <= retries + 3'd1;

      // A loss sends the loop back to ACQUIRE with its own time-out, and the loop filter keeps its state.
      if (state == TRACK && !lock) begin
        lock_lost   <= 1'b1;
        lock_losses <= lock_losses + {7'd0, lock_losses != 8'hff};
      end else if (next_state == TRACK) begin
        lock_lost <= 1'b0;
      end
    end
  end

  // OUTPUTS
  // fast, cal and hold reach the analog side, so they come straight from flops.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fast <= 1'b0;
      cal  <= 1'b0;
    end else if (soft_reset) begin
      fast <= 1'b0;
      cal  <= 1'b0;
    end else begin
      fast <= next_state == SETTLE;
      cal  <= next_state == CALIBRATE && !manual_trim;
    end
  end

  assign hold       = cal;
  assign cdr_clear  = soft_reset || retry;

endmodule
