// Slews the interpolator code toward its target and decodes it into thermometer and sign lines.
module pi_decode (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  target,
  output logic [15:0] th,
  output logic        si,
  output logic        sq,
  output logic [5:0]  code
);

  // SLEW
  logic [5:0] distance;
  logic [5:0] next_code;

  assign distance = target - code;

  // Ties at a distance of 32 go up.
  always_comb begin
    if (distance == 6'd0)
      next_code = code;
    else if (distance <= 6'd32)
      next_code = code + 6'd1;
    else
      next_code = code - 6'd1;
  end

  // DECODE
  logic [1:0]  quadrant;
  logic [3:0]  k;
  logic [4:0]  weight_i;
  logic [15:0] next_th;

  assign quadrant = next_code[5:4];
  assign k        = next_code[3:0];
  assign weight_i = quadrant[0] ? {1'b0, k} : 5'd16 - {1'b0, k};

  always_comb begin
    for (int j = 0; j < 16; j++)
      next_th[j] = (j < weight_i);
  end

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= 6'd0;
      th   <= 16'hffff;
      si   <= 1'b1;
      sq   <= 1'b1;
    end else begin
      code <= next_code;
      th   <= next_th;
      si   <= (quadrant == 2'd0) || (quadrant == 2'd3);
      sq   <= (quadrant == 2'd0) || (quadrant == 2'd1);
    end
  end

`ifndef SYNTHESIS
  // STEP CHECK
  logic [5:0] step;

  assign step = next_code - code;

  always @(posedge clk or negedge rst_n) begin
    if (rst_n)
      assert (step == 6'd0 || step == 6'd1 || step == 6'd63)
        else $error("pi_decode: code moves from %0d to %0d in one clock", code, next_code);
  end
`endif

endmodule
