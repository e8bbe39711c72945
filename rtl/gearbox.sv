// Captures the deserialiser's 8 + 8 bit loads and pairs them into 16 + 16 bit words.
module gearbox (
  input  logic        clk_div,
  input  logic        clk_word,
  input  logic        div_rst_n,
  input  logic        word_rst_n,
  input  logic [7:0]  rxd,
  input  logic [7:0]  rxe,
  output logic [15:0] word_d,
  output logic [15:0] word_e
);

  // CAPTURE
  // The deserialiser changes rxd and rxe just after clk_div rises, so both loads are taken on the falling
  // edge, where they are centred.
  logic [7:0] newer_d, older_d;
  logic [7:0] newer_e, older_e;

  always_ff @(negedge clk_div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      newer_d <= 8'd0;
      older_d <= 8'd0;
      newer_e <= 8'd0;
      older_e <= 8'd0;
    end else begin
      newer_d <= rxd;
      older_d <= newer_d;
      newer_e <= rxe;
      older_e <= newer_e;
    end
  end

  // WORD
  // Half-cycle path from the falling clk_div edge to the next clk_word edge (2 ns).
  always_ff @(posedge clk_word or negedge word_rst_n) begin
    if (!word_rst_n) begin
      word_d <= 16'd0;
      word_e <= 16'd0;
    end else begin
      word_d <= {newer_d, older_d};
      word_e <= {newer_e, older_e};
    end
  end

endmodule
