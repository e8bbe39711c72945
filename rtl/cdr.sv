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
  logic [4:0]  early_count, late_count;

  assign data_bits = {word_d, last_d};
  assign edge_bits = {word_e[14:0], last_e};

  always_comb begin
    early_count = 5'd0;
    late_count  = 5'd0;
    for (int n = 0; n < 16; n++) begin
      late[n]  = (data_bits[n] != data_bits[n+1]) && (edge_bits[n] == data_bits[n+1]);
      early[n] = (data_bits[n] != data_bits[n+1]) && (edge_bits[n] != data_bits[n+1]);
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
      vote_up    <= early_count > late_count;
      vote_down  <= late_count > early_count;
      transition <= (early | late) != 16'd0;
    end
  end

  // LOOP FILTER
  logic               step_up, step_down;
  logic signed [15:0] proportional;
  logic signed [14:0] integrator_wide;
  logic signed [14:0] integrator_sum;
  logic signed [13:0] integrator_next;
  logic        [15:0] accumulator;  // 6 code bits, 10 fraction bits

  assign step_up   = enable && !freeze && vote_up;
  assign step_down = enable && !freeze && vote_down;
  assign integrator_wide = {integrator[13], integrator};

  always_comb begin
    proportional   = 16'sd0;
    integrator_sum = integrator_wide;
    if (step_up) begin
      proportional   = $signed({8'd0, kp});
      integrator_sum = integrator_wide + $signed({7'd0, ki});
    end else if (step_down) begin
      proportional   = -$signed({8'd0, kp});
      integrator_sum = integrator_wide - $signed({7'd0, ki});
    end
  end

  // Saturate rather than wrap, because a wrapped integrator reverses the frequency it tracks.
  assign integrator_next = integrator_sum > 15'sd8191  ? 14'sd8191
                         : integrator_sum < -15'sd8192 ? -14'sd8192
                         : integrator_sum[13:0];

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
        accumulator <= accumulator + proportional + {{2{integrator[13]}}, integrator};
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

  // LOCK DETECTOR
  logic        [15:0] window_size;
  logic        [15:0] window_count;
  logic        [15:0] transition_words;
  logic signed [16:0] vote_total;
  logic signed [16:0] vote_total_next;
  logic        [16:0] vote_magnitude;
  logic        [15:0] transition_next;
  logic               window_passed;  // previous window met the lock rule
  logic               window_good;
  logic               window_bad;

  assign window_size     = 16'd1 << lock_window_log2;
  assign vote_total_next = vote_total + (vote_up ? 17'sd1 : vote_down ? -17'sd1 : 17'sd0);
  assign vote_magnitude  = vote_total_next[16] ? 17'(-vote_total_next) : 17'(vote_total_next);
  assign transition_next = transition_words + {15'd0, transition};
  assign window_good     = vote_magnitude <= {9'd0, lock_threshold}
                           && {transition_next, 1'b0} >= {1'b0, window_size};
  assign window_bad      = vote_magnitude > {8'd0, lock_threshold, 1'b0};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_count     <= 16'd0;
      transition_words <= 16'd0;
      vote_total       <= 17'sd0;
      window_passed    <= 1'b0;
      lock             <= 1'b0;
    end else if (clear || !enable) begin
      window_count     <= 16'd0;
      transition_words <= 16'd0;
      vote_total       <= 17'sd0;
      window_passed    <= 1'b0;
      lock             <= 1'b0;
    end else if (freeze) begin
      window_count     <= 16'd0;
      transition_words <= 16'd0;
      vote_total       <= 17'sd0;
      window_passed    <= 1'b0;
    end else if (window_count == window_size - 16'd1) begin
      window_count     <= 16'd0;
      transition_words <= 16'd0;
      vote_total       <= 17'sd0;
      window_passed    <= window_good;
      if (window_good && window_passed)
        lock <= 1'b1;
      else if (window_bad)
        lock <= 1'b0;
    end else begin
      window_count     <= window_count + 16'd1;
      transition_words <= transition_next;
      vote_total       <= vote_total_next;
    end
  end

endmodule
