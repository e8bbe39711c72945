// Bang-bang phase detector, second-order loop filter and lock detector of the clock recovery.
module cdr (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               clear,           // partial reset
  input  logic               enable,
  input  logic               freeze,
  input  logic               load_mean,
  input  logic [15:0]        word_d,
  input  logic [15:0]        word_e,
  input  logic [7:0]         kp,
  input  logic [7:0]         ki,
  input  logic               override_en,
  input  logic [5:0]         override_code,
  input  logic [5:0]         scan,
  input  logic [7:0]         lock_threshold,
  input  logic [3:0]         lock_window_log2,
  input  logic [3:0]         eye_share_log2,
  input  logic [7:0]         quiet_limit,
  output logic [5:0]         target,
  output logic               lock,
  output logic signed [13:0] integrator,
  output logic signed [13:0] mean
);

  // PHASE DETECTOR
  logic        last_d, last_e;  // bit 15 and edge 15 of the previous word
  logic [16:0] data_bits;
  logic [15:0] edge_bits;
  logic [15:0] early, late;
  logic [15:0] early_sorted, late_sorted;

  assign data_bits = {word_d, last_d};
  assign edge_bits = {word_e[14:0], last_e};

  // Each vector is sorted into a thermometer (ones at the low end) by a bitonic network of AND and OR gates,
  // and the vote compares the two thermometers. A count and a compare put three or more of the library's slow
  // full-adder cells on this path, which then misses one word at the slow corner.
  logic [15:0] early_stage [11];
  logic [15:0] late_stage [11];

  assign early_stage[0] = early;
  assign late_stage[0]  = late;

  for (genvar merge = 1; merge <= 4; merge++) begin : sort_merge
    for (genvar span = merge; span >= 1; span--) begin : sort_span
      localparam int STAGE = merge * (merge - 1) / 2 + merge - span;
      localparam int J = 1 << (span - 1);
      for (genvar i = 0; i < 16; i++) begin : sort_place
        if ((i & J) == 0) begin : pair
          if ((i & (1 << merge)) == 0) begin : ones_low
            assign early_stage[STAGE+1][i]   = early_stage[STAGE][i] | early_stage[STAGE][i+J];
            assign early_stage[STAGE+1][i+J] = early_stage[STAGE][i] & early_stage[STAGE][i+J];
            assign late_stage[STAGE+1][i]    = late_stage[STAGE][i] | late_stage[STAGE][i+J];
            assign late_stage[STAGE+1][i+J]  = late_stage[STAGE][i] & late_stage[STAGE][i+J];
          end else begin : ones_high
            assign early_stage[STAGE+1][i]   = early_stage[STAGE][i] & early_stage[STAGE][i+J];
            assign early_stage[STAGE+1][i+J] = early_stage[STAGE][i] | early_stage[STAGE][i+J];
            assign late_stage[STAGE+1][i]    = late_stage[STAGE][i] & late_stage[STAGE][i+J];
            assign late_stage[STAGE+1][i+J]  = late_stage[STAGE][i] | late_stage[STAGE][i+J];
          end
        end
      end
    end
  end

  always_comb begin
    for (int n = 0; n < 16; n++) begin
      late[n]  = (data_bits[n] != data_bits[n+1]) && (edge_bits[n] == data_bits[n+1]);
      early[n] = (data_bits[n] != data_bits[n+1]) && (edge_bits[n] != data_bits[n+1]);
    end
  end

  assign early_sorted = early_stage[10];
  assign late_sorted  = late_stage[10];

  // Plain counts for the logic bench's trace. Nothing reads them, so synthesis drops them.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [4:0] early_count, late_count;
  /* verilator lint_on UNUSEDSIGNAL */

  always_comb begin
    early_count = 5'd0;
    late_count  = 5'd0;
    for (int n = 0; n < 16; n++) begin
      early_count = early_count + {4'd0, early[n]};
      late_count  = late_count + {4'd0, late[n]};
    end
  end

  logic vote_up, vote_down, transition;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_d     <= 1'b0;
      last_e     <= 1'b0;
      vote_up    <= 1'b0;
      vote_down  <= 1'b0;
      transition <= 1'b0;
    end else begin
      last_d     <= word_d[15];
      last_e     <= word_e[15];
      // There are more early than late votes exactly when some place holds an early one and no late one.
      vote_up    <= |(early_sorted & ~late_sorted);
      vote_down  <= |(late_sorted & ~early_sorted);
      transition <= (early | late) != 16'd0;
    end
  end

  // LOOP FILTER
  logic               step_up, step_down;
  logic signed [14:0] integrator_wide;
  logic signed [14:0] integrator_sum;
  logic signed [13:0] integrator_next;
  logic        [15:0] accumulator;  // 6 code bits, 10 fraction bits

  assign step_up   = enable && !freeze && vote_up;
  assign step_down = enable && !freeze && vote_down;
  assign integrator_wide = {integrator[13], integrator};

  // Both sums are formed from registers and the step picks one, as for the accumulator below.
  logic signed [14:0] integrator_up, integrator_down;

  assign integrator_up   = integrator_wide + $signed({7'd0, ki});
  assign integrator_down = integrator_wide - $signed({7'd0, ki});
  assign integrator_sum  = step_up ? integrator_up : step_down ? integrator_down : integrator_wide;

  // The accumulator, the integrator and the step (0, kp or -kp) meet in one carry-save layer, so a single
  // adder follows. The step is picked from registers, and -kp is its complement with the 1 in the free
  // carry-in bit.
  logic [15:0] integrator_extended;
  logic [15:0] step_term, save_sum, save_carry, accumulator_next;

  assign integrator_extended = {{2{integrator[13]}}, integrator};
  assign step_term  = step_up ? {8'd0, kp} : step_down ? ~{8'd0, kp} : 16'd0;
  assign save_sum   = accumulator ^ integrator_extended ^ step_term;
  assign save_carry = {(accumulator[14:0] & integrator_extended[14:0]) | (accumulator[14:0] & step_term[14:0])
                       | (integrator_extended[14:0] & step_term[14:0]), step_down};
  assign accumulator_next = save_sum + save_carry;

  // Saturate rather than wrap, because a wrapped integrator reverses the frequency it tracks. One step can
  // overflow by less than the range, so the two top bits of the sum tell overflow without a comparator.
  assign integrator_next = integrator_sum[14] == integrator_sum[13] ? integrator_sum[13:0]
                         : {integrator_sum[14], {13{!integrator_sum[14]}}};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= 16'd0;
      integrator  <= 14'sd0;
      target      <= 6'd0;
    end else if (clear) begin
      accumulator <= 16'd0;
      integrator  <= 14'sd0;
      target      <= 6'd0;
    end else begin
      if (enable)
        accumulator <= accumulator_next;
      if (load_mean)
        integrator <= mean;
      else if (enable)
        integrator <= integrator_next;
      target <= override_en ? override_code : accumulator[15:10] + scan;
    end
  end

  // INTEGRATOR MEAN
  logic        [7:0]  mean_count;
  logic signed [21:0] mean_sum;
  logic signed [21:0] mean_total;

  assign mean_total = mean_sum + {{8{integrator[13]}}, integrator};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mean_count <= 8'd0;
      mean_sum   <= 22'sd0;
      mean       <= 14'sd0;
    end else begin
      mean_count <= mean_count + 8'd1;
      if (mean_count == 8'd255) begin
        mean_sum <= 22'sd0;
        mean     <= mean_total[21:8];
      end else begin
        mean_sum <= mean_total;
      end
    end
  end

  // EYE QUALIFIER
  // An edge sample between two equal data bits sits on a flat part of an open eye and must agree with them.
  // On noise about half of these disagree, although the votes balance. Each word's places are registered
  // and counted one clock later from tables, so the count starts and ends at flops.
  logic [15:0] quiet_places, disagree_places;
  logic [4:0]  quiet_word, disagree_word;
  logic [2:0]  quiet_groups [4];
  logic [2:0]  disagree_groups [4];
  logic [4:0]  quiet_count, disagree_count;

  for (genvar n = 0; n < 4; n++) begin : g_groups
    ones4 u_quiet    (.value(quiet_places[4*n +: 4]),    .count(quiet_groups[n]));
    ones4 u_disagree (.value(disagree_places[4*n +: 4]), .count(disagree_groups[n]));
  end

  assign quiet_count    = {1'b0, {1'b0, quiet_groups[0]} + {1'b0, quiet_groups[1]}}
                        + {1'b0, {1'b0, quiet_groups[2]} + {1'b0, quiet_groups[3]}};
  assign disagree_count = {1'b0, {1'b0, disagree_groups[0]} + {1'b0, disagree_groups[1]}}
                        + {1'b0, {1'b0, disagree_groups[2]} + {1'b0, disagree_groups[3]}};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      quiet_places    <= 16'd0;
      disagree_places <= 16'd0;
      quiet_word      <= 5'd0;
      disagree_word   <= 5'd0;
    end else begin
      for (int n = 0; n < 16; n++) begin
        quiet_places[n]    <= data_bits[n] == data_bits[n+1];
        disagree_places[n] <= data_bits[n] == data_bits[n+1] && edge_bits[n] != data_bits[n];
      end
      quiet_word    <= quiet_count;
      disagree_word <= disagree_count;
    end
  end

  // LOCK DETECTOR
  logic        [15:0] window_size;
  logic        [15:0] window_count;
  logic        [15:0] window_last;
  logic        [15:0] transition_words;
  logic signed [16:0] vote_total;
  logic signed [16:0] vote_total_up;    // always vote_total + 1
  logic signed [16:0] vote_total_down;  // always vote_total - 1
  logic signed [16:0] vote_total_next;
  logic signed [16:0] good_limit, bad_limit;
  logic        [15:0] transition_next;
  logic        [19:0] quiet_total, disagree_total;  // 16 places in up to 2^15 words
  logic        [19:0] quiet_share;
  logic        [7:0]  quiet_run;      // words in a row without a transition, held at its top
  logic               window_end;
  logic               window_passed;  // previous window met the lock rule
  logic               window_good;
  logic               window_bad;
  logic               eye_good;
  logic               signal_gone;

  assign window_size     = 16'd1 << lock_window_log2;
  assign window_last     = ~(16'hffff << lock_window_log2);  // window_size - 1, with no subtraction
  // A window ends once its count reaches the last word, so a smaller window written while a longer one
  // runs ends it at the next word instead of letting the count wrap.
  assign window_end      = window_count >= window_last;
  // The total's neighbours are kept in their own registers, so the vote only selects and no add lies between
  // it and the window rule.
  assign vote_total_next = vote_up ? vote_total_up : vote_down ? vote_total_down : vote_total;
  assign transition_next = transition_words + {15'd0, transition};

  // The vote total is held to signed limits directly, with no magnitude, to shorten the path into lock.
  assign good_limit  = $signed({9'd0, lock_threshold});
  assign bad_limit   = $signed({8'd0, lock_threshold, 1'b0});
  // The eye counts lag the votes by two words and are judged from their registers.
  assign quiet_share = quiet_total >> eye_share_log2;
  assign eye_good    = disagree_total <= quiet_share;
  assign window_good = vote_total_next <= good_limit && vote_total_next >= -good_limit
                       && {transition_next, 1'b0} >= {1'b0, window_size} && eye_good;
  assign window_bad  = vote_total_next > bad_limit || vote_total_next < -bad_limit || !eye_good;
  assign signal_gone = quiet_run >= quiet_limit;

  // FREEZE LIMIT
  // Lock is held through a freeze of up to 512 words and cleared after it, so a freeze left set cannot keep
  // TRACK. A scan burst 16 codes out holds freeze for 190 words in the training code's unit test, and for at
  // most 230 when both slews use all of their polls. The no-signal check runs through a freeze as well.
  localparam int FREEZE_LIMIT_LOG2 = 9;

  logic [FREEZE_LIMIT_LOG2:0] freeze_words;  // held at the limit
  logic                       freeze_expired;

  assign freeze_expired = freeze_words[FREEZE_LIMIT_LOG2];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      freeze_words <= '0;
    else if (!freeze)
      freeze_words <= '0;
    else if (!freeze_expired)
      freeze_words <= freeze_words + 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      quiet_run <= 8'd0;
    else if (transition)
      quiet_run <= 8'd0;
    else if (quiet_run != 8'hff)
      quiet_run <= quiet_run + 8'd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_count     <= 16'd0;
      transition_words <= 16'd0;
      vote_total       <= 17'sd0;
      vote_total_up    <= 17'sd1;
      vote_total_down  <= -17'sd1;
      quiet_total      <= 20'd0;
      disagree_total   <= 20'd0;
      window_passed    <= 1'b0;
      lock             <= 1'b0;
    end else if (clear || !enable) begin
      window_count     <= 16'd0;
      transition_words <= 16'd0;
      vote_total       <= 17'sd0;
      vote_total_up    <= 17'sd1;
      vote_total_down  <= -17'sd1;
      quiet_total      <= 20'd0;
      disagree_total   <= 20'd0;
      window_passed    <= 1'b0;
      lock             <= 1'b0;
    end else if (signal_gone || freeze_expired) begin
      window_count     <= 16'd0;
      transition_words <= 16'd0;
      vote_total       <= 17'sd0;
      vote_total_up    <= 17'sd1;
      vote_total_down  <= -17'sd1;
      quiet_total      <= 20'd0;
      disagree_total   <= 20'd0;
      window_passed    <= 1'b0;
      lock             <= 1'b0;
    end else if (freeze) begin
      window_count     <= 16'd0;
      transition_words <= 16'd0;
      vote_total       <= 17'sd0;
      vote_total_up    <= 17'sd1;
      vote_total_down  <= -17'sd1;
      quiet_total      <= 20'd0;
      disagree_total   <= 20'd0;
      window_passed    <= 1'b0;
    end else if (window_end) begin
      window_count     <= 16'd0;
      transition_words <= 16'd0;
      vote_total       <= 17'sd0;
      vote_total_up    <= 17'sd1;
      vote_total_down  <= -17'sd1;
      quiet_total      <= {15'd0, quiet_word};
      disagree_total   <= {15'd0, disagree_word};
      window_passed    <= window_good;
      if (window_good && window_passed)
        lock <= 1'b1;
      else if (window_bad)
        lock <= 1'b0;
    end else begin
      window_count     <= window_count + 16'd1;
      transition_words <= transition_next;
      vote_total       <= vote_total_next;
      vote_total_up    <= vote_total_next + 17'sd1;
      vote_total_down  <= vote_total_next - 17'sd1;
      quiet_total      <= quiet_total + {15'd0, quiet_word};
      disagree_total   <= disagree_total + {15'd0, disagree_word};
    end
  end

endmodule
