// Word-clock logic of the receiver slice: gearbox, clock recovery, calibration, sequencer, checker, registers.
module rx_logic (
  input  logic        rst_n,
  input  logic        clk_div,
  input  logic        clk_word,
  input  logic [7:0]  rxd,
  input  logic [7:0]  rxe,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic [15:0] th,
  output logic        si,
  output logic        sq,
  output logic [5:0]  trim_d0,
  output logic [5:0]  trim_d1,
  output logic [5:0]  trim_e0,
  output logic [5:0]  trim_e1,
  output logic        cal,
  output logic        hold,
  output logic        fast,
  output logic        lock,
  output logic [5:0]  code,
  output logic [3:0]  state
);

  // RESET RELEASE
  // The pin reset asserts at once and is released through two flops in each clock domain.
  logic [1:0] word_reset_sync;
  logic [1:0] div_reset_sync;
  logic       word_rst_n;
  logic       div_rst_n;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n)
      word_reset_sync <= 2'b00;
    else
      word_reset_sync <= {word_reset_sync[0], 1'b1};
  end

  always_ff @(negedge clk_div or negedge rst_n) begin
    if (!rst_n)
      div_reset_sync <= 2'b00;
    else
      div_reset_sync <= {div_reset_sync[0], 1'b1};
  end

  assign word_rst_n = word_reset_sync[1];
  assign div_rst_n  = div_reset_sync[1];

  // REGISTERS
  logic        start, soft_reset, retry_en, override_en, freeze, load_mean, count_clear, manual_trim;
  logic [7:0]  kp, ki;
  logic [5:0]  override_code, scan;
  logic        trim_load;
  logic [23:0] trim_value;
  logic [15:0] settle_timeout, cal_timeout, acquire_timeout;
  logic [7:0]  lock_threshold;
  logic [3:0]  lock_window_log2;
  logic [3:0]  eye_share_log2;
  logic [7:0]  quiet_limit;
  logic [11:0] cal_count_words;
  logic [7:0]  cal_settle_words;
  logic [11:0] density_words, density_distance;

  logic        cal_done, cal_fail, cal_finished;
  logic [3:0]  cal_fail_mask, out_of_range;
  logic [2:0]  retries;
  logic        lock_lost;
  logic [7:0]  lock_losses;
  logic        prbs_sync;
  logic [31:0] errors, bits;
  logic [15:0] scan_errors;
  logic [5:0]  target;
  logic signed [13:0] integrator, mean;

  regs registers (
    .clk(clk_word), .rst_n(word_rst_n),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .start, .soft_reset, .retry_en, .override_en, .freeze, .load_mean, .count_clear, .manual_trim,
    .kp, .ki, .override_code, .scan, .trim_load, .trim_value,
    .settle_timeout, .cal_timeout, .acquire_timeout,
    .lock_threshold, .lock_window_log2, .eye_share_log2, .quiet_limit, .cal_count_words, .cal_settle_words,
    .density_words, .density_distance,
    .state, .lock, .lock_lost, .lock_losses, .cal_done, .cal_fail, .cal_fail_mask, .prbs_sync, .retries,
    .trims({trim_e1, trim_e0, trim_d1, trim_d0}),
    .errors, .bits, .code, .target, .integrator, .scan_errors, .mean
  );

  // GEARBOX
  logic [15:0] word_d, word_e;

  gearbox gear (
    .clk_div, .clk_word, .div_rst_n, .word_rst_n, .rxd, .rxe, .word_d, .word_e
  );

  // ONES PER SAMPLER
  // The calibration takes each word's ones from a register, and the sequencer adds them into its window one
  // clock late, so both see them one word late. The count and the sums behind it do not fit one word at the
  // slow corner, and both windows are far longer than a word.
  logic [15:0] word_ones;
  logic [15:0] sampler_count;

  sampler_ones counting (.word_d, .word_e, .ones(word_ones));

  always_ff @(posedge clk_word or negedge word_rst_n) begin
    if (!word_rst_n)
      sampler_count <= 16'd0;
    else
      sampler_count <= word_ones;
  end

  // SEQUENCER
  logic cdr_enable, cdr_clear;

  seq sequencer (
    .clk(clk_word), .rst_n(word_rst_n),
    .start, .soft_reset, .retry_en, .manual_trim, .sampler_ones(word_ones),
    .density_words, .density_distance,
    .settle_timeout, .cal_timeout, .acquire_timeout,
    .cal_finished, .out_of_range, .lock,
    .state, .fast, .cal, .hold, .cdr_enable, .cdr_clear,
    .cal_done, .cal_fail, .cal_fail_mask, .retries, .lock_lost, .lock_losses
  );

  // OFFSET CALIBRATION
  offset_cal calibration (
    .clk(clk_word), .rst_n(word_rst_n), .run(cal),
    .sampler_ones(sampler_count),
    .count_words(cal_count_words), .settle_words(cal_settle_words),
    .trim_load, .trim_value,
    .trim_d0, .trim_d1, .trim_e0, .trim_e1,
    .done(cal_finished), .out_of_range
  );

  // CLOCK RECOVERY
  cdr recovery (
    .clk(clk_word), .rst_n(word_rst_n), .clear(cdr_clear), .enable(cdr_enable),
    .freeze, .load_mean, .word_d, .word_e, .kp, .ki,
    .override_en, .override_code, .scan,
    .lock_threshold, .lock_window_log2, .eye_share_log2, .quiet_limit,
    .target, .lock, .integrator, .mean
  );

  // Only the pin reset reaches the decoder, so a partial reset slews the code instead of jumping it.
  pi_decode decoder (
    .clk(clk_word), .rst_n(word_rst_n), .target, .th, .si, .sq, .code
  );

  // PRBS CHECKER
  prbs7_check prbs (
    .clk(clk_word), .rst_n(word_rst_n), .word_d, .count_clear, .scan_window(freeze),
    .sync(prbs_sync), .errors, .bits, .scan_errors
  );

endmodule
