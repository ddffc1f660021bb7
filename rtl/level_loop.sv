// Level loop of one clock phase. The error slicer sits at the outer level L (8.8 bits of DAC
// code), and each symbol decided +3 moves L up by mu when its sample was above that threshold
// and down by mu when it was below. The hi and lo thresholds follow at +-2L/3 from their zero
// codes. ACQ_ERR runs with a large mu and TRACK with a small one.
module level_loop (
  input  logic        clk1g,
  input  logic        rst_n,
  input  logic        enable,

  input  logic [7:0]  msb,
  input  logic [7:0]  lsb,
  input  logic [7:0]  err,

  input  logic [15:0] l_init,
  input  logic [15:0] acq_words,
  input  logic [3:0]  mu_acq_log2,
  input  logic [3:0]  mu_trk_log2,
  input  logic [7:0]  zero_lo,
  input  logic [7:0]  zero_mid,
  input  logic [7:0]  zero_hi,
  input  logic [7:0]  zero_err,

  output logic [7:0]  code_lo,
  output logic [7:0]  code_mid,
  output logic [7:0]  code_hi,
  output logic [7:0]  code_err,
  output logic [15:0] level,
  output logic [2:0]  state,
  output logic        sat
);

  // Encodings 2 and 3 are kept for ACQ_HI and ACQ_LO, the per-slicer gain steps that will
  // sit between ACQ_ERR and TRACK.
  localparam logic [2:0] IDLE    = 3'd0;
  localparam logic [2:0] ACQ_ERR = 3'd1;
  localparam logic [2:0] TRACK   = 3'd4;

  // 2/3 as 2731/4096 on the 8.8 level, rounded to nearest. The constant is 0.021 code high at
  // full scale, so where 2L/3 lies less than that below a half it rounds up (600 of 65,536
  // levels). Everywhere else the code is exactly round(2L/3).
  localparam logic [11:0] TWO_THIRDS = 12'd2731;
  localparam logic [27:0] PRODUCT_HALF = 28'd1 << 19;

  logic [15:0] word_count;
  logic        clamped;

  // +3 decisions and their error signs
  logic [7:0] plus3;
  logic [7:0] above;
  logic [7:0] below;
  assign plus3 = msb & ~lsb;
  assign above = plus3 & err;
  assign below = plus3 & ~err;

  function automatic logic [3:0] ones(input logic [7:0] bits);
    logic [3:0] count;
    count = '0;
    for (int i = 0; i < 8; i++) count += {3'b000, bits[i]};
    return count;
  endfunction

  // Step size
  logic        acquiring;
  logic [3:0]  mu_log2;
  logic [3:0]  mu_shift;
  assign acquiring = (state == ACQ_ERR);
  assign mu_log2   = acquiring ? mu_acq_log2 : mu_trk_log2;
  assign mu_shift  = (mu_log2 > 4'd8) ? 4'd0 : 4'd8 - mu_log2;

  // Level step
  logic signed [4:0]  vote;
  logic signed [13:0] step;
  logic signed [13:0] step_free;
  assign vote = $signed({1'b0, ones(above)}) - $signed({1'b0, ones(below)});

  // In acquisition a word without +3 lowers L, so that a loop started above the signal
  // cannot stall with its hi threshold above every sample.
  always_comb begin
    if (acquiring && plus3 == 8'h00)
      step_free = -(14'sd1 <<< mu_shift);
    else
      step_free = 14'(vote) <<< mu_shift;

    // A clamped code holds L from rising further. With L and the zero codes unsigned, only a
    // rising L can drive a code out of range, so the downward step is never held. The flag
    // comes from the code stage, so L can take one more step past the edge.
    if (clamped && step_free > 0)
      step = '0;
    else
      step = step_free;
  end

  logic signed [17:0] level_sum;
  logic [15:0]        level_next;
  assign level_sum  = $signed({2'b00, level}) + 18'(step);
  assign level_next = level_sum[17] ? 16'h0000 : level_sum[16] ? 16'hffff : level_sum[15:0];

  // Sequence and accumulator
  always_ff @(posedge clk1g or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      level      <= '0;
      word_count <= '0;
      sat        <= 1'b0;
    end else if (!enable) begin
      state      <= IDLE;
      level      <= l_init;
      word_count <= '0;
      sat        <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state      <= ACQ_ERR;
          level      <= l_init;
          word_count <= '0;
          sat        <= 1'b0;
        end
        ACQ_ERR: begin
          level      <= level_next;
          word_count <= word_count + 16'd1;
          if (word_count + 16'd1 >= acq_words) begin
            state <= TRACK;
            sat   <= clamped;
          end
        end
        TRACK: level <= level_next;
        default: state <= IDLE;
      endcase
    end
  end

  // Codes, one cycle behind the level
  logic [27:0] product;
  logic [7:0]  two_thirds;
  logic [8:0]  err_sum;
  logic [8:0]  hi_sum;
  logic [8:0]  lo_difference;
  assign product       = level * TWO_THIRDS;
  assign two_thirds    = 8'((product + PRODUCT_HALF) >> 20);
  assign err_sum       = {1'b0, zero_err} + {1'b0, level[15:8]};
  assign hi_sum        = {1'b0, zero_hi} + {1'b0, two_thirds};
  assign lo_difference = {1'b0, zero_lo} - {1'b0, two_thirds};

  always_ff @(posedge clk1g or negedge rst_n) begin
    if (!rst_n) begin
      code_lo  <= '0;
      code_mid <= '0;
      code_hi  <= '0;
      code_err <= '0;
      clamped  <= 1'b0;
    end else begin
      code_mid <= zero_mid;
      code_err <= err_sum[8] ? 8'hff : err_sum[7:0];
      code_hi  <= hi_sum[8] ? 8'hff : hi_sum[7:0];
      code_lo  <= lo_difference[8] ? 8'h00 : lo_difference[7:0];
      clamped  <= err_sum[8] | hi_sum[8] | lo_difference[8];
    end
  end

endmodule
