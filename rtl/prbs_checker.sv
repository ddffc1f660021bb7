// PRBS7 checker (x^7 + x^6 + 1) on the 32 received bits of a word, taken in the order msb,
// lsb of symbol 0, then symbol 1 and so on. Until it locks it reseeds from the last seven
// bits of every word and locks after four clean words in a row. From then on it runs free
// and counts bit errors, symbol errors and checked words.
module prbs_checker (
  input  logic        clk1g,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [31:0] data,
  output logic        locked,
  output logic [31:0] bit_errors,
  output logic [31:0] symbol_errors,
  output logic [31:0] checked_words
);

  localparam logic [2:0] LOCK_WORDS = 3'd4;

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

  logic [2:0]  clean_words;
  logic [31:0] mismatch_held;
  logic        counting;

  // Seed and lock
  always_ff @(posedge clk1g or negedge rst_n) begin
    if (!rst_n) begin
      history     <= '0;
      clean_words <= '0;
      locked      <= 1'b0;
    end else if (!enable) begin
      clean_words <= '0;
      locked      <= 1'b0;
    end else if (locked) begin
      history <= expected[31:25];
    end else begin
      history <= stream[31:25];
      if (mismatch != 32'h0000_0000)
        clean_words <= '0;
      else if (clean_words == LOCK_WORDS - 3'd1)
        locked <= 1'b1;
      else
        clean_words <= clean_words + 3'd1;
    end
  end

  // Error counts, one cycle after the compare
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

  always_ff @(posedge clk1g or negedge rst_n) begin
    if (!rst_n) begin
      mismatch_held <= '0;
      counting      <= 1'b0;
      bit_errors    <= '0;
      symbol_errors <= '0;
      checked_words <= '0;
    end else begin
      mismatch_held <= mismatch;
      counting      <= enable && locked;
      if (enable && !locked) begin
        bit_errors    <= '0;
        symbol_errors <= '0;
        checked_words <= '0;
      end else if (counting) begin
        bit_errors    <= saturating_add(bit_errors, bit_count(mismatch_held));
        symbol_errors <= saturating_add(symbol_errors, {1'b0, symbol_count(mismatch_held)});
        checked_words <= saturating_add(checked_words, 6'd1);
      end
    end
  end

endmodule
