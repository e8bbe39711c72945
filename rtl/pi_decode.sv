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
  // The three codes that can follow are decoded from the register side by side, and the slew's compare picks
  // one through AND-OR, so the decode does not wait for the compare.
  function automatic logic [17:0] decode(input logic [5:0] value);  // {si, sq, th}
    logic [1:0] quadrant;
    logic [3:0] k;
    logic [4:0] weight_i;
    quadrant = value[5:4];
    k        = value[3:0];
    weight_i = quadrant[0] ? {1'b0, k} : 5'd16 - {1'b0, k};
    for (int j = 0; j < 16; j++)
      decode[j] = (j < weight_i);
    decode[16] = (quadrant == 2'd0) || (quadrant == 2'd1);
    decode[17] = (quadrant == 2'd0) || (quadrant == 2'd3);
  endfunction

  logic        step_up, step_down, step_none;
  logic [17:0] next_lines;

  assign step_none  = distance == 6'd0;
  assign step_up    = !step_none && distance <= 6'd32;
  assign step_down  = distance > 6'd32;
  assign next_lines = ({18{step_up}} & decode(code + 6'd1)) | ({18{step_down}} & decode(code - 6'd1))
                      | ({18{step_none}} & decode(code));

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= 6'd0;
      th   <= 16'hffff;
      si   <= 1'b1;
      sq   <= 1'b1;
    end else begin
      code <= next_code;
      th   <= next_lines[15:0];
      sq   <= next_lines[16];
      si   <= next_lines[17];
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
