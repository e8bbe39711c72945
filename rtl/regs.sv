// APB register block for control, status, loop settings, trims and counters.
module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] pwdata,         // bits 31:30 belong to no field
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] prdata,
  output logic        pready,

  // CONTROL
  output logic        start,
  output logic        soft_reset,
  output logic        retry_en,
  output logic        override_en,
  output logic        freeze,
  output logic        load_mean,
  output logic        count_clear,
  output logic        manual_trim,
  output logic [7:0]  kp,
  output logic [7:0]  ki,
  output logic [5:0]  override_code,
  output logic [5:0]  scan,
  output logic        trim_load,
  output logic [23:0] trim_value,
  output logic [15:0] settle_timeout,
  output logic [15:0] cal_timeout,
  output logic [15:0] acquire_timeout,
  output logic [7:0]  lock_threshold,
  output logic [3:0]  lock_window_log2,
  output logic [3:0]  eye_share_log2,
  output logic [7:0]  quiet_limit,
  output logic [11:0] cal_count_words,
  output logic [7:0]  cal_settle_words,
  output logic [11:0] density_words,
  output logic [11:0] density_distance,

  // STATUS
  input  logic [3:0]  state,
  input  logic        lock,
  input  logic        lock_lost,
  input  logic [7:0]  lock_losses,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic [3:0]  cal_fail_mask,
  input  logic        prbs_sync,
  input  logic [2:0]  retries,
  input  logic [23:0] trims,          // {e1, e0, d1, d0}
  input  logic [31:0] errors,
  input  logic [31:0] bits,
  input  logic [5:0]  code,
  input  logic [5:0]  target,
  input  logic signed [13:0] integrator,
  input  logic [15:0] scan_errors,
  input  logic signed [13:0] mean
);

  localparam logic [7:0] ID          = 8'h00;
  localparam logic [7:0] CTRL        = 8'h04;
  localparam logic [7:0] STATUS      = 8'h08;
  localparam logic [7:0] GAINS       = 8'h0C;
  localparam logic [7:0] OVERRIDE    = 8'h10;
  localparam logic [7:0] SCAN        = 8'h14;
  localparam logic [7:0] TRIM        = 8'h18;
  localparam logic [7:0] T_SETTLE    = 8'h1C;
  localparam logic [7:0] T_CAL       = 8'h20;
  localparam logic [7:0] T_ACQ       = 8'h24;
  localparam logic [7:0] ERRORS      = 8'h28;
  localparam logic [7:0] BITS        = 8'h2C;
  localparam logic [7:0] CODE        = 8'h30;
  localparam logic [7:0] INTEG       = 8'h34;
  localparam logic [7:0] LOCK_CFG    = 8'h38;
  localparam logic [7:0] CAL_CFG     = 8'h3C;
  localparam logic [7:0] SETTLE_CFG  = 8'h40;
  localparam logic [7:0] SCAN_ERRORS = 8'h44;
  localparam logic [7:0] MEAN        = 8'h48;
  localparam logic [7:0] LOCK_QUAL   = 8'h4C;

  logic write;

  assign write  = psel && penable && pwrite;
  assign pready = 1'b1;

  // The trims live with the calibration, which takes the write at the same edge.
  assign trim_load  = write && paddr == TRIM;
  assign trim_value = {pwdata[29:24], pwdata[21:16], pwdata[13:8], pwdata[5:0]};

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start            <= 1'b0;
      soft_reset       <= 1'b0;
      retry_en         <= 1'b0;
      override_en      <= 1'b0;
      freeze           <= 1'b0;
      load_mean        <= 1'b0;
      count_clear      <= 1'b0;
      manual_trim      <= 1'b0;
      kp               <= 8'd128;
      ki               <= 8'd4;
      override_code    <= 6'd0;
      scan             <= 6'd0;
      settle_timeout   <= 16'd2000;
      cal_timeout      <= 16'd4000;
      acquire_timeout  <= 16'd4000;
      lock_threshold   <= 8'd32;
      lock_window_log2 <= 4'd7;
      eye_share_log2   <= 4'd4;
      quiet_limit      <= 8'd32;
      cal_count_words  <= 12'd32;
      cal_settle_words <= 8'd8;
      density_words    <= 12'd64;
      density_distance <= 12'd48;
    end else begin
      soft_reset  <= 1'b0;
      load_mean   <= 1'b0;
      count_clear <= 1'b0;
      if (write) begin
        case (paddr)
          CTRL: begin
            start       <= pwdata[0];
            soft_reset  <= pwdata[1];
            retry_en    <= pwdata[2];
            override_en <= pwdata[3];
            freeze      <= pwdata[4];
            load_mean   <= pwdata[5];
            count_clear <= pwdata[6];
            manual_trim <= pwdata[7];
          end
          GAINS: begin
            kp <= pwdata[7:0];
            ki <= pwdata[15:8];
          end
          OVERRIDE: override_code <= pwdata[5:0];
          SCAN:     scan <= pwdata[5:0];
          T_SETTLE: settle_timeout <= pwdata[15:0];
          T_CAL:    cal_timeout <= pwdata[15:0];
          T_ACQ:    acquire_timeout <= pwdata[15:0];
          LOCK_CFG: begin
            lock_threshold   <= pwdata[7:0];
            lock_window_log2 <= pwdata[11:8];
          end
          // A quiet limit of 0 would leave TRACK no exit on a signal without transitions, so it is taken
          // as the reset value and reads back as such.
          LOCK_QUAL: begin
            eye_share_log2 <= pwdata[3:0];
            quiet_limit    <= pwdata[15:8] == 8'd0 ? 8'd32 : pwdata[15:8];
          end
          CAL_CFG: begin
            cal_count_words  <= pwdata[11:0];
            cal_settle_words <= pwdata[19:12];
          end
          SETTLE_CFG: begin
            density_words    <= pwdata[11:0];
            density_distance <= pwdata[23:12];
          end
          default: ;
        endcase
      end
    end
  end

  // READS
  logic [31:0] trim_word, integrator_word, mean_word;
  logic [31:0] read_word;

  assign trim_word       = {2'b00, trims[23:18], 2'b00, trims[17:12], 2'b00, trims[11:6], 2'b00, trims[5:0]};
  assign integrator_word = {{18{integrator[13]}}, integrator};
  assign mean_word       = {{18{mean[13]}}, mean};

  always_comb begin
    read_word = 32'd0;
    case (paddr)
      ID:          read_word = 32'h4B4C0001;
      CTRL:        read_word = {24'd0, manual_trim, 2'b00, freeze, override_en, retry_en, 1'b0, start};
      STATUS:      read_word = {8'd0, lock_losses, retries, prbs_sync, cal_fail_mask, lock_lost, cal_fail,
                                cal_done, lock, state};
      GAINS:       read_word = {16'd0, ki, kp};
      OVERRIDE:    read_word = {26'd0, override_code};
      SCAN:        read_word = {26'd0, scan};
      TRIM:        read_word = trim_word;
      T_SETTLE:    read_word = {16'd0, settle_timeout};
      T_CAL:       read_word = {16'd0, cal_timeout};
      T_ACQ:       read_word = {16'd0, acquire_timeout};
      ERRORS:      read_word = errors;
      BITS:        read_word = bits;
      CODE:        read_word = {18'd0, target, 2'b00, code};
      INTEG:       read_word = integrator_word;
      LOCK_CFG:    read_word = {20'd0, lock_window_log2, lock_threshold};
      CAL_CFG:     read_word = {12'd0, cal_settle_words, cal_count_words};
      SETTLE_CFG:  read_word = {8'd0, density_distance, density_words};
      SCAN_ERRORS: read_word = {16'd0, scan_errors};
      MEAN:        read_word = mean_word;
      LOCK_QUAL:   read_word = {16'd0, quiet_limit, 4'd0, eye_share_log2};
      default:     read_word = 32'd0;
    endcase
  end

  // Read data is taken at the end of the setup phase and held through the access phase, so the host's
  // address ends at a flop instead of running through the decode to prdata within one word.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      prdata <= 32'd0;
    else if (psel && !penable)
      prdata <= read_word;
  end

endmodule
