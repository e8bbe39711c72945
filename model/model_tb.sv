`timescale 1ps/1fs

`ifndef MODEL_TB_INTEGRATOR
`define MODEL_TB_INTEGRATOR u_logic.integrator
`endif

module model_tb;

  import "DPI-C" function void fw_start(input int mode, input int bits);
  import "DPI-C" function int fw_step(input int read_data, output int address,
                                      output int write_data);

  localparam int OP_NONE  = 0;
  localparam int OP_READ  = 1;
  localparam int OP_WRITE = 2;
  localparam int OP_DONE  = 3;

  localparam int MODE_RUN     = 0;
  localparam int MODE_HANDOFF = 1;

  localparam int STATE_TRACK  = 4;
  localparam int MEAN_WORDS   = 512;
  localparam int TRACE_WORDS  = 16;
  localparam int RELOCK_WORDS = 256;   // two lock windows after a burst
  localparam int SCAN_WORDS   = 65536; // the first eye scan and the rescans of a run

  // DUT SIGNALS
  logic        rst_n;
  logic        clk_div, clk_word;
  logic [7:0]  rxd, rxe;
  logic        psel, penable, pwrite;
  logic [7:0]  paddr;
  logic [31:0] pwdata, prdata;
  logic        pready;
  logic [15:0] th;
  logic        si, sq;
  logic [5:0]  trim_d0, trim_d1, trim_e0, trim_e1;
  logic        cal, hold, fast;
  logic        lock;
  logic [5:0]  code;
  logic [3:0]  state;
  logic        lock_mask;

  rx_model u_model (.*);
  rx_logic u_logic (.*);

  // LOCK MASK
  // The lock detector's windows are cleared during a burst and lock may drop while the loop relocks, so
  // the model's lock assertion is masked from freeze until two lock windows after it is released.
  int relock_left = 0;

  always @(posedge clk_word)
    if (u_logic.freeze)
      relock_left <= RELOCK_WORDS;
    else if (relock_left > 0)
      relock_left <= relock_left - 1;

  assign lock_mask = u_logic.freeze || relock_left > 0;

  // SCENARIO
  string mode_name;
  string trace_path;
  int    mode;
  int    bits_target;
  int    max_words;
  int    trace_file;

  function automatic void require_lane_conditions();
    string text;
    real   value;
    int    phase;

    if (!$value$plusargs("lane_phase=%d", phase) || phase != 1)
      $fatal(1, "handoff needs +lane_phase=1");
    if ($value$plusargs("ppm=%f", value) && value != 0.0)
      $fatal(1, "handoff runs at 0 ppm");
    if ($test$plusargs("step_at_us") || $test$plusargs("step_at_count") || $test$plusargs("step_v") ||
        $test$plusargs("temp_from") || $test$plusargs("temp_to") || $test$plusargs("sj_ui"))
      $fatal(1, "handoff runs with no supply step, temperature ramp or sinusoidal jitter");
    if ($value$plusargs("offsets=%s", text) && text != "nominal")
      $fatal(1, "handoff needs +offsets=nominal");
    if ($value$plusargs("settled=%f", value) && value != 1.0)
      $fatal(1, "handoff needs +settled=1");
    if ($test$plusargs("offset_d0_mv") || $test$plusargs("offset_d1_mv") ||
        $test$plusargs("offset_e0_mv") || $test$plusargs("offset_e1_mv"))
      $fatal(1, "handoff takes the nominal sampler offsets");
  endfunction

  initial begin
    if (!$value$plusargs("mode=%s", mode_name))
      mode_name = "run";
    if (mode_name == "run")
      mode = MODE_RUN;
    else if (mode_name == "handoff")
      mode = MODE_HANDOFF;
    else
      $fatal(1, "unknown +mode=%s", mode_name);

    if (!$value$plusargs("bits=%d", bits_target))
      bits_target = 1000000;
    if (bits_target <= 0)
      $fatal(1, "+bits must be positive");
    if (mode == MODE_HANDOFF)
      require_lane_conditions();

    // Training ends within about 24000 words at the firmware's time-outs with one calibration retry, and the
    // eye scan and its rescans take at most SCAN_WORDS more.
    if (!$value$plusargs("max_words=%d", max_words))
      max_words = 40000 + SCAN_WORDS + (mode == MODE_RUN ? 2 * (bits_target / 16) : 4096);

    trace_file = 0;
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0)
        $fatal(1, "cannot write %s", trace_path);
      $fdisplay(trace_file, "# time_us state code integrator lock");
    end

    fw_start(mode, bits_target);
  end

  // RESET
  realtime release_time;

  // Reset falls just after time 0, because a two-state simulator sees no edge in a low initial value
  // and the asynchronous reset would then wait for the first clock.
  initial begin
    rst_n   = 1'b1;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = '0;
    pwdata  = '0;
    #1 rst_n = 1'b0;
    repeat (4) @(posedge clk_word);
    #1000 rst_n = 1'b1;
    release_time = $realtime;
  end

  // BUS
  typedef enum logic [1:0] {BUS_IDLE, BUS_SETUP, BUS_ACCESS} bus_phase_t;

  bus_phase_t bus_phase = BUS_IDLE;
  int         read_data = 0;
  int         words = 0;

  // Read data is taken mid-word, away from the clk_word edge where registers move.
  always @(negedge clk_word) begin
    if (bus_phase == BUS_ACCESS) begin
      if (pready !== 1'b1)
        $fatal(1, "pready low in the access phase of 0x%02h", paddr);
      if (!pwrite)
        read_data = prdata;
    end
  end

  always @(posedge clk_word) begin
    int op;
    int address;
    int write_data;

    if (rst_n) begin
      words++;
      if (words > max_words)
        $fatal(1, "no result after %0d words", max_words);

      if (bus_phase == BUS_SETUP) begin
        penable   <= 1'b1;
        bus_phase = BUS_ACCESS;
      end else begin
        psel      <= 1'b0;
        penable   <= 1'b0;
        bus_phase = BUS_IDLE;
      end

      op = fw_step(read_data, address, write_data);
      if (op != OP_NONE && bus_phase == BUS_ACCESS)
        $fatal(1, "training code issued a request during an access");
      case (op)
        OP_READ, OP_WRITE: begin
          psel      <= 1'b1;
          penable   <= 1'b0;
          pwrite    <= (op == OP_WRITE);
          paddr     <= address[7:0];
          pwdata    <= write_data;
          bus_phase = BUS_SETUP;
        end
        OP_DONE: finish_run(write_data);
        default: ;
      endcase
    end
  end

  // OBSERVATION
  real    lock_us = -1.0;
  int     recent_code[MEAN_WORDS];
  int     code_count = 0;

  always @(posedge clk_word) begin
    if (rst_n) begin
      if (lock_us < 0.0 && state == 4'(STATE_TRACK) && lock)
        lock_us = ($realtime - release_time) * 1e-6;
      recent_code[code_count % MEAN_WORDS] = int'(code);
      code_count++;
      if (trace_file != 0 && words % TRACE_WORDS == 0)
        $fdisplay(trace_file, "%.4f %0d %0d %0d %0d", $realtime * 1e-6, state, code,
                  $signed(`MODEL_TB_INTEGRATOR), lock);
    end
  end

  // Codes wrap at 64, so the mean is taken on the circle.
  function automatic int circular_mean_code();
    real step;
    real x;
    real y;
    real angle;
    int  mean;

    step = 2.0 * 3.14159265358979 / 64.0;
    x = 0.0;
    y = 0.0;
    for (int i = 0; i < MEAN_WORDS; i++) begin
      x += $cos(recent_code[i] * step);
      y += $sin(recent_code[i] * step);
    end
    angle = $atan2(y, x);
    mean = int'(angle / step);
    return (mean % 64 + 64) % 64;
  endfunction

  // COUNT
  // The count starts at the word where the training code clears the PRBS counters. The temperature ramp
  // follows the bits counted since, and the supply step comes at +step_at_count of them (a share of +bits),
  // or at +step_at_us from reset. The step must land in counted words: for STEP_CHECK_WORDS after it, which
  // covers the samples' way through the deserialiser and the checker, the checker must be in sync and count,
  // and no eye-scan burst may freeze the loop. The training code starts the count again after a loss of lock,
  // and the ramp and a step placed by share then start again with it, so that the count reported holds both.
  localparam int STEP_CHECK_WORDS = 8;

  bit      counting = 1'b0;
  real     count_us = -1.0;
  real     step_share;
  longint  step_bits;
  real     step_at_ps = -1.0;
  real     step_us = -1.0;
  int      step_check_left = 0;
  int      step_misses = 0;
  longint  bits_before;

  initial begin
    step_share = $test$plusargs("step_at_count") ? 0.0 : -1.0;
    void'($value$plusargs("step_at_count=%f", step_share));
    if ($test$plusargs("step_at_count") && (step_share <= 0.0 || step_share >= 1.0))
      $fatal(1, "+step_at_count must be a share of the count between 0 and 1");
  end

  always @(posedge clk_word) begin
    longint bits_now;
    if (rst_n) begin
      bits_now = longint'(u_logic.bits);
      // the counters clear on this edge, so the old count is still on the bus
      if (u_logic.count_clear) begin
        bits_now = 0;
        if (counting) begin
          $display("model: the count starts again at %.3f us", ($realtime - release_time) * 1e-6);
          if (step_share > 0.0) begin
            u_model.clocks.place_step(-1.0);
            step_at_ps      = -1.0;
            step_us         = -1.0;
            step_check_left = 0;
            step_misses     = 0;
          end
        end
        counting = 1'b1;
        count_us = ($realtime - release_time) * 1e-6;
        u_model.clocks.start_sj($realtime);
        step_bits = longint'(step_share * real'(bits_target));
      end
      u_model.count_late(counting && !u_logic.freeze && u_logic.prbs_sync);
      if (counting)
        u_model.clocks.progress = bits_now >= longint'(bits_target) ? 1.0 : real'(bits_now) / real'(bits_target);

      if (step_share > 0.0 && counting && step_at_ps < 0.0 && bits_now >= step_bits) begin
        u_model.clocks.place_step($realtime);
        step_at_ps = $realtime;
      end else if (step_share < 0.0 && step_at_ps < 0.0 && u_model.clocks.step_at_ps >= 0.0 &&
                   $realtime >= u_model.clocks.step_at_ps)
        step_at_ps = u_model.clocks.step_at_ps;

      if (step_at_ps >= 0.0 && step_us < 0.0) begin
        step_us = (step_at_ps - release_time) * 1e-6;
        step_check_left = STEP_CHECK_WORDS;
        $display("model: supply step at %.3f us, %0d bits into the count, %.4f uA at the input", step_us,
                 counting ? bits_now : -1, u_model.front.supply_a_per_v * u_model.clocks.step_v * 1.0e6);
      end else if (step_check_left > 0) begin
        if (!counting || u_logic.freeze || !u_logic.prbs_sync || bits_now != bits_before + 16)
          step_misses++;
        step_check_left--;
        if (step_check_left == 0 && step_misses > 0)
          u_model.model_assert($sformatf("the supply step at %.3f us lands in %0d words that are not counted",
                                         step_us, step_misses));
      end
      bits_before = bits_now;
    end
  end

  function automatic real late_rate(input real first, input real second);
    return (first + second) / 2.0;
  endfunction

  // RESULTS
  task automatic finish_run(input int result);
    int asserts;

    if (mode == MODE_RUN && (step_share > 0.0 || $test$plusargs("step_at_us")) && step_us < 0.0)
      u_model.model_assert("the supply step never came");
    asserts = u_model.model_assert_count;
    if (trace_file != 0)
      $fclose(trace_file);

    if (result != 0) begin
      $display("train_error = %0d", result);
      $display("model_asserts = %0d", asserts);
      $fatal(1, "training failed with code %0d", result);
    end

    if (lock_us < 0.0)
      $fatal(1, "training ended without TRACK and lock seen on the ports");
    $display("lock_us = %.3f", lock_us);
    $display("final_code = %0d", code);
    if (mode == MODE_HANDOFF) begin
      if (code_count < MEAN_WORDS)
        $fatal(1, "fewer than %0d words for the code mean", MEAN_WORDS);
      $display("code = %0d", circular_mean_code());
    end
    if (mode == MODE_RUN) begin
      $display("count_us = %.3f", count_us);
      if (step_us >= 0.0) begin
        $display("step_us = %.3f", step_us);
        $display("step_input_ua = %.4f", u_model.front.supply_a_per_v * u_model.clocks.step_v * 1.0e6);
      end
      $display("late_data = %0d", u_model.d0.late + u_model.d1.late);
      $display("late_edge = %0d", u_model.e0.late + u_model.e1.late);
      $display("late_data_rate = %.3e", late_rate(u_model.d0.late_rate(), u_model.d1.late_rate()));
      $display("late_edge_rate = %.3e", late_rate(u_model.e0.late_rate(), u_model.e1.late_rate()));
    end
    $display("model_asserts = %0d", asserts);
    $display("masked_lock_drops = %0d", u_model.masked_lock_drops);
    $display("lock_drops = %0d", u_model.lock_drops);
    if (asserts != 0)
      $fatal(1, "%0d model assertions", asserts);
    $finish;
  endtask

endmodule
