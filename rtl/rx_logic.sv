// Receiver logic of the slice. The 2:1 stage brings the demux words to 1 GHz, where offset
// calibration, one level loop a phase and the PRBS checker run under the bring-up sequencer.
// The eight DAC codes are taken from calibration in CAL, from the forced codes when they
// are enabled, and from the level loops otherwise, and leave as the DACs' row and column
// lines, registered on the same edge as the code register that the registers read back.
// Forced codes pause bring-up: the sequencer, calibration and the loops hold until release.
module rx_logic (
  input  logic         clk2g,
  input  logic         clk1g,
  input  logic         rst_n,
  input  logic [23:0]  din,
  input  logic [5:0]   reg_addr,
  input  logic [31:0]  reg_wdata,
  input  logic         reg_we,
  output logic [31:0]  reg_rdata,
  output logic [31:0]  data,
  output logic [15:0]  err,
  output logic [239:0] dac_lines,
  output logic         cal_short,
  output logic [1:0]   boost
);

  // Resets, released in step with each clock
  logic reset_2g_n;
  logic reset_1g_n;

  reset_sync reset_2g (
    .clk        (clk2g),
    .rst_n      (rst_n),
    .rst_n_sync (reset_2g_n)
  );

  reset_sync reset_1g (
    .clk        (clk1g),
    .rst_n      (rst_n),
    .rst_n_sync (reset_1g_n)
  );

  // Controls
  logic        start;
  logic        loop_enable;
  logic        force_codes;
  logic [63:0] forced_codes;
  logic [3:0]  mu_acq_log2;
  logic [3:0]  mu_trk_log2;
  logic [15:0] l_init;
  logic [15:0] settle_words;
  logic [15:0] acq_err_words;
  logic [15:0] acq_hi_words;
  logic [15:0] acq_lo_words;
  logic [15:0] cal_timeout;
  logic [15:0] check_timeout;
  logic [11:0] lock_loss_bits;

  // 2:1 stage
  rx_deserializer deserializer (
    .clk2g    (clk2g),
    .clk1g    (clk1g),
    .rst_2g_n (reset_2g_n),
    .rst_1g_n (reset_1g_n),
    .din      (din),
    .data     (data),
    .err      (err)
  );

  // Sequencer. The link model reads state and the levels directly each word.
  logic [3:0] state /*verilator public_flat_rd*/;
  logic       cal_run;
  logic [2:0] loop_mode;
  logic       check_enable;
  logic       cal_done;
  logic [7:0] cal_fail;
  logic [1:0] clamped;
  logic       locked;

  bringup sequencer (
    .clk1g         (clk1g),
    .rst_n         (reset_1g_n),
    .start         (start),
    .hold          (force_codes),
    .cal_timeout   (cal_timeout),
    .settle_words  (settle_words),
    .acq_err_words (acq_err_words),
    .acq_hi_words  (acq_hi_words),
    .acq_lo_words  (acq_lo_words),
    .check_timeout (check_timeout),
    .cal_done      (cal_done),
    .cal_failed    (cal_fail != 8'h00),
    .clamped       (clamped != 2'b00),
    .locked        (locked),
    .state         (state),
    .cal_run       (cal_run),
    .cal_short     (cal_short),
    .loop_mode     (loop_mode),
    .check_enable  (check_enable)
  );

  // Offset calibration
  logic [63:0] cal_codes;
  logic [63:0] zero_codes;

  offset_cal calibration (
    .clk1g      (clk1g),
    .rst_n      (reset_1g_n),
    .run        (cal_run),
    .hold       (force_codes),
    .data       (data),
    .err        (err),
    .codes      (cal_codes),
    .zero_codes (zero_codes),
    .cal_fail   (cal_fail),
    .done       (cal_done)
  );

  // Level loops, symbol 2j + phase in bit j
  logic [63:0] loop_codes;
  logic [31:0] level    /*verilator public_flat_rd*/;
  logic [31:0] level_hi /*verilator public_flat_rd*/;
  logic [31:0] level_lo /*verilator public_flat_rd*/;

  for (genvar phase = 0; phase < 2; phase++) begin : loops
    logic [7:0] msb;
    logic [7:0] lsb;
    logic [7:0] error;

    for (genvar j = 0; j < 8; j++) begin : bits
      assign msb[j]   = data[4*j + 2*phase + 1];
      assign lsb[j]   = data[4*j + 2*phase];
      assign error[j] = err[2*j + phase];
    end

    level_loop loop (
      .clk1g       (clk1g),
      .rst_n       (reset_1g_n),
      .mode        (loop_mode),
      .enable      (loop_enable),
      .hold        (force_codes),
      .msb         (msb),
      .lsb         (lsb),
      .err         (error),
      .l_init      (l_init),
      .mu_acq_log2 (mu_acq_log2),
      .mu_trk_log2 (mu_trk_log2),
      .zero_lo     (zero_codes[32*phase +: 8]),
      .zero_mid    (zero_codes[32*phase + 8 +: 8]),
      .zero_hi     (zero_codes[32*phase + 16 +: 8]),
      .zero_err    (zero_codes[32*phase + 24 +: 8]),
      .code_lo     (loop_codes[32*phase +: 8]),
      .code_mid    (loop_codes[32*phase + 8 +: 8]),
      .code_hi     (loop_codes[32*phase + 16 +: 8]),
      .code_err    (loop_codes[32*phase + 24 +: 8]),
      .level       (level[16*phase +: 16]),
      .level_hi    (level_hi[16*phase +: 16]),
      .level_lo    (level_lo[16*phase +: 16]),
      .clamped     (clamped[phase])
    );
  end

  // PRBS checker, cleared while the sequencer is in RESET
  logic        lock_lost;
  logic [15:0] lock_losses;
  logic [31:0] bit_errors;
  logic [31:0] symbol_errors;
  logic [31:0] checked_words;

  prbs_checker prbs (
    .clk1g         (clk1g),
    .rst_n         (reset_1g_n),
    .clear         (state == 4'd0),
    .enable        (check_enable),
    .data          (data),
    .loss_bits     (lock_loss_bits),
    .locked        (locked),
    .lock_lost     (lock_lost),
    .lock_losses   (lock_losses),
    .bit_errors    (bit_errors),
    .symbol_errors (symbol_errors),
    .checked_words (checked_words)
  );

  // Code register and DAC lines. The link model reads the codes directly each word.
  logic [63:0] code_next;
  logic [63:0] code /*verilator public_flat_rd*/;

  always_comb begin
    if (force_codes)
      code_next = forced_codes;
    else if (cal_run)
      code_next = cal_codes;
    else
      code_next = loop_codes;
  end

  always_ff @(posedge clk1g or negedge reset_1g_n) begin
    if (!reset_1g_n)
      code <= {8{8'd128}};
    else
      code <= code_next;
  end

  for (genvar dac = 0; dac < 8; dac++) begin : decoders
    dac_decode decoder (
      .clk1g     (clk1g),
      .rst_n     (reset_1g_n),
      .code_next (code_next[8*dac +: 8]),
      .lines     (dac_lines[30*dac +: 30])
    );
  end

  rx_registers registers (
    .clk1g          (clk1g),
    .rst_n          (reset_1g_n),
    .reg_addr       (reg_addr),
    .reg_wdata      (reg_wdata),
    .reg_we         (reg_we),
    .reg_rdata      (reg_rdata),
    .start          (start),
    .loop_enable    (loop_enable),
    .force_codes    (force_codes),
    .forced_codes   (forced_codes),
    .mu_acq_log2    (mu_acq_log2),
    .mu_trk_log2    (mu_trk_log2),
    .l_init         (l_init),
    .settle_words   (settle_words),
    .acq_err_words  (acq_err_words),
    .acq_hi_words   (acq_hi_words),
    .acq_lo_words   (acq_lo_words),
    .cal_timeout    (cal_timeout),
    .check_timeout  (check_timeout),
    .lock_loss_bits (lock_loss_bits),
    .boost          (boost),
    .state          (state),
    .cal_short      (cal_short),
    .locked         (locked),
    .lock_lost      (lock_lost),
    .lock_losses    (lock_losses),
    .cal_fail       (cal_fail),
    .clamped        (clamped),
    .zero_codes     (zero_codes),
    .codes          (code),
    .level          (level),
    .level_hi       (level_hi),
    .level_lo       (level_lo),
    .bit_errors     (bit_errors),
    .symbol_errors  (symbol_errors),
    .checked_words  (checked_words)
  );

endmodule
