`timescale 1ps/1fs

module prbs7_check_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] word_d = 16'd0;
  logic        count_clear = 1'b0;
  logic        scan_window = 1'b0;
  logic        sync;
  logic [31:0] errors, bits;
  logic [15:0] scan_errors;

  prbs7_check dut (.clk, .rst_n, .word_d, .count_clear, .scan_window, .sync, .errors, .bits,
                   .scan_errors);

  always #4000 clk = ~clk;

  // STIMULUS
  // +shift=N drops N bits of the sequence before the first word, +flip=K inverts stream bit K and +slip=K
  // drops the sequence bit at stream bit K (none if negative), +words=W words are sent. +window_from=A and
  // +window_to=B hold the scan window over words A to B - 1, and +garble_from=A +garble_to=B invert every
  // other bit of words A to B - 1.
  int        shift = 0;
  int        flip = -1;
  int        slip = -1;
  int        losses = 0;
  int        words = 700;
  int        window_from = -1;
  int        window_to = -1;
  int        garble_from = -1;
  int        garble_to = -1;
  int        position = 0;
  int        sync_word = -1;
  logic [6:0] state = 7'h7f;

  function automatic logic next_bit();
    logic bit_value;
    bit_value = state[6] ^ state[5];
    state = {state[5:0], bit_value};
    return bit_value;
  endfunction

  initial begin
    void'($value$plusargs("shift=%d", shift));
    void'($value$plusargs("flip=%d", flip));
    void'($value$plusargs("slip=%d", slip));
    void'($value$plusargs("words=%d", words));
    void'($value$plusargs("window_from=%d", window_from));
    void'($value$plusargs("window_to=%d", window_to));
    void'($value$plusargs("garble_from=%d", garble_from));
    void'($value$plusargs("garble_to=%d", garble_to));
    repeat (shift) void'(next_bit());
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (int word = 0; word < words; word++) begin
      @(negedge clk);
      for (int n = 0; n < 16; n++) begin
        if (position == slip)
          void'(next_bit());
        word_d[n] = next_bit() ^ (position == flip) ^ (word >= garble_from && word < garble_to && n % 2 == 0);
        position++;
      end
      scan_window = word >= window_from && word < window_to;
      @(posedge clk);
      #1 if (sync && sync_word < 0) sync_word = word;
      if (sync_word >= 0 && !sync) losses++;
    end
    @(negedge clk);
    $display("prbs sync = %0d sync_word = %0d errors = %0d bits = %0d unsynced_words = %0d scan_errors = %0d", sync,
             sync_word, errors, bits, losses, scan_errors);
    $finish;
  end

endmodule
