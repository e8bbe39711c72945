// Counts each sampler's ones in a 16-bit word pair.
module sampler_ones (
  input  logic [15:0] word_d,
  input  logic [15:0] word_e,
  output logic [15:0] ones     // {e1, e0, d1, d0}, 4 bits each
);

  logic [3:0] d0, d1, e0, e1;

  // d0 and d1 take the even and odd data bits, e0 and e1 the even and odd edge bits.
  logic [2:0] groups [8];

  ones4 u_d0_low  (.value({word_d[6], word_d[4], word_d[2], word_d[0]}),     .count(groups[0]));
  ones4 u_d0_high (.value({word_d[14], word_d[12], word_d[10], word_d[8]}), .count(groups[1]));
  ones4 u_d1_low  (.value({word_d[7], word_d[5], word_d[3], word_d[1]}),     .count(groups[2]));
  ones4 u_d1_high (.value({word_d[15], word_d[13], word_d[11], word_d[9]}), .count(groups[3]));
  ones4 u_e0_low  (.value({word_e[6], word_e[4], word_e[2], word_e[0]}),     .count(groups[4]));
  ones4 u_e0_high (.value({word_e[14], word_e[12], word_e[10], word_e[8]}), .count(groups[5]));
  ones4 u_e1_low  (.value({word_e[7], word_e[5], word_e[3], word_e[1]}),     .count(groups[6]));
  ones4 u_e1_high (.value({word_e[15], word_e[13], word_e[11], word_e[9]}), .count(groups[7]));

  assign d0 = {1'b0, groups[0]} + {1'b0, groups[1]};
  assign d1 = {1'b0, groups[2]} + {1'b0, groups[3]};
  assign e0 = {1'b0, groups[4]} + {1'b0, groups[5]};
  assign e1 = {1'b0, groups[6]} + {1'b0, groups[7]};

  assign ones = {e1, e0, d1, d0};

endmodule
