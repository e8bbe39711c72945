// PRBS7 checker that locks a free-running reference to the data and counts bit errors.
module prbs7_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word_d,
  input  logic        count_clear,
  input  logic        scan_window,
  output logic        sync,
  output logic [31:0] errors,
  output logic [31:0] bits,
  output logic [15:0] scan_errors
);

  // SELF-SYNCHRONISED CHECK
  logic [6:0]  history;  // newest 7 bits of the previous word, oldest first
  logic [22:0] stream;
  logic        word_follows;

  assign stream = {word_d, history};

  always_comb begin
    word_follows = word_d != 16'd0;
    for (int n = 0; n < 16; n++)
      if (stream[n+7] != (stream[n+1] ^ stream[n]))
        word_follows = 1'b0;
  end

  // REFERENCE
  logic [6:0]  reference;
  logic [22:0] expected;
  logic [15:0] mismatch;
  logic [4:0]  word_errors;

  assign expected[6:0] = reference;

  for (genvar n = 0; n < 16; n++) begin : generator
    assign expected[n+7] = expected[n+1] ^ expected[n];
  end

  assign mismatch = word_d ^ expected[22:7];

  logic [2:0] groups [4];
  logic [3:0] lower_errors, upper_errors;

  for (genvar n = 0; n < 4; n++) begin : g_groups
    ones4 u_ones (.value(mismatch[4*n +: 4]), .count(groups[n]));
  end

  assign lower_errors = {1'b0, groups[0]} + {1'b0, groups[1]};
  assign upper_errors = {1'b0, groups[2]} + {1'b0, groups[3]};
  assign word_errors  = {1'b0, lower_errors} + {1'b0, upper_errors};

  // SYNC
  // Sync is dropped after four words in a row with four or more errors, because a slipped bit during
  // acquisition leaves the reference misaligned for good. Inside a scan window it is held, because a scan
  // point past the eye's edge gives such words on purpose and its errors must all be counted.
  logic [1:0] good_words;
  logic [1:0] bad_words;
  logic       bad_word;

  assign bad_word = word_errors >= 5'd4;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history    <= 7'd0;
      reference  <= 7'd0;
      good_words <= 2'd0;
      bad_words  <= 2'd0;
      sync       <= 1'b0;
    end else begin
      history <= word_d[15:9];
      if (!sync) begin
        good_words <= word_follows ? good_words + 2'd1 : 2'd0;
        bad_words  <= 2'd0;
        if (word_follows && good_words == 2'd3) begin
          sync      <= 1'b1;
          reference <= word_d[15:9];
        end
      end else begin
        good_words <= 2'd0;
        reference  <= expected[22:16];
        bad_words  <= (bad_word && !scan_window) ? bad_words + 2'd1 : 2'd0;
        if (bad_word && !scan_window && bad_words == 2'd3)
          sync <= 1'b0;
      end
    end
  end

  // COUNTERS
  // Each word's errors wait one clock in a pending register, and the outputs add pending to total, so the
  // count ends at a flop and the 33-bit add starts from one. The outputs read exactly as a plain running total.
  logic [4:0]  errors_pending, scan_pending;
  logic [31:0] errors_total;
  logic [15:0] scan_total;
  logic [32:0] errors_sum;
  logic [32:0] bits_sum;
  logic [16:0] scan_sum;
  logic        scan_window_last;
  logic        scan_start;

  assign errors_sum   = {1'b0, errors_total} + {28'd0, errors_pending};
  assign scan_sum     = {1'b0, scan_total} + {12'd0, scan_pending};
  assign errors       = errors_sum[32] ? 32'hffffffff : errors_sum[31:0];
  assign scan_errors  = scan_sum[16] ? 16'hffff : scan_sum[15:0];
  assign bits_sum     = {1'b0, bits} + 33'd16;
  assign scan_start   = scan_window && !scan_window_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      errors_total     <= 32'd0;
      errors_pending   <= 5'd0;
      bits             <= 32'd0;
      scan_total       <= 16'd0;
      scan_pending     <= 5'd0;
      scan_window_last <= 1'b0;
    end else begin
      scan_window_last <= scan_window;
      // Words inside a scan window go to the scan count alone, so a rescan never adds to the main count.
      if (count_clear) begin
        errors_total   <= 32'd0;
        errors_pending <= 5'd0;
        bits           <= 32'd0;
      end else begin
        errors_total   <= errors;
        errors_pending <= sync && !scan_window ? word_errors : 5'd0;
        if (sync && !scan_window)
          bits <= bits_sum[32] ? 32'hffffffff : bits_sum[31:0];
      end
      if (count_clear) begin
        scan_total   <= 16'd0;
        scan_pending <= 5'd0;
      end else if (scan_start) begin
        scan_total   <= 16'd0;
        scan_pending <= sync ? word_errors : 5'd0;
      end else begin
        scan_total   <= scan_errors;
        scan_pending <= sync && scan_window ? word_errors : 5'd0;
      end
    end
  end

endmodule
