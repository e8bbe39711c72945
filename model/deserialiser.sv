// Deserialiser timing: retiming, 1:4 shift, word register, clk_div and clk_word.
`timescale 1ps/1fs
module deserialiser (
  output logic       clk_div,
  output logic       clk_word,
  output logic [7:0] rxd,
  output logic [7:0] rxe
);

  `include "params.svh"

  localparam real      CHANGE_PS  = 150.0;     // rxd and rxe after clk_div rises
  localparam real      HIGH_PS    = 2000.0;    // clk_div high time
  localparam bit [1:0] LOAD_PHASE = 2'd1;      // ck_q edges n with n % 4 == LOAD_PHASE load the word
  localparam longint   OLDEST     = 5;         // a load at ck_q edge n holds cycles n - 5 to n - 2

  // PARAMETERS
  real clk_div_delay_ps;

  function automatic bit take_param(input string name, input int index, input real value);
    if (name == "clk_div_delay_ps")
      clk_div_delay_ps = value;
    else
      return 1'b0;
    return 1'b1;
  endfunction

  // SAMPLES BY CYCLE
  logic [3:0] cycle_bits [8];                // {e1, d1, e0, d0} of the last 8 cycles
  logic [7:0] word_d;
  logic [7:0] word_e;
  int         loads;

  initial begin
    clk_div  = 1'b0;
    clk_word = 1'b0;
    rxd      = 8'd0;
    rxe      = 8'd0;
    loads    = 0;
  end

  task automatic setup();
    read_params(1'b0);
    if (clk_div_delay_ps <= 0.0 || clk_div_delay_ps + HIGH_PS > 3800.0)
      $fatal(1, "model: clk_div delay %g ps does not fit a 4 ns word", clk_div_delay_ps);
  endtask

  // clock 0 ck_i (d0), 1 ck_q (e0), 2 ck_ib (d1), 3 ck_qb (e1)
  function automatic void take(input int clock, input longint n, input bit value);
    logic [3:0] bits;
    longint     cycle;
    bits = cycle_bits[n[2:0]];
    case (clock)
      0: bits[0] = value;
      1: bits[2] = value;
      2: bits[1] = value;
      default: bits[3] = value;
    endcase
    cycle_bits[n[2:0]] = bits;

    // word load on every fourth ck_q edge, oldest cycle in the low bits
    if (clock == 1 && n >= OLDEST && n[1:0] == LOAD_PHASE) begin
      for (int j = 0; j < 4; j++) begin
        cycle = n - OLDEST + longint'(j);
        bits  = cycle_bits[cycle[2:0]];
        word_d[2 * j]     = bits[0];
        word_d[2 * j + 1] = bits[1];
        word_e[2 * j]     = bits[2];
        word_e[2 * j + 1] = bits[3];
      end
      loads++;
    end
  endfunction

  // OUTPUTS
  /* verilator lint_off ZERODLY */
  // clk_div rises clk_div_delay_ps after the loading ck_q edge, clk_word toggles with it
  always @(loads) begin
    #(clk_div_delay_ps);
    clk_div  = 1'b1;
    clk_word = ~clk_word;
    #(CHANGE_PS);
    rxd = word_d;
    rxe = word_e;
    #(HIGH_PS - CHANGE_PS);
    clk_div = 1'b0;
  end

endmodule
