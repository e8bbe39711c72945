// The routed rx_logic in TRACK on the real-number lane, with its switching dumped for power.
`timescale 1ps/1fs

module logic_power_tb;

  localparam logic [7:0]  CTRL   = 8'h04;
  localparam logic [7:0]  STATUS = 8'h08;
  localparam logic [7:0]  ERRORS = 8'h28;
  localparam logic [7:0]  BITS   = 8'h2C;
  localparam logic [31:0] START       = 32'h01;
  localparam logic [31:0] COUNT_CLEAR = 32'h40;
  localparam logic [3:0]  TRACK  = 4'd4;

  localparam int BRINGUP_WORDS = 12000;
  localparam int SYNC_WORDS    = 400;
  localparam int COUNT_WORDS   = 313;   // 5000 bits checked ahead of the window

  // LANE, ROUTED NETLIST AND RTL REFERENCE
  logic        rst_n = 1'b0;
  logic        clk_div, clk_word;
  logic [7:0]  rxd, rxe;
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

  rx_model model (.th, .si, .sq, .trim_d0, .trim_d1, .trim_e0, .trim_e1, .cal, .hold, .fast, .lock,
                  .clk_div, .clk_word, .rxd, .rxe);

  rx_logic_routed dut (.*);

  // The reference sees the same inputs, and every output of the two must agree.
  logic [31:0] reference_prdata;
  logic        reference_pready;
  logic [15:0] reference_th;
  logic        reference_si, reference_sq;
  logic [5:0]  reference_trim_d0, reference_trim_d1, reference_trim_e0, reference_trim_e1;
  logic        reference_cal, reference_hold, reference_fast, reference_lock;
  logic [5:0]  reference_code;
  logic [3:0]  reference_state;

  rx_logic reference (
    .rst_n, .clk_div, .clk_word, .rxd, .rxe, .psel, .penable, .pwrite, .paddr, .pwdata,
    .prdata(reference_prdata), .pready(reference_pready), .th(reference_th), .si(reference_si),
    .sq(reference_sq), .trim_d0(reference_trim_d0), .trim_d1(reference_trim_d1), .trim_e0(reference_trim_e0),
    .trim_e1(reference_trim_e1), .cal(reference_cal), .hold(reference_hold), .fast(reference_fast),
    .lock(reference_lock), .code(reference_code), .state(reference_state)
  );

  wire [127:0] outputs = {prdata, pready, th, si, sq, trim_d0, trim_d1, trim_e0, trim_e1, cal, hold, fast, lock,
                          code, state, 10'd0};
  wire [127:0] reference_outputs = {reference_prdata, reference_pready, reference_th, reference_si,
                                    reference_sq, reference_trim_d0, reference_trim_d1, reference_trim_e0,
                                    reference_trim_e1, reference_cal, reference_hold, reference_fast,
                                    reference_lock, reference_code, reference_state, 10'd0};

  // BOOKKEEPING
  int checks = 0;
  int failures = 0;
  int words = 0;
  int mismatches = 0;
  bit compare = 1'b0;
  bit window_end = 1'b0;   // dumped outside the block, to time-stamp the window's end

  task automatic check(input bit good, input string reason);
    checks++;
    if (!good) begin
      failures++;
      $display("miss: %s", reason);
    end
  endtask

  always @(posedge clk_word)
    if (rst_n)
      words++;

  // Sampled 1.5 ns after each clk_div edge, where both have settled and the falling edge is 0.5 ns away.
  always @(posedge clk_div) begin
    #1500;
    if (compare && outputs !== reference_outputs) begin
      mismatches++;
      if (mismatches <= 5)
        $display("miss: word %0d routed outputs %h, RTL %h", words, outputs, reference_outputs);
    end
  end

  // APB
  `include "apb.svh"

  task automatic wait_words(input int count);
    repeat (count) @(posedge clk_word);
  endtask

  // RUN
  initial begin
    logic [31:0] status, errors, bits;
    int          window_words, start, dump_from_word;
    real         dump_from_ps, dump_to_ps;
    string       vcd;
    bit          tracking;

    if (!$value$plusargs("window_words=%d", window_words))
      $fatal(1, "logic_power_tb: give +window_words=N");
    if (!$value$plusargs("vcd=%s", vcd))
      $fatal(1, "logic_power_tb: give +vcd=PATH");

    repeat (3) @(posedge clk_word);
    #1000 rst_n = 1'b1;
    wait_words(4);
    compare = 1'b1;

    // Bring-up to TRACK
    apb_write(CTRL, START);
    start = words;
    while (!(state == TRACK || state[3]) && words - start < BRINGUP_WORDS) begin
      @(posedge clk_word);
      #600;
    end
    $display("info: state %0d lock %b after %0d words", state, lock, words);
    check(state == TRACK && lock, $sformatf("state %0d lock %b, not TRACK with lock", state, lock));

    // PRBS checker in sync and error free ahead of the window
    start = words;
    status = 32'd0;
    while (!status[12] && words - start < SYNC_WORDS)
      apb_read(STATUS, status);
    check(status[12], "PRBS checker never syncs");
    apb_write(CTRL, START | COUNT_CLEAR);
    wait_words(COUNT_WORDS);
    apb_read(BITS, bits);
    apb_read(ERRORS, errors);
    check(bits >= 5000 && errors == 0, $sformatf("%0d errors in %0d bits ahead of the window", errors, bits));

    // WINDOW
    // APB stays idle and rst_n high. The dump starts here because $dumpoff would write x on every net, which
    // the power tool counts as transitions, so the run ends with the window instead.
    wait_words(2);
    #2000;
    errors = reference.errors;
    dump_from_word = words;
    dump_from_ps = $realtime;
    $dumpfile(vcd);
    $dumpvars(2, dut);
    $dumpvars(0, window_end);
    tracking = 1'b1;
    repeat (window_words) begin
      @(posedge clk_word);
      #2000;
      tracking &= state == TRACK && lock;
    end
    window_end = 1'b1;
    dump_to_ps = $realtime;
    #1;
    $dumpflush;
    check(tracking, "TRACK or lock left in the window");
    check(reference.errors == errors, $sformatf("%0d errors in the window", reference.errors - errors));
    check(mismatches == 0, $sformatf("%0d samples where the routed netlist and the RTL differ", mismatches));
    check(model.model_assert_count == 0, $sformatf("%0d model assertions", model.model_assert_count));
    $display("window: from %0.3f ns, %0d words, %0.3f ns", dump_from_ps * 1.0e-3, words - dump_from_word,
             (dump_to_ps - dump_from_ps) * 1.0e-3);
    $display("summary: checks = %0d failures = %0d words = %0d", checks, failures, words);
    $finish;
  end

endmodule
