`timescale 1ps/1fs

module offset_cal_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        run = 1'b0;
  logic [15:0] word_d = 16'd0;
  logic [15:0] word_e = 16'd0;
  logic [5:0]  trim [4];
  logic        done;
  logic [3:0]  out_of_range;

  logic [15:0] ones;

  sampler_ones counting (.word_d, .word_e, .ones);

  offset_cal dut (.clk, .rst_n, .run, .sampler_ones(ones), .count_words(12'd32), .settle_words(8'd8),
                  .trim_load(1'b0), .trim_value(24'd0), .trim_d0(trim[0]), .trim_d1(trim[1]),
                  .trim_e0(trim[2]), .trim_e1(trim[3]), .done, .out_of_range);

  always #4000 clk = ~clk;

  // COMPARATORS
  // Each sampler decides offset + trim x step > 0, without noise, and its decisions reach the word three
  // words later, as through the deserialiser and gearbox.
  real        offset_mv [4];
  real        step_mv = 1.6;
  logic [3:0] decision;
  logic [3:0] pipeline [3];
  int         words = 0;

  initial begin
    real value;
    for (int s = 0; s < 4; s++) begin
      value = 0.0;
      case (s)
        0: void'($value$plusargs("offset_d0_mv=%f", value));
        1: void'($value$plusargs("offset_d1_mv=%f", value));
        2: void'($value$plusargs("offset_e0_mv=%f", value));
        default: void'($value$plusargs("offset_e1_mv=%f", value));
      endcase
      offset_mv[s] = value;
    end
    void'($value$plusargs("step_mv=%f", step_mv));
  end

  always_comb
    for (int s = 0; s < 4; s++)
      decision[s] = offset_mv[s] + $signed(trim[s]) * step_mv > 0.0;

  always @(posedge clk) begin
    pipeline[0] <= decision;
    pipeline[1] <= pipeline[0];
    pipeline[2] <= pipeline[1];
    for (int n = 0; n < 8; n++) begin
      word_d[2*n]   <= pipeline[2][0];
      word_d[2*n+1] <= pipeline[2][1];
      word_e[2*n]   <= pipeline[2][2];
      word_e[2*n+1] <= pipeline[2][3];
    end
  end

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    run = 1'b1;
    while (!done && words < 2000) begin
      @(posedge clk);
      words++;
    end
    #1 $display("cal done = %0d words = %0d trims = %0d %0d %0d %0d out_of_range = %b", done, words,
                $signed(trim[0]), $signed(trim[1]), $signed(trim[2]), $signed(trim[3]), out_of_range);
    $finish;
  end

endmodule
