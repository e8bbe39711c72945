`timescale 1ps/1fs

module reset_tb;

  localparam int WORD_PS = 8000;

  // CLOCKS
  logic clk_div = 1'b0;
  logic clk_word = 1'b0;

  always #(WORD_PS / 4) clk_div = ~clk_div;

  always @(posedge clk_div) clk_word <= ~clk_word;

  // INPUTS
  logic        rst_n = 1'b1;
  logic [7:0]  rxd = 8'h00;
  logic [7:0]  rxe = 8'h00;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'h00;
  logic [31:0] pwdata = 32'd0;
  logic [6:0]  lfsr = 7'h7f;
  bit          newer = 1'b0;

  // PRBS7 data with the edge samples of a loop dithering on an open eye: an edge sample between equal
  // bits takes their value, one on a transition takes the older and the newer bit in turn from load to
  // load. rxe[k] sits between rxd[k] and the bit after it. The deserialiser changes its outputs 150 ps
  // after clk_div rises.
  always @(posedge clk_div) begin
    logic [8:0] stream;
    logic [6:0] shift;
    logic [7:0] edges;
    shift = lfsr;
    for (int n = 0; n < 9; n++) begin
      stream[n] = shift[6] ^ shift[5];
      shift = {shift[5:0], stream[n]};
      if (n == 7)
        lfsr = shift;
    end
    for (int n = 0; n < 8; n++)
      edges[n] = stream[n] == stream[n+1] || !newer ? stream[n] : stream[n+1];
    newer = !newer;
    #150;
    rxd <= stream[7:0];
    rxe <= edges;
  end

  // DUT
  logic [31:0] prdata;
  logic        pready;
  logic [15:0] th;
  logic        si, sq;
  logic [5:0]  trim_d0, trim_d1, trim_e0, trim_e1;
  logic        cal, hold, fast, lock;
  logic [5:0]  code;
  logic [3:0]  state;

  rx_logic dut (.*);

  // CHECK
  // Every output bit that is ever x or z from reset assertion on is counted once.
  localparam int COUNT = 15;
  string NAMES [COUNT] = '{"prdata", "pready", "th", "si", "sq", "trim_d0", "trim_d1", "trim_e0",
                           "trim_e1", "cal", "hold", "fast", "lock", "code", "state"};
  int WIDTHS [COUNT] = '{32, 1, 16, 1, 1, 6, 6, 6, 6, 1, 1, 1, 1, 6, 4};
  localparam int TOTAL = 89;

  logic [TOTAL-1:0] outputs;
  logic [TOTAL-1:0] unknown = '0;
  logic             checking = 1'b0;
  int               samples = 0;

  assign outputs = {prdata, pready, th, si, sq, trim_d0, trim_d1, trim_e0, trim_e1, cal, hold, fast, lock,
                    code, state};

  task automatic sample();
    samples++;
    for (int n = 0; n < TOTAL; n++)
      if ($isunknown(outputs[n]))
        unknown[n] = 1'b1;
  endtask

  // Both clock domains: the word clock's rising edge and the gearbox's falling clk_div edge.
  always @(posedge clk_word) if (checking) #1000 sample();
  always @(negedge clk_div) if (checking) #1000 sample();

  task automatic report();
    int top;
    top = TOTAL;
    for (int field = 0; field < COUNT; field++) begin
      top -= WIDTHS[field];
      for (int n = 0; n < WIDTHS[field]; n++)
        if (unknown[top + n])
          $display("unknown: %s[%0d]", NAMES[field], n);
    end
    $display("reset_check samples = %0d unknown = %0d", samples, $countones(unknown));
  endtask

  // APB
  task automatic apb_read(input logic [7:0] address);
    @(posedge clk_word);
    #100;
    psel = 1'b1;
    paddr = address;
    @(posedge clk_word);
    #100;
    penable = 1'b1;
    #1000 sample();
    @(posedge clk_word);
    #100;
    psel = 1'b0;
    penable = 1'b0;
  endtask

  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(posedge clk_word);
    #100;
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(posedge clk_word);
    #100;
    penable = 1'b1;
    @(posedge clk_word);
    #100;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  localparam logic [31:0] START       = 32'h01;
  localparam logic [31:0] SOFT_RESET  = 32'h02;
  localparam logic [31:0] MANUAL_TRIM = 32'h80;
  localparam int          LOCK_WORDS  = 4000;

  // The trims stay at their reset value, because the stimulus does not follow them.
  task automatic run_to_lock(input string coming);
    int waited;
    apb_write(8'h04, START | MANUAL_TRIM);
    waited = 0;
    while (!(state == 4'd4 && lock === 1'b1) && waited < LOCK_WORDS) begin
      @(posedge clk_word);
      waited++;
    end
    if (state == 4'd4 && lock === 1'b1)
      repeat (100) @(posedge clk_word);
    if (!(state == 4'd4 && lock === 1'b1))
      $display("nolock: no TRACK with lock before %s", coming);
  endtask

  task automatic read_map();
    for (int address = 0; address <= 8'h4C; address += 4)
      apb_read(8'(address));
  endtask

  // SEQUENCE
  initial begin
    // Assert the pin reset before the second word clock, so the x state of power-up never reaches the
    // decoder's step assertion through the reset synchroniser.
    @(posedge clk_word);
    #3000 rst_n = 1'b0;
    #1000 checking = 1'b1;
    sample();
    repeat (4) @(posedge clk_word);
    #2500 rst_n = 1'b1;
    repeat (40) @(posedge clk_word);

    // Read the whole map, then run to lock.
    read_map();
    run_to_lock("the soft reset");
    read_map();

    // Soft reset with data flowing and lock held
    apb_write(8'h04, SOFT_RESET | MANUAL_TRIM);
    repeat (40) @(posedge clk_word);
    read_map();
    run_to_lock("the pin reset");

    // Pin reset with data flowing and lock held, asserted between clock edges
    @(posedge clk_div);
    #700 rst_n = 1'b0;
    repeat (4) @(posedge clk_word);
    #3300 rst_n = 1'b1;
    repeat (40) @(posedge clk_word);
    read_map();
    run_to_lock("the end");
    read_map();

    report();
    $finish;
  end

endmodule
