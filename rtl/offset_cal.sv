// Successive-approximation search of the four sampler trims on the density of ones.
module offset_cal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic [15:0] sampler_ones,   // {e1, e0, d1, d0}, each sampler's ones in the word
  input  logic [11:0] count_words,
  input  logic [7:0]  settle_words,
  input  logic        trim_load,
  input  logic [23:0] trim_value,    // {e1, e0, d1, d0}, 6 bits each
  output logic [5:0]  trim_d0,
  output logic [5:0]  trim_d1,
  output logic [5:0]  trim_e0,
  output logic [5:0]  trim_e1,
  output logic        done,
  output logic [3:0]  out_of_range   // {e1, e0, d1, d0}
);

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT, FINISHED} step_t;

  step_t       step;
  logic [2:0]  bit_index;    // 5 down to 0, then 7 for the check trial
  logic [11:0] word_count;
  logic [5:0]  base [4];     // offset binary, trim = base - 32
  logic [14:0] ones [4];

  // SAMPLER BITS
  logic [3:0] word_ones [4];

  always_comb begin
    for (int s = 0; s < 4; s++)
      word_ones[s] = sampler_ones[4*s +: 4];
  end

  // TRIAL RESULT
  logic [14:0] half;
  logic        checking;
  logic        last_word;

  assign half      = {1'b0, count_words, 2'b00};
  assign checking  = bit_index == 3'd7;
  // A trial ends once its count reaches the last word, so a shorter count written during a trial ends it at
  // the next word and the sums never pass their width. That trial is judged against the new half.
  assign last_word = {1'b0, word_count} + 13'd1 >= {1'b0, count_words};

  // SEARCH
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step         <= IDLE;
      bit_index    <= 3'd5;
      word_count   <= 12'd0;
      done         <= 1'b0;
      out_of_range <= 4'd0;
      for (int s = 0; s < 4; s++) begin
        base[s] <= 6'd32;
        ones[s] <= 15'd0;
      end
    end else if (!run) begin
      step <= IDLE;
      done <= 1'b0;
      if (trim_load)
        for (int s = 0; s < 4; s++)
          base[s] <= trim_value[6*s +: 6] ^ 6'b100000;
    end else begin
      case (step)
        IDLE: begin
          step         <= SETTLE;
          bit_index    <= 3'd5;
          word_count   <= 12'd0;
          out_of_range <= 4'd0;
          for (int s = 0; s < 4; s++)
            base[s] <= 6'b100000;
        end

        SETTLE: begin
          for (int s = 0; s < 4; s++)
            ones[s] <= 15'd0;
          if (word_count >= {4'd0, settle_words}) begin
            step       <= COUNT;
            word_count <= 12'd0;
          end else begin
            word_count <= word_count + 12'd1;
          end
        end

        COUNT: begin
          for (int s = 0; s < 4; s++)
            ones[s] <= ones[s] + {11'd0, word_ones[s]};
          if (last_word) begin
            if (checking)
              step <= FINISHED;
            else
              step <= SETTLE;
            word_count <= 12'd0;
          end else begin
            word_count <= word_count + 12'd1;
          end
        end

        FINISHED: done <= 1'b1;

        default: step <= IDLE;
      endcase

      // Decide on the ones counted up to and including this word.
      if (step == COUNT && last_word) begin
        for (int s = 0; s < 4; s++) begin
          if (checking) begin
            out_of_range[s] <= (base[s] == 6'd63 && ones[s] + {11'd0, word_ones[s]} < half)
                               || (base[s] == 6'd0 && ones[s] + {11'd0, word_ones[s]} > half);
          end else begin
            if (ones[s] + {11'd0, word_ones[s]} >= half)
              base[s][bit_index] <= 1'b0;
            if (bit_index != 3'd0)
              base[s][bit_index - 3'd1] <= 1'b1;
          end
        end
        bit_index <= (bit_index == 3'd0) ? 3'd7 : bit_index - 3'd1;
      end
    end
  end

  assign trim_d0 = base[0] ^ 6'b100000;
  assign trim_d1 = base[1] ^ 6'b100000;
  assign trim_e0 = base[2] ^ 6'b100000;
  assign trim_e1 = base[3] ^ 6'b100000;

endmodule
