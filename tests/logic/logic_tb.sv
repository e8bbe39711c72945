`timescale 1ps/1fs

module logic_tb;

  // REGISTER MAP
  localparam logic [7:0] ID          = 8'h00;
  localparam logic [7:0] CTRL        = 8'h04;
  localparam logic [7:0] STATUS      = 8'h08;
  localparam logic [7:0] GAINS       = 8'h0C;
  localparam logic [7:0] OVERRIDE    = 8'h10;
  localparam logic [7:0] SCAN        = 8'h14;
  localparam logic [7:0] TRIM        = 8'h18;
  localparam logic [7:0] T_SETTLE    = 8'h1C;
  localparam logic [7:0] T_CAL       = 8'h20;
  localparam logic [7:0] T_ACQ       = 8'h24;
  localparam logic [7:0] ERRORS      = 8'h28;
  localparam logic [7:0] BITS        = 8'h2C;
  localparam logic [7:0] CODE        = 8'h30;
  localparam logic [7:0] INTEG       = 8'h34;
  localparam logic [7:0] LOCK_CFG    = 8'h38;
  localparam logic [7:0] CAL_CFG     = 8'h3C;
  localparam logic [7:0] SETTLE_CFG  = 8'h40;
  localparam logic [7:0] SCAN_ERRORS = 8'h44;
  localparam logic [7:0] MEAN        = 8'h48;
  localparam logic [7:0] LOCK_QUAL   = 8'h4C;

  localparam logic [31:0] START       = 32'h01;
  localparam logic [31:0] SOFT_RESET  = 32'h02;
  localparam logic [31:0] RETRY_EN    = 32'h04;
  localparam logic [31:0] OVERRIDE_EN = 32'h08;
  localparam logic [31:0] FREEZE      = 32'h10;
  localparam logic [31:0] LOAD_MEAN   = 32'h20;
  localparam logic [31:0] COUNT_CLEAR = 32'h40;

  localparam logic [3:0] IDLE         = 4'd0;
  localparam logic [3:0] SETTLE       = 4'd1;
  localparam logic [3:0] CALIBRATE    = 4'd2;
  localparam logic [3:0] ACQUIRE      = 4'd3;
  localparam logic [3:0] TRACK        = 4'd4;
  localparam logic [3:0] FAIL_SETTLE  = 4'd9;
  localparam logic [3:0] FAIL_CAL     = 4'd10;
  localparam logic [3:0] FAIL_ACQUIRE = 4'd11;

  // LANE AND LOGIC
  logic        rst_n = 1'b0;
  logic        clk_div, clk_word;
  logic [7:0]  lane_rxd, rxd, rxe;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = 8'h00;
  logic [31:0] pwdata = 32'd0;
  logic [31:0] prdata;
  logic        pready;
  logic [15:0] th;
  logic        si, sq;
  logic [5:0]  trim_d0, trim_d1, trim_e0, trim_e1;
  logic        cal, hold, fast, lock;
  logic [5:0]  code;
  logic [3:0]  state;
  logic [7:0]  flip = 8'h00;   // injected bit errors
  logic        blank = 1'b0;   // data held at zero

  rx_model model (.th, .si, .sq, .trim_d0, .trim_d1, .trim_e0, .trim_e1, .cal, .hold, .fast, .lock,
                  .clk_div, .clk_word, .rxd(lane_rxd), .rxe);

  assign rxd = blank ? 8'h00 : lane_rxd ^ flip;

  rx_logic dut (.*);

  // BOOKKEEPING
  string case_name = "";
  int    checks = 0;
  int    failures = 0;
  int    words = 0;       // word clocks since reset release
  int    bad_steps = 0;
  int    retry_count = 0;
  int    last_code = -1;
  logic [3:0] last_state = IDLE;
  logic  last_lock = 1'b0;
  int    lock_rises = 0;
  int    lock_falls = 0;
  int    acquire_from = -1;   // word of the last entry into ACQUIRE
  int    acquire_words = 0;   // length of the last stay in ACQUIRE

  task automatic check(input bit good, input string reason);
    checks++;
    if (!good) begin
      failures++;
      $display("miss: %s %s", case_name, reason);
    end
  endtask

  always @(posedge clk_word) begin
    if (rst_n) begin
      words++;
      #500;
      if (last_code >= 0 && code != last_code && code != 6'(last_code + 1) && code != 6'(last_code - 1))
        bad_steps++;
      last_code = code;
      if (last_state[3] && state == SETTLE)
        retry_count++;
      if (state == ACQUIRE && last_state != ACQUIRE)
        acquire_from = words;
      if (state != ACQUIRE && last_state == ACQUIRE)
        acquire_words = words - acquire_from;
      last_state = state;
      if (lock && !last_lock)
        lock_rises++;
      if (!lock && last_lock)
        lock_falls++;
      last_lock = lock;
    end
  end

  // TRACE
  // +trace=N prints the loop every N words.
  int trace_words = 0;

  initial void'($value$plusargs("trace=%d", trace_words));

  always @(posedge clk_word)
    if (rst_n && trace_words > 0 && (words + 1) % trace_words == 0)
      #700 $display({"trace: word %0d state %0d code %0d target %0d integrator %0d lock %b early %0d late %0d",
                     " quiet %0d disagree %0d"}, words, state, code, dut.target, dut.integrator, lock,
                    dut.recovery.early_count, dut.recovery.late_count, dut.recovery.quiet_total,
                    dut.recovery.disagree_total);

  // APB
  `include "apb.svh"

  // WAITS
  task automatic wait_words(input int count);
    repeat (count) @(posedge clk_word);
  endtask

  function automatic logic [15:0] states(input logic [3:0] a, input logic [3:0] b, input logic [3:0] c,
                                         input logic [3:0] d);
    return (16'd1 << a) | (16'd1 << b) | (16'd1 << c) | (16'd1 << d);
  endfunction

  // Waits until the sequencer is in one of the wanted states (a bit per state), or gives up after limit words.
  task automatic wait_state(input logic [15:0] wanted, input int limit, output bit reached);
    int start;
    start = words;
    reached = 1'b0;
    while (!reached && words - start < limit) begin
      @(posedge clk_word);
      #600;
      reached = wanted[state];
    end
  endtask

  task automatic wait_code(input logic [5:0] wanted, input int limit, output bit reached);
    int start;
    start = words;
    while (code != wanted && words - start < limit)
      @(posedge clk_word);
    #600;
    reached = code == wanted;
  endtask

  task automatic wait_sync(input int limit, output bit reached);
    logic [31:0] status;
    int          start;
    start = words;
    reached = 1'b0;
    while (!reached && words - start < limit) begin
      apb_read(STATUS, status);
      reached = status[12];
    end
  endtask

  // BIT ERROR INJECTION
  // One rxd bit is inverted for exactly one deserialiser load.
  task automatic inject(input int position);
    @(posedge clk_div);
    #1000 flip = 8'h01 << position;
    @(posedge clk_div);
    #1000 flip = 8'h00;
  endtask

  // CASES
  task automatic bring_up(input int limit, output bit locked);
    logic [31:0] status;
    bit          reached;
    apb_write(CTRL, START);
    wait_state(states(TRACK, FAIL_SETTLE, FAIL_CAL, FAIL_ACQUIRE), limit, reached);
    check(reached, $sformatf("no terminal state within %0d words (state %0d)", limit, state));
    check(state == TRACK, $sformatf("ends in state %0d, not TRACK", state));
    check(lock, "lock is low in TRACK");
    apb_read(STATUS, status);
    check(status[3:0] == state && status[4] == lock, "STATUS differs from the state and lock ports");
    check(status[5] && !status[6] && status[11:8] == 4'd0, $sformatf("calibration status %b", status[11:5]));
    locked = reached && state == TRACK && lock;
  endtask

  task automatic case_bringup();
    logic [31:0] errors, bits;
    bit          locked, synced;
    int          lock_words;
    bring_up(12000, locked);
    lock_words = words;
    $display("info: %s lock after %0d words (%0.2f us)", case_name, lock_words, lock_words * 0.008);
    if (!locked)
      return;
    wait_sync(400, synced);
    check(synced, "PRBS checker never syncs after lock");
    apb_write(CTRL, START | COUNT_CLEAR);
    wait_words(1250);
    apb_read(BITS, bits);
    apb_read(ERRORS, errors);
    check(bits >= 20000, $sformatf("only %0d bits compared", bits));
    check(errors == 0, $sformatf("%0d errors in %0d bits", errors, bits));
    check(state == TRACK && lock, $sformatf("leaves TRACK or lock while counting (state %0d lock %b)", state,
                                            lock));
    $display("info: %s %0d errors in %0d bits, final code %0d", case_name, errors, bits, code);
  endtask

  task automatic case_cal_fail();
    logic [31:0] status;
    bit          reached;
    apb_write(CTRL, START);
    wait_state(states(FAIL_CAL, TRACK, FAIL_SETTLE, FAIL_ACQUIRE), 8000, reached);
    check(reached, "sequencer hangs");
    check(state == FAIL_CAL, $sformatf("ends in state %0d, not FAIL_CAL", state));
    wait_words(50);
    check(state == FAIL_CAL, "leaves FAIL_CAL without retry_en");
    apb_read(STATUS, status);
    check(status[6], "cal_fail is not set");
    check(status[11:8] == 4'b0001, $sformatf("cal_fail_mask %b, expected 0001", status[11:8]));
    check(trim_d0 == 6'b100000, $sformatf("d0 trim %0d, expected the bottom of the range", $signed(trim_d0)));
    $display("info: %s trims %0d %0d %0d %0d", case_name, $signed(trim_d0), $signed(trim_d1),
             $signed(trim_e0), $signed(trim_e1));
  endtask

  // A short time-out ends in its failure state, and with retry_en after three retries.
  task automatic case_timeout(input logic [7:0] register, input logic [3:0] failure);
    logic [31:0] status;
    bit          reached;
    int          retries_at_start;
    apb_write(register, 32'd50);
    apb_write(CTRL, START);
    wait_state(states(failure, TRACK, TRACK, TRACK), 6000, reached);
    check(reached && state == failure, $sformatf("state %0d, expected %0d", state, failure));
    wait_words(20);
    check(state == failure, "leaves the failure state without retry_en");
    apb_read(STATUS, status);
    check(status[15:13] == 3'd0, "retries counted without retry_en");

    apb_write(CTRL, SOFT_RESET);
    wait_words(2);
    check(state == IDLE, "soft reset does not return to IDLE");
    retries_at_start = retry_count;
    apb_write(CTRL, START | RETRY_EN);
    begin
      int start;
      start = words;
      while (!(retry_count - retries_at_start >= 3 && state == failure) && state != TRACK && words - start < 12000)
        @(posedge clk_word);
    end
    wait_words(100);
    check(state == failure, $sformatf("state %0d after retries, expected %0d", state, failure));
    check(retry_count - retries_at_start == 3, $sformatf("%0d retries, expected 3", retry_count - retries_at_start));
    apb_read(STATUS, status);
    check(status[15:13] == 3'd3, $sformatf("STATUS retries %0d", status[15:13]));
  endtask

  task automatic case_timeouts();
    case_name = "timeout_settle";
    case_timeout(T_SETTLE, FAIL_SETTLE);
    apb_write(CTRL, SOFT_RESET);
    apb_write(T_SETTLE, 32'd2000);
    case_name = "timeout_cal";
    case_timeout(T_CAL, FAIL_CAL);
    apb_write(CTRL, SOFT_RESET);
    apb_write(T_CAL, 32'd4000);
    case_name = "timeout_acquire";
    case_timeout(T_ACQ, FAIL_ACQUIRE);
  endtask

  logic [7:0]  writable [11] = '{GAINS, OVERRIDE, SCAN, TRIM, T_SETTLE, T_CAL, T_ACQ, LOCK_CFG, CAL_CFG,
                                 SETTLE_CFG, LOCK_QUAL};
  logic [31:0] masks [11] = '{32'hffff, 32'h3f, 32'h3f, 32'h3f3f3f3f, 32'hffff, 32'hffff, 32'hffff, 32'hfff,
                              32'hfffff, 32'hffffff, 32'hff0f};
  logic [31:0] resets [11] = '{32'h0480, 32'h0, 32'h0, 32'h0, 32'd2000, 32'd4000, 32'd4000, 32'h720, 32'h08020,
                               32'h030040, 32'h2004};
  logic [7:0]  read_only [8] = '{ID, STATUS, ERRORS, BITS, CODE, INTEG, SCAN_ERRORS, MEAN};
  logic [31:0] patterns [2] = '{32'h5a5a5a5a, 32'ha5a5a5a5};

  task automatic case_registers();
    logic [31:0] value, first_read, second_read;

    // The checker must not sync while the counters are written, so the data is held at zero.
    blank = 1'b1;
    wait_words(8);
    apb_read(ID, value);
    check(value == 32'h4b4c0001, $sformatf("ID reads %h", value));
    foreach (writable[n]) begin
      apb_read(writable[n], value);
      check(value == resets[n], $sformatf("register %h resets to %h, expected %h", writable[n], value,
                                          resets[n]));
      foreach (patterns[p]) begin
        apb_write(writable[n], patterns[p]);
        apb_read(writable[n], value);
        check(value == (patterns[p] & masks[n]), $sformatf("register %h reads %h after writing %h",
                                                           writable[n], value, patterns[p]));
      end
    end
    foreach (read_only[n]) begin
      apb_read(read_only[n], first_read);
      foreach (patterns[p])
        apb_write(read_only[n], patterns[p]);
      apb_read(read_only[n], second_read);
      check(first_read == second_read, $sformatf("read-only %h moves from %h to %h on writes", read_only[n],
                                       first_read, second_read));
    end

    // Self-clearing control bits read back as zero.
    apb_write(CTRL, 32'h9d);
    apb_read(CTRL, value);
    check(value == 32'h9d, $sformatf("CTRL reads %h after writing 9d", value));
    apb_write(CTRL, 32'hff);
    apb_read(CTRL, value);
    check(value == 32'h9d, $sformatf("CTRL reads %h after writing ff", value));
    apb_write(CTRL, 32'h0);
    apb_write(CTRL, SOFT_RESET);
    blank = 1'b0;
  endtask

  task automatic case_prbs_errors();
    logic [31:0] errors, bits;
    bit          locked, synced;
    bring_up(12000, locked);
    if (!locked)
      return;
    wait_sync(400, synced);
    check(synced, "PRBS checker never syncs after lock");

    apb_write(CTRL, START | COUNT_CLEAR);
    wait_words(625);
    apb_read(BITS, bits);
    apb_read(ERRORS, errors);
    check(bits >= 10000, $sformatf("clean run compares only %0d bits", bits));
    check(errors == 0, $sformatf("clean run counts %0d errors in %0d bits", errors, bits));

    apb_write(CTRL, START | COUNT_CLEAR);
    wait_words(300);
    inject(3);
    wait_words(325);
    apb_read(BITS, bits);
    apb_read(ERRORS, errors);
    check(bits >= 10000, $sformatf("injected run compares only %0d bits", bits));
    check(errors == 1, $sformatf("one injected error counts %0d", errors));
  endtask

  // Each target is reached one step per word, the shorter way round.
  task automatic slew_to(input logic [7:0] register, input logic [31:0] control, input logic [5:0] wanted);
    logic [31:0] value;
    int          distance;
    bit          reached;
    distance = (wanted - code + 64) % 64;
    apb_write(register, {26'd0, wanted});
    apb_write(CTRL, control);
    wait_code(wanted, (distance <= 32 ? distance : 64 - distance) + 8, reached);
    check(reached, $sformatf("code %0d never reaches %0d", code, wanted));
    apb_read(CODE, value);
    check(value[13:8] == wanted && value[5:0] == wanted, $sformatf("CODE reads %h", value));
  endtask

  task automatic case_override_scan();
    int start_steps, ups, downs, recorded;
    int path [256];
    start_steps = bad_steps;
    recorded = 0;
    fork
      begin
        slew_to(OVERRIDE, OVERRIDE_EN, 6'd20);
        slew_to(OVERRIDE, OVERRIDE_EN, 6'd60);
        slew_to(SCAN, 32'd0, 6'd10);
      end
      begin
        forever begin
          @(posedge clk_word);
          #700 if (recorded < 256) begin
            path[recorded] = code;
            recorded++;
          end
        end
      end
    join_any
    disable fork;
    check(bad_steps == start_steps, $sformatf("%0d code moves of more than one step",
                                              bad_steps - start_steps));
    // Direction of travel: up to 20, down through the wrap to 60, up through the wrap to 10.
    ups = 0;
    downs = 0;
    for (int n = 1; n < recorded; n++) begin
      if ((path[n] - path[n-1] + 64) % 64 == 1) ups++;
      if ((path[n] - path[n-1] + 64) % 64 == 63) downs++;
    end
    check(ups == 20 + 14 && downs == 24, $sformatf("%0d steps up and %0d down, expected 34 and 24", ups, downs));
  endtask

  // Votes of the word latched at each word clock, indexed by that clock.
  logic [31:0] votes [1024];
  logic [5:0]  targets [1024];

  always @(posedge clk_word) begin
    int index;
    index = words % 1024;
    #500 votes[index] = {dut.recovery.early, dut.recovery.late};
    targets[index] = dut.recovery.target;
  end

  // With noise, jitter and the frequency offset off, a PRBS7 period is exactly 127 words, so a word's
  // votes repeat 127 words after until the code moves.
  task automatic case_vote_delay();
    logic [31:0] value;
    bit          locked;
    int          step_edge, first_change, first_target, changed, centre, step, early_total, late_total;
    bring_up(12000, locked);
    if (!locked)
      return;
    wait_words(300);
    centre = code;
    apb_write(OVERRIDE, {26'd0, 6'(centre)});
    apb_write(CTRL, START | OVERRIDE_EN | FREEZE);
    wait_words(4 * 127);
    check(code == centre, "code moves under the override");

    // The step goes toward the crossing that the frozen code's votes point at, because a step away from
    // it moves no edge sample across a transition when noise and jitter are off.
    early_total = 0;
    late_total = 0;
    for (int n = words - 127; n < words; n++) begin
      early_total += $countones(votes[n % 1024][31:16]);
      late_total += $countones(votes[n % 1024][15:0]);
    end
    step = early_total >= late_total ? 1 : -1;

    @(posedge clk_word);
    #1000;
    psel   = 1'b1;
    pwrite = 1'b1;
    paddr  = OVERRIDE;
    pwdata = {26'd0, 6'(centre + step)};
    @(posedge clk_word);
    #1000;
    penable = 1'b1;
    @(posedge clk_word);
    step_edge = words;
    #1000;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;

    wait_words(140);
    first_target = -1;
    for (int n = step_edge - 2; n < step_edge + 16; n++)
      if (first_target < 0 && targets[n % 1024] != 6'(centre))
        first_target = n - step_edge;
    first_change = -1;
    changed = 0;
    for (int n = step_edge - 2; n < step_edge + 127; n++)
      if (votes[n % 1024] != votes[(n - 127) % 1024]) begin
        changed++;
        if (first_change < 0)
          first_change = n - step_edge;
      end
    $display("info: %s step of %0d at code %0d (early %0d, late %0d), first word with other votes %0d words after the step, %0d words changed",
             case_name, step, centre, early_total, late_total, first_change, changed);
    check(changed > 0, "the step changes no vote");
    check(first_change >= 3 && first_change <= 4, $sformatf("votes change %0d words after the step",
                                                            first_change));
    $display("info: %s target moves %0d words after the step", case_name, first_target);
    check(first_target >= 0 && first_change - first_target == 2,
          $sformatf("votes change %0d words after the target", first_change - first_target));
  endtask

  // A retry while the code sits at 40 must slew it, never jump it.
  task automatic case_retry_slew();
    bit reached;
    int start_steps, code_at_retry;
    start_steps = bad_steps;
    apb_write(OVERRIDE, 32'd40);
    apb_write(CTRL, OVERRIDE_EN);
    wait_code(6'd40, 80, reached);
    check(reached, "override never reaches 40");
    apb_write(T_SETTLE, 32'd4);
    apb_write(CTRL, START | RETRY_EN | OVERRIDE_EN);
    wait_state(states(FAIL_SETTLE, FAIL_SETTLE, FAIL_SETTLE, FAIL_SETTLE), 100, reached);
    check(reached, "SETTLE does not time out");
    apb_write(CTRL, START | RETRY_EN);
    wait_state(states(SETTLE, SETTLE, SETTLE, SETTLE), 100, reached);
    code_at_retry = code;
    check(code_at_retry >= 37 && code_at_retry <= 43, $sformatf("code %0d just after a retry from 40", code_at_retry));
    wait_words(200);
    check(state == FAIL_SETTLE && retry_count == 3, $sformatf("state %0d after %0d retries", state,
                                                              retry_count));
    check(code == 6'd0, $sformatf("code %0d, expected 0 after the retries", code));
    check(bad_steps == start_steps, $sformatf("%0d code moves of more than one step", bad_steps - start_steps));
  endtask

  // LOCK WITHOUT LIGHT
  // At 1 pA the samplers see noise, on which the votes balance but the eye qualifier fails, so the
  // sequencer must end in FAIL_ACQUIRE on its time-out and lock must never be set. The acquisition time-out
  // is cut to 1000 words to save run time; the old lock rule locked on noise within 260 words.
  localparam int TIMEOUT_MARGIN_WORDS = 4;

  task automatic case_no_light();
    logic [31:0] status;
    bit          reached;
    apb_write(T_ACQ, 32'd1000);
    apb_write(CTRL, START);
    wait_state(states(TRACK, FAIL_SETTLE, FAIL_CAL, FAIL_ACQUIRE), 2000 + 4000 + 1000 + 500, reached);
    check(reached && state == FAIL_ACQUIRE, $sformatf("ends in state %0d, not FAIL_ACQUIRE", state));
    check(lock_rises == 0, $sformatf("lock set %0d times without light", lock_rises));
    check(acquire_words >= 1000 && acquire_words <= 1000 + TIMEOUT_MARGIN_WORDS,
          $sformatf("ACQUIRE lasts %0d words against its time-out of 1000", acquire_words));
    apb_read(STATUS, status);
    check(!status[4] && !status[7] && status[23:16] == 8'd0, $sformatf("STATUS %h after a failed acquisition",
                                                                      status));
    $display("info: %s FAIL_ACQUIRE at word %0d after %0d words in ACQUIRE", case_name, words, acquire_words);
  endtask

  // LOSS OF LIGHT
  // The photocurrent falls to 1 pA between +dark_from_us and +dark_to_us, in the middle of a PRBS count.
  // Lock falls at the latest two 128-word windows and the pipeline after the eye closes. Relock takes the
  // offset loop's recovery, the loop's pull-in and two windows.
  localparam int LOSS_WORDS   = 260;  // light off to lock low and TRACK left
  localparam int RELOCK_WORDS = 800;  // light on to TRACK with lock

  task automatic case_light_loss();
    logic [31:0] status, errors, bits;
    bit          locked, synced, reached;
    real         dark_from_us = 0.0, dark_to_us = 0.0;
    int          dark_word, drop_word, leave_word, light_word, relock_word;
    void'($value$plusargs("dark_from_us=%f", dark_from_us));
    void'($value$plusargs("dark_to_us=%f", dark_to_us));
    bring_up(12000, locked);
    if (!locked)
      return;
    wait_sync(400, synced);
    check(synced, "PRBS checker never syncs after lock");
    apb_write(CTRL, START | COUNT_CLEAR);
    check($realtime < dark_from_us * 1.0e6 - 200 * 8000.0,
          $sformatf("the count starts at %0.2f us, less than 200 words before the light goes", $realtime * 1.0e-6));
    while ($realtime < dark_from_us * 1.0e6)
      @(posedge clk_word);
    dark_word = words;
    check(state == TRACK && lock, "TRACK or lock lost before the light goes");

    drop_word = -1;
    leave_word = -1;
    while ((drop_word < 0 || leave_word < 0) && words - dark_word < LOSS_WORDS) begin
      @(posedge clk_word);
      #600;
      if (!lock && drop_word < 0)
        drop_word = words;
      if (state != TRACK && leave_word < 0)
        leave_word = words;
    end
    check(drop_word >= 0, $sformatf("lock held %0d words after the light goes", LOSS_WORDS));
    check(leave_word >= 0 && state == ACQUIRE, $sformatf("state %0d %0d words after the light goes, not ACQUIRE",
                                                         state, LOSS_WORDS));
    apb_read(STATUS, status);
    check(status[7] && status[23:16] == 8'd1, $sformatf("STATUS %h after the loss, expected lock_lost and one loss",
                                                        status));
    $display("info: %s light off at word %0d, lock low %0d words and ACQUIRE %0d words later", case_name,
             dark_word, drop_word - dark_word, leave_word - dark_word);

    while ($realtime < dark_to_us * 1.0e6)
      @(posedge clk_word);
    light_word = words;
    check(state == ACQUIRE, $sformatf("state %0d when the light returns, expected ACQUIRE", state));
    wait_state(states(TRACK, FAIL_ACQUIRE, FAIL_ACQUIRE, FAIL_ACQUIRE), RELOCK_WORDS, reached);
    relock_word = words;
    check(reached && state == TRACK && lock, $sformatf("no TRACK with lock %0d words after the light returns",
                                                       RELOCK_WORDS));
    apb_read(STATUS, status);
    check(!status[7] && status[23:16] == 8'd1, $sformatf("STATUS %h after the relock", status));
    $display("info: %s light on at word %0d, TRACK with lock %0d words later", case_name, light_word,
             relock_word - light_word);

    wait_sync(400, synced);
    check(synced, "PRBS checker never syncs after the relock");
    apb_write(CTRL, START | COUNT_CLEAR);
    wait_words(313);
    apb_read(BITS, bits);
    apb_read(ERRORS, errors);
    check(bits >= 5000 && errors == 0, $sformatf("%0d errors in %0d bits after the relock", errors, bits));
    check(lock_falls == 1, $sformatf("lock falls %0d times, expected once", lock_falls));
  endtask

  // SHORTER WINDOWS WRITTEN WHILE THEY RUN
  // Each window is shortened while its count is past the new length. The window must end at the next word,
  // its count must stay within the new length, and the step it belongs to must end within its bound.
  int calibration_wraps = 0;
  int window_peak = 0;      // highest lock window count since window_watch was set
  int density_peak = 0;     // highest density count since density_watch was set
  bit window_watch = 1'b0;
  bit density_watch = 1'b0;
  logic [14:0] ones_before [4];

  always @(posedge clk_word) begin
    for (int s = 0; s < 4; s++)
      ones_before[s] = dut.calibration.ones[s];
    #600;
    for (int s = 0; s < 4; s++)
      if (dut.calibration.ones[s] < ones_before[s] && dut.calibration.ones[s] != 15'd0)
        calibration_wraps++;
    if (window_watch && dut.recovery.window_count > window_peak)
      window_peak = dut.recovery.window_count;
    if (density_watch && dut.sequencer.density_count > density_peak)
      density_peak = dut.sequencer.density_count;
  end

  task automatic case_window_writes();
    bit reached;
    int settle_from, write_word, cal_words, lock_from;
    apb_write(CAL_CFG, 32'd2000 | (32'd8 << 12));
    apb_write(T_CAL, 32'd20000);
    apb_write(CTRL, START);

    // SETTLE_CFG from 64 to 16 words
    wait_state(states(SETTLE, SETTLE, SETTLE, SETTLE), 20, reached);
    settle_from = words;
    while (state == SETTLE && dut.sequencer.density_count != 12'd40)
      @(posedge clk_word);
    if (state != SETTLE) begin
      check(1'b0, "SETTLE ends before its first window is 40 words long");
      return;
    end
    apb_write(SETTLE_CFG, 32'd16 | (32'd12 << 12));
    write_word = words;
    wait_words(2);
    density_peak = 0;
    density_watch = 1'b1;
    wait_state(states(CALIBRATE, FAIL_SETTLE, FAIL_SETTLE, FAIL_SETTLE), 2000 + TIMEOUT_MARGIN_WORDS, reached);
    density_watch = 1'b0;
    check(reached && words - settle_from <= 2000 + TIMEOUT_MARGIN_WORDS,
          $sformatf("SETTLE lasts %0d words against its time-out of 2000", words - settle_from));
    check(density_peak <= 15, $sformatf("density count reaches %0d in 16-word windows", density_peak));

    // CAL_CFG from 2000 to 32 words a trial, 200 words into the first trial
    while (state == CALIBRATE && !(dut.calibration.step == 2'd2 && dut.calibration.word_count >= 12'd200))
      @(posedge clk_word);
    if (state != CALIBRATE) begin
      check(1'b0, $sformatf("calibration ends in state %0d before its first trial is 200 words long", state));
      return;
    end
    apb_write(CAL_CFG, 32'd32 | (32'd8 << 12));
    write_word = words;
    wait_words(2);
    check(dut.calibration.step != 2'd2 || dut.calibration.word_count < 12'd32,
          $sformatf("the trial runs on at word %0d after a count of 32 is written", dut.calibration.word_count));
    wait_state(states(ACQUIRE, FAIL_CAL, TRACK, TRACK), 400, reached);
    cal_words = words - write_word;
    check(reached && state == ACQUIRE, $sformatf("calibration ends in state %0d, %0d words after the write", state,
                                                 cal_words));
    check(calibration_wraps == 0, $sformatf("%0d counts of ones wrap", calibration_wraps));

    // LOCK_CFG from 128 to 32 words a window, 60 words into a window
    lock_from = words;
    while (state == ACQUIRE && dut.recovery.window_count < 16'd60)
      @(posedge clk_word);
    apb_write(LOCK_CFG, 32'd32 | (32'd5 << 8));
    write_word = words;
    wait_words(2);
    window_peak = 0;
    window_watch = 1'b1;
    wait_state(states(TRACK, FAIL_ACQUIRE, FAIL_ACQUIRE, FAIL_ACQUIRE), 1000, reached);
    window_watch = 1'b0;
    check(reached && state == TRACK && lock,
          $sformatf("no TRACK with lock 1000 words after a 32-word window is written (state %0d)", state));
    check(window_peak <= 31, $sformatf("lock window count reaches %0d in 32-word windows", window_peak));
    $display("info: %s calibration ends %0d words after its write, lock %0d words after its write", case_name,
             cal_words, words - write_word);
  endtask

  // LOCK HELD WITHOUT A SIGNAL
  // With noise off, a dark input gives data without transitions, which only the no-signal check notices. The
  // loss is counted from the last word with a transition, as the front end's tail and the offset loop's
  // recovery can still move the data once after the light goes.
  localparam int QUIET_DEFAULT_WORDS = 32;
  localparam int QUIET_PIPELINE_WORDS = 4;   // transition flag, lock register and state
  localparam int DARK_WAIT_WORDS = 1500;     // light off to giving up on the loss
  localparam int FREEZE_LIMIT_WORDS = 512;
  localparam int LONGEST_BURST_WORDS = 230;  // the training code's longest scan burst

  localparam int FREEZE_HOLD_WORDS = 2000;
  localparam int DARK_LEAD_WORDS = 100;      // freeze to light off

  int last_transition = -1;   // word of the last transition flag
  int freeze_from = -1;       // word at which freeze last rose

  always @(posedge clk_word) begin
    #600;
    if (dut.recovery.transition)
      last_transition = words;
    if (dut.freeze && freeze_from < 0)
      freeze_from = words;
    if (!dut.freeze)
      freeze_from = -1;
  end

  // Waits from the light going until lock is low and TRACK is left, and returns both words.
  task automatic wait_loss(input int limit, output int drop_word, output int leave_word);
    int start;
    start = words;
    drop_word = -1;
    leave_word = -1;
    while ((drop_word < 0 || leave_word < 0) && words - start < limit) begin
      @(posedge clk_word);
      #700;
      if (!lock && drop_word < 0)
        drop_word = words;
      if (state != TRACK && leave_word < 0)
        leave_word = words;
    end
  endtask

  // Waits until a number of words before the light goes.
  task automatic wait_dark(input int lead, output int dark_word);
    real dark_from_us = 0.0;
    void'($value$plusargs("dark_from_us=%f", dark_from_us));
    check($realtime < dark_from_us * 1.0e6 - (lead + 100) * 8000.0,
          $sformatf("ready at %0.2f us, less than %0d words before the light goes", $realtime * 1.0e-6, lead + 100));
    while ($realtime < dark_from_us * 1.0e6 - lead * 8000.0)
      @(posedge clk_word);
    dark_word = words + lead;
  endtask

  // A quiet limit of 0 is taken as 32, which LOCK_QUAL reads back.
  task automatic case_quiet_zero();
    logic [31:0] value;
    bit          locked;
    int          dark_word, drop_word, leave_word;
    bring_up(12000, locked);
    if (!locked)
      return;
    apb_write(LOCK_QUAL, 32'h0004);
    apb_read(LOCK_QUAL, value);
    check(value == 32'h2004, $sformatf("LOCK_QUAL reads %h after a quiet limit of 0 is written", value));
    wait_dark(0, dark_word);
    check(state == TRACK && lock, "TRACK or lock lost before the light goes");

    wait_loss(DARK_WAIT_WORDS, drop_word, leave_word);
    check(drop_word >= 0 && leave_word >= 0, $sformatf("lock %b in state %0d %0d words after the light goes", lock,
                                                       state, DARK_WAIT_WORDS));
    if (leave_word < 0)
      return;
    check(leave_word - last_transition <= QUIET_DEFAULT_WORDS + QUIET_PIPELINE_WORDS,
          $sformatf("TRACK left %0d words after the last transition", leave_word - last_transition));
    check(state == ACQUIRE, $sformatf("state %0d after the loss, not ACQUIRE", state));
    $display("info: %s light off at word %0d, last transition %0d words later, lock low %0d and ACQUIRE %0d words later",
             case_name, dark_word, last_transition - dark_word, drop_word - dark_word, leave_word - dark_word);
  endtask

  // Holds freeze until FREEZE_HOLD_WORDS after it rose, and checks that lock stays low in ACQUIRE.
  task automatic hold_freeze(input int hold_from);
    int relocked;
    relocked = -1;
    while (words - hold_from < FREEZE_HOLD_WORDS) begin
      @(posedge clk_word);
      #700 if ((lock || state != ACQUIRE) && relocked < 0)
        relocked = words;
    end
    check(relocked < 0, $sformatf("lock %b in state %0d %0d words into the held freeze", lock, state,
                                  relocked - hold_from));
  endtask

  // Freeze held far past a scan burst with the light removed. The no-signal check must drop lock within its
  // limit, before the freeze limit, and lock must stay low while freeze is held. With the light back and
  // freeze released the sequencer must lock again.

  task automatic case_freeze_dark();
    logic [31:0] status;
    bit          locked, reached;
    int          dark_word, drop_word, leave_word, hold_from, release_word;
    real         dark_to_us = 0.0;
    void'($value$plusargs("dark_to_us=%f", dark_to_us));
    bring_up(12000, locked);
    if (!locked)
      return;
    wait_dark(DARK_LEAD_WORDS, dark_word);
    apb_write(CTRL, START | FREEZE | LOAD_MEAN);
    hold_from = freeze_from;
    while (words < dark_word)
      @(posedge clk_word);
    check(state == TRACK && lock, "TRACK or lock lost before the light goes");

    wait_loss(DARK_WAIT_WORDS, drop_word, leave_word);
    check(drop_word >= 0 && leave_word >= 0, $sformatf("lock %b in state %0d %0d words after the light goes", lock,
                                                       state, DARK_WAIT_WORDS));
    if (leave_word < 0)
      return;
    check(leave_word - last_transition <= QUIET_DEFAULT_WORDS + QUIET_PIPELINE_WORDS,
          $sformatf("TRACK left %0d words after the last transition", leave_word - last_transition));
    check(drop_word - hold_from < FREEZE_LIMIT_WORDS,
          $sformatf("lock drops %0d words into the freeze, not before the freeze limit", drop_word - hold_from));
    $display("info: %s freeze at word %0d, light off at %0d, last transition %0d words later, lock low %0d and ACQUIRE %0d words later",
             case_name, hold_from, dark_word, last_transition - dark_word, drop_word - dark_word,
             leave_word - dark_word);

    hold_freeze(hold_from);

    check($realtime > dark_to_us * 1.0e6, $sformatf("freeze released at %0.2f us, before the light returns",
                                                    $realtime * 1.0e-6));
    apb_write(CTRL, START);
    release_word = words;
    wait_state(states(TRACK, FAIL_ACQUIRE, FAIL_ACQUIRE, FAIL_ACQUIRE), RELOCK_WORDS, reached);
    check(reached && state == TRACK && lock, $sformatf("no TRACK with lock %0d words after freeze is released",
                                                       RELOCK_WORDS));
    apb_read(STATUS, status);
    check(status[23:16] == 8'd1, $sformatf("STATUS %h, expected one loss", status));
    $display("info: %s freeze released at word %0d after the light returns, TRACK with lock %0d words later",
             case_name, release_word, words - release_word);
  endtask

  // Freeze held with the light on. Lock must hold through the longest scan burst and drop at the freeze
  // limit, stay low while freeze is held, and return once freeze is released.
  task automatic case_freeze_limit();
    logic [31:0] status;
    bit          locked, reached;
    int          drop_word, leave_word, hold_from, release_word;
    bring_up(12000, locked);
    if (!locked)
      return;
    apb_write(CTRL, START | FREEZE | LOAD_MEAN);
    hold_from = freeze_from;
    while (words - hold_from < LONGEST_BURST_WORDS) begin
      @(posedge clk_word);
      #700 if (!lock || state != TRACK)
        break;
    end
    check(lock && state == TRACK, $sformatf("lock %b in state %0d %0d words into the freeze", lock, state,
                                            words - hold_from));

    wait_loss(FREEZE_HOLD_WORDS, drop_word, leave_word);
    check(drop_word >= 0 && leave_word >= 0, $sformatf("lock %b in state %0d %0d words into the freeze", lock,
                                                       state, words - hold_from));
    if (leave_word < 0)
      return;
    check(drop_word - hold_from >= FREEZE_LIMIT_WORDS && drop_word - hold_from <= FREEZE_LIMIT_WORDS + 2,
          $sformatf("lock drops %0d words into the freeze", drop_word - hold_from));
    check(leave_word - drop_word <= 1, $sformatf("TRACK left %0d words after lock drops", leave_word - drop_word));
    $display("info: %s freeze at word %0d, lock low %0d and ACQUIRE %0d words later", case_name, hold_from,
             drop_word - hold_from, leave_word - hold_from);

    hold_freeze(hold_from);

    apb_write(CTRL, START);
    release_word = words;
    wait_state(states(TRACK, FAIL_ACQUIRE, FAIL_ACQUIRE, FAIL_ACQUIRE), RELOCK_WORDS, reached);
    check(reached && state == TRACK && lock, $sformatf("no TRACK with lock %0d words after freeze is released",
                                                       RELOCK_WORDS));
    apb_read(STATUS, status);
    check(status[23:16] == 8'd1, $sformatf("STATUS %h, expected one loss", status));
    $display("info: %s freeze released at word %0d, TRACK with lock %0d words later", case_name, release_word,
             words - release_word);
  endtask

  // RUN
  initial begin
    string label;
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "logic_tb: give +case=NAME");
    label = case_name;
    void'($value$plusargs("label=%s", label));
    repeat (3) @(posedge clk_word);
    #1000 rst_n = 1'b1;
    wait_words(4);

    begin
      string chosen;
      chosen = case_name;
      case_name = label;
      if (chosen == "bringup")
        case_bringup();
      else if (chosen == "cal_fail")
        case_cal_fail();
      else if (chosen == "timeouts")
        case_timeouts();
      else if (chosen == "registers")
        case_registers();
      else if (chosen == "prbs_errors")
        case_prbs_errors();
      else if (chosen == "override_scan")
        case_override_scan();
      else if (chosen == "vote_delay")
        case_vote_delay();
      else if (chosen == "retry_slew")
        case_retry_slew();
      else if (chosen == "no_light")
        case_no_light();
      else if (chosen == "light_loss")
        case_light_loss();
      else if (chosen == "window_writes")
        case_window_writes();
      else if (chosen == "quiet_zero")
        case_quiet_zero();
      else if (chosen == "freeze_dark")
        case_freeze_dark();
      else if (chosen == "freeze_limit")
        case_freeze_limit();
      else
        $fatal(1, "logic_tb: unknown case %s", chosen);
    end

    check(model.model_assert_count == 0, $sformatf("%0d model assertions", model.model_assert_count));
    $display("summary: checks = %0d failures = %0d words = %0d", checks, failures, words);
    $finish;
  end

endmodule
