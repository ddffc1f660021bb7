// Control and status registers, written and read on clk1g. Reads are registered, so
// reg_rdata shows the register addressed one word earlier.
module rx_registers (
  input  logic        clk1g,
  input  logic        rst_n,
  input  logic [5:0]  reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  // Short control fields ignore the upper write bits.
  input  logic [31:0] reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic        reg_we,
  output logic [31:0] reg_rdata,

  output logic        start,
  output logic        loop_enable,
  output logic        force_codes,
  output logic [63:0] forced_codes,
  output logic [3:0]  mu_acq_log2,
  output logic [3:0]  mu_trk_log2,
  output logic [15:0] l_init,
  output logic [15:0] settle_words,
  output logic [15:0] acq_err_words,
  output logic [15:0] acq_hi_words,
  output logic [15:0] acq_lo_words,
  output logic [15:0] cal_timeout,
  output logic [15:0] check_timeout,
  output logic [11:0] lock_loss_bits,
  output logic [1:0]  boost,

  input  logic [3:0]  state,
  input  logic        cal_short,
  input  logic        locked,
  input  logic        lock_lost,
  input  logic [15:0] lock_losses,
  input  logic [7:0]  cal_fail,
  input  logic [1:0]  clamped,
  input  logic [63:0] zero_codes,
  input  logic [63:0] codes,
  input  logic [31:0] level,
  input  logic [31:0] level_hi,
  input  logic [31:0] level_lo,
  input  logic [31:0] bit_errors,
  input  logic [31:0] symbol_errors,
  input  logic [31:0] checked_words
);

  // Addresses
  localparam logic [5:0] CONTROL        = 6'h00;
  localparam logic [5:0] FORCED_CODES_0 = 6'h01;
  localparam logic [5:0] FORCED_CODES_1 = 6'h02;
  localparam logic [5:0] MU             = 6'h03;
  localparam logic [5:0] L_INIT         = 6'h04;
  localparam logic [5:0] SETTLE_WORDS   = 6'h05;
  localparam logic [5:0] ACQ_ERR_WORDS  = 6'h06;
  localparam logic [5:0] ACQ_HI_WORDS   = 6'h07;
  localparam logic [5:0] ACQ_LO_WORDS   = 6'h08;
  localparam logic [5:0] CAL_TIMEOUT    = 6'h09;
  localparam logic [5:0] CHECK_TIMEOUT  = 6'h0a;
  localparam logic [5:0] CTLE_BOOST     = 6'h0b;
  localparam logic [5:0] LOCK_LOSS_BITS = 6'h0c;
  localparam logic [5:0] STATUS         = 6'h10;
  localparam logic [5:0] CAL_FAIL       = 6'h11;
  localparam logic [5:0] SATURATION     = 6'h12;
  localparam logic [5:0] ZERO_CODES_0   = 6'h13;
  localparam logic [5:0] ZERO_CODES_1   = 6'h14;
  localparam logic [5:0] CODES_0        = 6'h15;
  localparam logic [5:0] CODES_1        = 6'h16;
  localparam logic [5:0] LEVEL          = 6'h17;
  localparam logic [5:0] LEVEL_HI       = 6'h18;
  localparam logic [5:0] LEVEL_LO       = 6'h19;
  localparam logic [5:0] BIT_ERRORS     = 6'h1a;
  localparam logic [5:0] SYMBOL_ERRORS  = 6'h1b;
  localparam logic [5:0] CHECKED_WORDS  = 6'h1c;
  localparam logic [5:0] LOCK_LOSSES    = 6'h1d;

  // Product boost setting, which the CTLE benches and the lane must use as well. It is public
  // so that the logic bench checks against this value rather than a copy of it.
  localparam logic [1:0] BOOST_PRODUCT /*verilator public_flat_rd*/ = 2'b01;

  // Controls
  always_ff @(posedge clk1g or negedge rst_n) begin
    if (!rst_n) begin
      start          <= 1'b1;
      loop_enable    <= 1'b1;
      force_codes    <= 1'b0;
      forced_codes   <= {8{8'd128}};
      mu_acq_log2    <= 4'd2;
      mu_trk_log2    <= 4'd6;
      l_init         <= 16'd110 << 8;
      settle_words   <= 16'd16;
      acq_err_words  <= 16'd512;
      acq_hi_words   <= 16'd512;
      acq_lo_words   <= 16'd512;
      cal_timeout    <= 16'd1024;
      check_timeout  <= 16'd256;
      lock_loss_bits <= 12'd512;
      boost          <= BOOST_PRODUCT;
    end else if (reg_we) begin
      case (reg_addr)
        CONTROL: begin
          start       <= reg_wdata[0];
          loop_enable <= reg_wdata[1];
          force_codes <= reg_wdata[2];
        end
        FORCED_CODES_0: forced_codes[31:0]  <= reg_wdata;
        FORCED_CODES_1: forced_codes[63:32] <= reg_wdata;
        MU: begin
          mu_acq_log2 <= reg_wdata[3:0];
          mu_trk_log2 <= reg_wdata[7:4];
        end
        L_INIT:         l_init         <= reg_wdata[15:0];
        SETTLE_WORDS:   settle_words   <= reg_wdata[15:0];
        ACQ_ERR_WORDS:  acq_err_words  <= reg_wdata[15:0];
        ACQ_HI_WORDS:   acq_hi_words   <= reg_wdata[15:0];
        ACQ_LO_WORDS:   acq_lo_words   <= reg_wdata[15:0];
        CAL_TIMEOUT:    cal_timeout    <= reg_wdata[15:0];
        CHECK_TIMEOUT:  check_timeout  <= reg_wdata[15:0];
        CTLE_BOOST:     boost          <= reg_wdata[1:0];
        LOCK_LOSS_BITS: lock_loss_bits <= reg_wdata[11:0];
        default: ;
      endcase
    end
  end

  // Reads. The halves are split out first because Icarus cannot take part-selects inside the
  // read process without a warning.
  logic [31:0] forced_low;
  logic [31:0] forced_high;
  logic [31:0] zero_low;
  logic [31:0] zero_high;
  logic [31:0] codes_low;
  logic [31:0] codes_high;
  logic [31:0] read_value;
  assign forced_low  = forced_codes[31:0];
  assign forced_high = forced_codes[63:32];
  assign zero_low    = zero_codes[31:0];
  assign zero_high   = zero_codes[63:32];
  assign codes_low   = codes[31:0];
  assign codes_high  = codes[63:32];

  always_comb begin
    case (reg_addr)
      CONTROL:        read_value = {29'd0, force_codes, loop_enable, start};
      FORCED_CODES_0: read_value = forced_low;
      FORCED_CODES_1: read_value = forced_high;
      MU:             read_value = {24'd0, mu_trk_log2, mu_acq_log2};
      L_INIT:         read_value = {16'd0, l_init};
      SETTLE_WORDS:   read_value = {16'd0, settle_words};
      ACQ_ERR_WORDS:  read_value = {16'd0, acq_err_words};
      ACQ_HI_WORDS:   read_value = {16'd0, acq_hi_words};
      ACQ_LO_WORDS:   read_value = {16'd0, acq_lo_words};
      CAL_TIMEOUT:    read_value = {16'd0, cal_timeout};
      CHECK_TIMEOUT:  read_value = {16'd0, check_timeout};
      CTLE_BOOST:     read_value = {30'd0, boost};
      LOCK_LOSS_BITS: read_value = {20'd0, lock_loss_bits};
      STATUS:         read_value = {25'd0, lock_lost, locked, cal_short, state};
      CAL_FAIL:       read_value = {24'd0, cal_fail};
      SATURATION:     read_value = {30'd0, clamped};
      ZERO_CODES_0:   read_value = zero_low;
      ZERO_CODES_1:   read_value = zero_high;
      CODES_0:        read_value = codes_low;
      CODES_1:        read_value = codes_high;
      LEVEL:          read_value = level;
      LEVEL_HI:       read_value = level_hi;
      LEVEL_LO:       read_value = level_lo;
      BIT_ERRORS:     read_value = bit_errors;
      SYMBOL_ERRORS:  read_value = symbol_errors;
      CHECKED_WORDS:  read_value = checked_words;
      LOCK_LOSSES:    read_value = {16'd0, lock_losses};
      default:        read_value = 32'd0;
    endcase
  end

  always_ff @(posedge clk1g or negedge rst_n) begin
    if (!rst_n)
      reg_rdata <= '0;
    else
      reg_rdata <= read_value;
  end

endmodule
