// Real-number model of the receiver lane from the photocurrent to the deserialiser outputs.
`timescale 1ps/1fs
module rx_model (
  input  logic [15:0] th,
  input  logic        si,
  input  logic        sq,
  input  logic [5:0]  trim_d0,
  input  logic [5:0]  trim_d1,
  input  logic [5:0]  trim_e0,
  input  logic [5:0]  trim_e1,
  input  logic        cal,
  input  logic        hold,
  input  logic        fast,
  input  logic        lock = 1'b0,             // from rx_logic, for the lock assertion only
  input  logic        lock_mask = 1'b0,        // eye scan bursts and their relock
  output logic        clk_div,
  output logic        clk_word,
  output logic [7:0]  rxd,
  output logic [7:0]  rxe
);

  `include "assumptions.svh"
  `include "params.svh"

  // BLOCKS
  channel      channel ();
  front_end    front (.fast(fast), .hold(hold));
  sampler #(0) d0 (.trim(trim_d0), .cal(cal));
  sampler #(1) d1 (.trim(trim_d1), .cal(cal));
  sampler #(2) e0 (.trim(trim_e0), .cal(cal));
  sampler #(3) e1 (.trim(trim_e1), .cal(cal));
  interpolator clocks (.th(th), .si(si), .sq(sq));
  deserialiser deser (.clk_div(clk_div), .clk_word(clk_word), .rxd(rxd), .rxe(rxe));

  // PARAMETER CHECK
  // Every name must be known, every array entry in range and present exactly once.
  localparam int NAMES = 24;
  localparam int PULSE = 4;                    // the one array of open length

  string name_table [NAMES];
  int    size_table [NAMES];

  task automatic fill_tables();
    name_table = '{"corner", "vdd_v", "temp_c", "pulse_step_ps", "pulse_v", "zt_ohm", "swing_v",
                   "noise_v", "noise_band_hz", "loop_corner_hz", "loop_fast_ratio", "sink_max_a",
                   "fe_supply_a_per_v", "sampler_offset_mv", "trim_step_mv", "decide_mv", "decide_ps",
                   "regen_tau_ps", "ck_i_ps", "ck_ib_ps", "clock_delay_vdd_ps_per_v", "clock_delay_temp_ps",
                   "clk_div_delay_ps", "ipp_a"};
    size_table = '{1, 1, 1, 1, 4096, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 6, 6, 1, 64, 64, 1, 3, 1, 1};
  endtask

  int  seen [NAMES];
  int  highest [NAMES];

  function automatic bit take_param(input string name, input int index, input real value);
    for (int i = 0; i < NAMES; i++)
      if (name == name_table[i]) begin
        if (index >= size_table[i])
          $fatal(1, "model: %s index %0d is out of range 0..%0d", name, index, size_table[i] - 1);
        seen[i]++;
        if (index > highest[i])
          highest[i] = index;
        return 1'b1;
      end
    return 1'b0;
  endfunction

  task automatic check_params();
    fill_tables();
    foreach (seen[i]) begin
      seen[i]    = 0;
      highest[i] = -1;
    end
    read_params(1'b1);
    for (int i = 0; i < NAMES; i++) begin
      if (seen[i] == 0)
        $fatal(1, "model: parameter file has no %s", name_table[i]);
      if (i == PULSE ? seen[i] != highest[i] + 1 : seen[i] != size_table[i])
        $fatal(1, "model: parameter file has %0d entries of %s, expected %0d", seen[i], name_table[i],
               i == PULSE ? highest[i] + 1 : size_table[i]);
    end
  endtask

  // ASSERTIONS
  int  model_assert_count = 0;
  int  masked_lock_drops = 0;
  int  lock_drops = 0;                         // outside the mask, asserted unless lock may drop
  bit  lock_may_drop;
  bit  lock_seen = 1'b0;
  int  word_code = -1;

  function automatic void model_assert(input string message);
    model_assert_count++;
    $display("model_assert: %0.3f ns: %s", $realtime / 1000.0, message);
  endfunction

  // th, si and sq are read before the word clock edge that may change them. The checks start
  // at the first valid code, so the lines before reset are not taken for a step.
  always @(posedge clk_word) begin
    int code, step;
    if (clocks.code_valid()) begin
      code = clocks.code_now();
      if (word_code >= 0) begin
        step = (code - word_code + 64) % 64;
        if (step != 0 && step != 1 && step != 63)
          model_assert($sformatf("code moves from %0d to %0d in one word", word_code, code));
      end
      word_code = code;
    end else if (word_code >= 0)
      model_assert($sformatf("th %b, si %b, sq %b is no code", th, si, sq));
  end

  always @(lock) begin
    if (lock === 1'b1)
      lock_seen = 1'b1;
    else if (lock_seen && lock_mask)
      masked_lock_drops++;
    else if (lock_seen) begin
      lock_drops++;
      if (!lock_may_drop)
        model_assert("lock drops after it was high");
    end
  end

  // LATE DECISIONS
  // Gathered while the bench says that words are counted.
  function automatic void count_late(input bit on);
    d0.counting = on;
    d1.counting = on;
    e0.counting = on;
    e1.counting = on;
  endfunction

  // SAMPLING
  /* verilator lint_off ZERODLY */
  // Each edge is placed with the code applied at the edge before it. A sampler must resolve before its clock
  // falls and before the edge that retimes it (d0, e0 and d1 on the next ck_i, e1 on the next ck_ib), less the
  // flop's set-up.
  longint cycle = 0;
  real    sample_time_ps;
  real    sample_v;
  real    retime_ps;
  real    deadline_ps;

  initial begin
    check_params();
    lock_may_drop = int_arg("lock_may_drop", 0) != 0;
    channel.setup();
    front.setup(channel.mean_a);
    d0.setup();
    d1.setup();
    e0.setup();
    e1.setup();
    deser.setup();

    // The code is read 1 ps in, after a reset at time 0 has set th.
    #1;
    clocks.setup();

    forever begin
      for (int clock = 0; clock < 4; clock++) begin
        sample_time_ps = clocks.edge_time(clock, cycle);
        if (sample_time_ps < $realtime)
          model_assert($sformatf("clock %0d edge %0d at %0.3f ns comes before the edge ahead of it",
                                 clock, cycle, sample_time_ps / 1000.0));
        else
          #(sample_time_ps - $realtime);
        sample_v    = front.output_v(sample_time_ps, channel.linear_v(sample_time_ps),
                                     clocks.supply_step_v(sample_time_ps));
        retime_ps   = clocks.quiet_edge(clock == 3 ? 2 : 0, cycle + 1);
        deadline_ps = ((retime_ps - sample_time_ps < CLOCK_HIGH_PS) ? retime_ps - sample_time_ps : CLOCK_HIGH_PS)
                      - RETIME_SETUP_PS;
        case (clock)
          0: begin
            deser.take(clock, cycle, d0.decide(sample_v, deadline_ps));
            d0.add_late_rate(front.last_quiet_v, deadline_ps);
          end
          1: begin
            deser.take(clock, cycle, e0.decide(sample_v, deadline_ps));
            e0.add_late_rate(front.last_quiet_v, deadline_ps);
          end
          2: begin
            deser.take(clock, cycle, d1.decide(sample_v, deadline_ps));
            d1.add_late_rate(front.last_quiet_v, deadline_ps);
          end
          default: begin
            deser.take(clock, cycle, e1.decide(sample_v, deadline_ps));
            e1.add_late_rate(front.last_quiet_v, deadline_ps);
          end
        endcase
      end
      cycle++;
    end
  end

endmodule
