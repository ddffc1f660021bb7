// PRBS7 checker (x^7 + x^6 + 1) on the 32 received bits of a word, taken in the order msb,
// lsb of symbol 0, then symbol 1 and so on. Until it locks it reseeds from the last seven
// bits of every word and locks after four clean words in a row. A word is never clean when
// its seed or its own bits are all zeros, because an all-zero stream satisfies the
// recurrence: a transmitter stuck at -3 must not pass for a working link. Once locked it runs
// free and counts bit errors, symbol errors and checked words. More than loss_bits bit errors
// in one window of 64 checked words count as a loss of lock: the checker reseeds and locks
// again, counts the loss and sets lock_lost. The counts start at the first lock after clear
// and hold while the checker hunts.
module prbs_checker (
  input  logic        clk1g,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        enable,
  input  logic [31:0] data,
  input  logic [11:0] loss_bits,
  output logic        locked,
  output logic        lock_lost,
  output logic [15:0] lock_losses,
  output logic [31:0] bit_errors,
  output logic [31:0] symbol_errors,
  output logic [31:0] checked_words
);

  localparam logic [2:0] LOCK_WORDS = 3'd4;

  // 64 words of 32 bits, so that a lost pattern (about half its bits wrong) passes any
  // loss_bits below 1,000 within one window.
  localparam logic [5:0] LAST_WINDOW_WORD = 6'd63;

  // Bit n of the stream, n = 0 first
  logic [31:0] stream;

  always_comb begin
    for (int k = 0; k < 16; k++) begin
      stream[2*k]     = data[2*k + 1];
      stream[2*k + 1] = data[2*k];
    end
  end

  // Expected bits from the last seven, b[n] = b[n-6] xor b[n-7]. history[6] is the newest.
  function automatic logic [31:0] continue_from(input logic [6:0] last);
    logic [38:0] run;
    run[6:0] = last;
    for (int n = 7; n < 39; n++) run[n] = run[n - 6] ^ run[n - 7];
    return run[38:7];
  endfunction

  logic [6:0]  history;
  logic [31:0] expected;
  assign expected = continue_from(history);

  logic [31:0] mismatch;
  assign mismatch = stream ^ expected;

  // PRBS7 holds no seven zeros in a row, so a clean word has a seed and bits that are not
  // all zero.
  logic clean;
  assign clean = (mismatch == 32'h0000_0000) && (history != 7'd0) && (stream != 32'h0000_0000);

  logic [2:0] clean_words;
  logic       acquired;
  logic       lose;

  // Seed, lock and loss of lock
  always_ff @(posedge clk1g or negedge rst_n) begin
    if (!rst_n) begin
      history     <= '0;
      clean_words <= '0;
      locked      <= 1'b0;
      acquired    <= 1'b0;
      lock_lost   <= 1'b0;
      lock_losses <= '0;
    end else if (clear) begin
      clean_words <= '0;
      locked      <= 1'b0;
      acquired    <= 1'b0;
      lock_lost   <= 1'b0;
      lock_losses <= '0;
    end else if (!enable) begin
      clean_words <= '0;
      locked      <= 1'b0;
    end else if (locked && lose) begin
      history     <= stream[31:25];
      clean_words <= '0;
      locked      <= 1'b0;
      lock_lost   <= 1'b1;
      if (lock_losses != 16'hffff)
        lock_losses <= lock_losses + 16'd1;
    end else if (locked) begin
      history <= expected[31:25];
    end else begin
      history <= stream[31:25];
      if (!clean) begin
        clean_words <= '0;
      end else if (clean_words == LOCK_WORDS - 3'd1) begin
        locked   <= 1'b1;
        acquired <= 1'b1;
      end else begin
        clean_words <= clean_words + 3'd1;
      end
    end
  end

  // Error counts. The mismatches of a checked word are registered, counted in the next
  // cycle and added in the one after, which keeps the popcounts out of the adders' cycle.
  function automatic logic [5:0] bit_count(input logic [31:0] bits);
    logic [5:0] total;
    total = '0;
    for (int i = 0; i < 32; i++) total += {5'b00000, bits[i]};
    return total;
  endfunction

  function automatic logic [4:0] symbol_count(input logic [31:0] bits);
    logic [4:0] total;
    total = '0;
    for (int k = 0; k < 16; k++) total += {4'b0000, bits[2*k] | bits[2*k + 1]};
    return total;
  endfunction

  function automatic logic [31:0] saturating_add(input logic [31:0] total, input logic [5:0] add);
    logic [32:0] sum;
    sum = {1'b0, total} + {27'd0, add};
    return sum[32] ? 32'hffff_ffff : sum[31:0];
  endfunction

  logic [31:0] mismatch_held;
  logic        checked_held;
  logic [5:0]  word_bits;
  logic [4:0]  word_symbols;
  logic        checked_counted;

  always_ff @(posedge clk1g or negedge rst_n) begin
    if (!rst_n) begin
      mismatch_held   <= '0;
      checked_held    <= 1'b0;
      word_bits       <= '0;
      word_symbols    <= '0;
      checked_counted <= 1'b0;
    end else begin
      mismatch_held   <= mismatch;
      checked_held    <= enable && locked && !clear;
      word_bits       <= bit_count(mismatch_held);
      word_symbols    <= symbol_count(mismatch_held);
      checked_counted <= checked_held && enable && !clear;
    end
  end

  always_ff @(posedge clk1g or negedge rst_n) begin
    if (!rst_n) begin
      bit_errors    <= '0;
      symbol_errors <= '0;
      checked_words <= '0;
    end else if (clear || (enable && !acquired)) begin
      bit_errors    <= '0;
      symbol_errors <= '0;
      checked_words <= '0;
    end else if (checked_counted) begin
      bit_errors    <= saturating_add(bit_errors, word_bits);
      symbol_errors <= saturating_add(symbol_errors, {1'b0, word_symbols});
      checked_words <= saturating_add(checked_words, 6'd1);
    end
  end

  // Loss of lock: bit errors of the checked words in windows of 64, restarted at every lock.
  // Words checked before a loss may still be counted after it, and are left out of the
  // window so that they cannot end a lock that has not begun.
  logic [11:0] window_bits;
  logic [5:0]  window_word;
  logic [12:0] window_sum;
  assign window_sum = {1'b0, window_bits} + {7'd0, word_bits};

  always_ff @(posedge clk1g or negedge rst_n) begin
    if (!rst_n) begin
      window_bits <= '0;
      window_word <= '0;
      lose        <= 1'b0;
    end else if (!locked || lose) begin
      window_bits <= '0;
      window_word <= '0;
      lose        <= 1'b0;
    end else if (checked_counted) begin
      lose        <= (window_sum > {1'b0, loss_bits});
      window_word <= window_word + 6'd1;
      if (window_word == LAST_WINDOW_WORD)
        window_bits <= '0;
      else
        window_bits <= window_sum[11:0];
    end
  end

endmodule
