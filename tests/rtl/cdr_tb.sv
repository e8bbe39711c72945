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
           .lock_threshold(8'd16), .lock_window_log2(4'd6), .target, .lock, .integrator, .mean);

  always #4000 clk = ~clk;

  // STIMULUS
  // Alternating data with every edge sample equal to the newer bit (late), to the older bit (early), or
  // the two in turn word by word (dither).
  string mode = "late";
  int    words = 200;
  int    lock_word = -1;

  initial begin
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("words=%d", words));
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    enable = 1'b1;
    for (int word = 0; word < words; word++) begin
      @(negedge clk);
      word_d = 16'haaaa;
      if (mode == "late" || (mode == "dither" && word % 2 == 1))
        word_e = 16'h5555;
      else
        word_e = 16'haaaa;
      @(posedge clk);
      #1 if (lock && lock_word < 0) lock_word = word;
    end
    @(negedge clk);
    $display("cdr integrator = %0d target = %0d lock = %0d lock_word = %0d", integrator, target, lock,
             lock_word);
    $finish;
  end

endmodule
