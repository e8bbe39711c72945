// APB master tasks on clk_word, shared by the logic bench and the routed logic's power bench.
task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
  @(posedge clk_word);
  #1000;
  psel   = 1'b1;
  pwrite = 1'b1;
  paddr  = address;
  pwdata = data;
  @(posedge clk_word);
  #1000;
  penable = 1'b1;
  @(posedge clk_word);
  #1000;
  psel    = 1'b0;
  penable = 1'b0;
  pwrite  = 1'b0;
endtask

task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
  @(posedge clk_word);
  #1000;
  psel   = 1'b1;
  pwrite = 1'b0;
  paddr  = address;
  @(posedge clk_word);
  #1000;
  penable = 1'b1;
  #1000;
  data = prdata;
  @(posedge clk_word);
  #1000;
  psel    = 1'b0;
  penable = 1'b0;
endtask
