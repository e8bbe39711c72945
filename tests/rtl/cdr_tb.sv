`timescale 1ps/1fs

module cdr_tb;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               enable = 1'b0;
  logic [15:0]        word_d = 16'd0;
  logic [15:0]        word_e = 16'd0;
  logic [5:0]         target;
  logic               lock;
  logic signed [13:0] integrator, mean;

  cdr dut (.clk, .rst_n, .clear(1'b0), .enable, .freeze(1'b0), .load_mean(1'b0), .word_d, .word_e,
           .kp(8'd128), .ki(8'd4), .override_en(1'b0), .override_code(6'd0), .scan(6'd0),
           .lock_threshold(8'd16), .lock_window_log2(4'd6), .eye_share_log2(4'd4), .quiet_limit(8'd32),
           .target, .lock, .integrator, .mean);

  always #4000 clk = ~clk;

  // STIMULUS
  // Alternating data with every edge sample equal to the newer bit (late), to the older bit (early), or
  // the two in turn word by word (dither). Mode eye sends random data with the edge samples of a dithering
  // loop on an open eye, and from +noise_from on random edge samples. Mode noise sends random data and
  // random edge samples, and zeros sends the eye until +zeros_from and all zeros after it.
  string mode = "late";
  int    words = 200;
  int    zeros_from = -1;
  int    noise_from = -1;
  int    seed = 1;
  int    lock_word = -1;
  int    drop_word = -1;

  function automatic logic [15:0] eye_edges(input logic [15:0] data, input logic previous, input bit newer);
    logic [16:0] bits;
    logic [15:0] edges;
    bits = {data, previous};
    // Edge sample n sits between data bits n and n+1 of the word, with bit 16 in the next word.
    for (int n = 0; n < 16; n++)
      edges[n] = (n == 15 || bits[n+1] == bits[n+2]) ? bits[n+1] : newer ? bits[n+2] : bits[n+1];
    return edges;
  endfunction

  initial begin
    logic [15:0] next_d;
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("words=%d", words));
    void'($value$plusargs("zeros_from=%d", zeros_from));
    void'($value$plusargs("noise_from=%d", noise_from));
    void'($value$plusargs("seed=%d", seed));
    void'($urandom(seed));
    next_d = 16'($urandom());
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    enable = 1'b1;
    for (int word = 0; word < words; word++) begin
      @(negedge clk);
      if (mode == "noise") begin
        word_d = 16'($urandom());
        word_e = 16'($urandom());
      end else if (mode == "eye" || mode == "zeros") begin
        // The last edge of a word needs the first bit of the next, so the data runs one word ahead.
        word_d = next_d;
        next_d = (mode == "zeros" && word + 1 >= zeros_from) ? 16'd0 : 16'($urandom());
        word_e = eye_edges(word_d, 1'b0, word % 2 == 1);
        word_e[15] = (word_d[15] == next_d[0] || word % 2 == 0) ? word_d[15] : next_d[0];
        if (noise_from >= 0 && word >= noise_from)
          word_e = 16'($urandom());
      end else begin
        word_d = 16'haaaa;
        if (mode == "late" || (mode == "dither" && word % 2 == 1))
          word_e = 16'h5555;
        else
          word_e = 16'haaaa;
      end
      @(posedge clk);
      #1 if (lock && lock_word < 0) lock_word = word;
      if (!lock && lock_word >= 0 && drop_word < 0) drop_word = word;
    end
    @(negedge clk);
    $display("cdr integrator = %0d target = %0d lock = %0d lock_word = %0d drop_word = %0d", integrator, target,
             lock, lock_word, drop_word);
    $finish;
  end

endmodule
