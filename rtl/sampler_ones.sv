// Counts each sampler's ones in a 16-bit word pair.
module sampler_ones (
  input  logic [15:0] word_d,
  input  logic [15:0] word_e,
  output logic [15:0] ones     // {e1, e0, d1, d0}, 4 bits each
);

  logic [3:0] d0, d1, e0, e1;

  // d0 and d1 take the even and odd data bits, e0 and e1 the even and odd edge bits.
  always_comb begin
    d0 = 4'd0;
    d1 = 4'd0;
    e0 = 4'd0;
    e1 = 4'd0;
    for (int n = 0; n < 8; n++) begin
      d0 = d0 + {3'd0, word_d[2*n]};
      d1 = d1 + {3'd0, word_d[2*n+1]};
      e0 = e0 + {3'd0, word_e[2*n]};
      e1 = e1 + {3'd0, word_e[2*n+1]};
    end
  end

  assign ones = {e1, e0, d1, d0};

endmodule
