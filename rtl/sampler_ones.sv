// Counts each sampler's ones in a 16-bit word pair.
module sampler_ones (
  input  logic [15:0] word_d,
  input  logic [15:0] word_e,
  output logic [15:0] ones     // {e1, e0, d1, d0}, 4 bits each
);

  logic [3:0] d0, d1, e0, e1;

  // Groups of four are counted from a table, because a chained sum maps onto the library's full-adder
  // cells, which are too slow for one word at the slow corner.
  function automatic logic [2:0] ones4(input logic [3:0] value);
    logic two;  // two or more
    two = (value[0] & value[1]) | (value[0] & value[2]) | (value[0] & value[3]) | (value[1] & value[2])
          | (value[1] & value[3]) | (value[2] & value[3]);
    ones4 = {&value, two & ~(&value), ^value};
  endfunction

  // d0 and d1 take the even and odd data bits, e0 and e1 the even and odd edge bits.
  assign d0 = {1'b0, ones4({word_d[6], word_d[4], word_d[2], word_d[0]})}
            + {1'b0, ones4({word_d[14], word_d[12], word_d[10], word_d[8]})};
  assign d1 = {1'b0, ones4({word_d[7], word_d[5], word_d[3], word_d[1]})}
            + {1'b0, ones4({word_d[15], word_d[13], word_d[11], word_d[9]})};
  assign e0 = {1'b0, ones4({word_e[6], word_e[4], word_e[2], word_e[0]})}
            + {1'b0, ones4({word_e[14], word_e[12], word_e[10], word_e[8]})};
  assign e1 = {1'b0, ones4({word_e[7], word_e[5], word_e[3], word_e[1]})}
            + {1'b0, ones4({word_e[15], word_e[13], word_e[11], word_e[9]})};

  assign ones = {e1, e0, d1, d0};

endmodule
