// Level loop of one clock phase. ACQ_ERR integrates the sign of the error slicer on +3
// decisions into the outer level L, then ACQ_HI and ACQ_LO let the error slicer stand in for
// hi and lo while each outer slicer measures its own level (Lhi, Llo) in its own DAC codes.
// TRACK moves L with a small step and carries the change since ACQ_ERR into both outer
// thresholds, which sit at 2/3 of their own levels from their zero codes. While hold is set
// (codes forced from the registers) the levels keep their values, and the votes of the
// words after it clears are dropped as after a change of mode.
module level_loop (
  input  logic        clk1g,
  input  logic        rst_n,
  input  logic [2:0]  mode,
  input  logic        enable,
  input  logic        hold,

  input  logic [7:0]  msb,
  input  logic [7:0]  lsb,
  input  logic [7:0]  err,

  input  logic [15:0] l_init,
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
  output logic [15:0] level_hi,
  output logic [15:0] level_lo,
  output logic        clamped
);

  localparam logic [2:0] LOAD    = 3'd0;
  localparam logic [2:0] ACQ_ERR = 3'd1;
  localparam logic [2:0] ACQ_HI  = 3'd2;
  localparam logic [2:0] ACQ_LO  = 3'd3;
  localparam logic [2:0] TRACK   = 3'd4;

  // Decisions taken with the previous step's codes, or with forced codes, are still in the
  // pipe for a few words after a mode change or a hold, so their votes are dropped.
  localparam logic [2:0] HOLDOFF_WORDS = 3'd6;

  // 2/3 as 2731/4096 on the 8.8 level, rounded to nearest. The constant is 0.021 code high at
  // full scale, so where 2L/3 lies less than that below a half it rounds up (600 of 65,536
  // levels). Everywhere else the result is exactly round(2L/3).
  localparam logic [11:0] TWO_THIRDS   = 12'd2731;
  localparam logic [27:0] PRODUCT_HALF = 28'd1 << 19;

  function automatic logic [3:0] ones(input logic [7:0] bits);
    logic [3:0] count;
    count = '0;
    for (int i = 0; i < 8; i++) count += {3'b000, bits[i]};
    return count;
  endfunction

  // Mode change holdoff
  logic [2:0] last_mode;
  logic [2:0] holdoff;

  always_ff @(posedge clk1g or negedge rst_n) begin
    if (!rst_n) begin
      last_mode <= LOAD;
      holdoff   <= HOLDOFF_WORDS;
    end else begin
      last_mode <= mode;
      if (mode != last_mode || hold)
        holdoff <= HOLDOFF_WORDS;
      else if (holdoff != 3'd0)
        holdoff <= holdoff - 3'd1;
    end
  end

  // Votes of this word
  logic [7:0] event_bits;
  logic [7:0] up_bits;
  logic [7:0] down_bits;

  always_comb begin
    case (mode)
      ACQ_HI: begin
        event_bits = msb & err;
        up_bits    = event_bits & ~lsb;
        down_bits  = event_bits & lsb;
      end
      ACQ_LO: begin
        event_bits = ~msb & ~err;
        up_bits    = event_bits & ~lsb;
        down_bits  = event_bits & lsb;
      end
      default: begin
        event_bits = msb & ~lsb;
        up_bits    = event_bits & err;
        down_bits  = event_bits & ~err;
      end
    endcase
  end

  // Votes are registered, which costs a word of loop delay but keeps the popcount out of
  // the level adder's cycle.
  logic [3:0] vote_up;
  logic [3:0] vote_down;
  logic       vote_none;
  logic       vote_valid;

  always_ff @(posedge clk1g or negedge rst_n) begin
    if (!rst_n) begin
      vote_up    <= '0;
      vote_down  <= '0;
      vote_none  <= 1'b0;
      vote_valid <= 1'b0;
    end else begin
      vote_up    <= ones(up_bits);
      vote_down  <= ones(down_bits);
      vote_none  <= (event_bits == 8'h00);
      vote_valid <= enable && !hold && mode == last_mode && holdoff == 3'd0 && mode != LOAD &&
                    mode <= TRACK;
    end
  end

  // Step size
  logic       acquiring;
  logic [3:0] mu_log2;
  logic [3:0] mu_shift;
  assign acquiring = (mode == ACQ_ERR) || (mode == ACQ_HI) || (mode == ACQ_LO);
  assign mu_log2   = acquiring ? mu_acq_log2 : mu_trk_log2;
  assign mu_shift  = (mu_log2 > 4'd8) ? 4'd0 : 4'd8 - mu_log2;

  // A word without an event still lowers the level in acquisition, so that a loop started
  // above the signal cannot stall. While any code of the phase is clamped the level may
  // fall but not rise.
  logic signed [4:0]  vote;
  logic signed [13:0] step_free;
  logic signed [13:0] step;
  assign vote = $signed({1'b0, vote_up}) - $signed({1'b0, vote_down});

  always_comb begin
    if (acquiring && vote_none)
      step_free = -(14'sd1 <<< mu_shift);
    else
      step_free = 14'(vote) <<< mu_shift;

    if (!vote_valid || (clamped && step_free > 0))
      step = '0;
    else
      step = step_free;
  end

  // Level accumulators
  logic [15:0]        active;
  logic signed [17:0] active_sum;
  logic [15:0]        active_next;

  always_comb begin
    case (mode)
      ACQ_HI:  active = level_hi;
      ACQ_LO:  active = level_lo;
      default: active = level;
    endcase
  end

  assign active_sum  = $signed({2'b00, active}) + 18'(step);
  assign active_next = active_sum[17] ? 16'h0000 : active_sum[16] ? 16'hffff : active_sum[15:0];

  logic [15:0] level_base;

  always_ff @(posedge clk1g or negedge rst_n) begin
    if (!rst_n) begin
      level      <= '0;
      level_hi   <= '0;
      level_lo   <= '0;
      level_base <= '0;
    end else begin
      case (mode)
        LOAD: begin
          level      <= l_init;
          level_hi   <= l_init;
          level_lo   <= l_init;
          level_base <= l_init;
        end
        ACQ_ERR: begin
          level      <= active_next;
          level_hi   <= active_next;
          level_lo   <= active_next;
          level_base <= active_next;
        end
        ACQ_HI: level_hi <= active_next;
        ACQ_LO: level_lo <= active_next;
        TRACK:  level    <= active_next;
        default: ;
      endcase
    end
  end

  // Outer levels, with the change of L since ACQ_ERR in tracking
  logic signed [18:0] delta;
  logic signed [18:0] hi_sum;
  logic signed [18:0] lo_sum;
  logic [15:0]        hi_level;
  logic [15:0]        lo_level;
  logic               tracking;
  assign tracking = (mode != LOAD) && (mode != ACQ_ERR) && (mode != ACQ_HI) && (mode != ACQ_LO);
  assign delta    = $signed({3'b000, level}) - $signed({3'b000, level_base});
  assign hi_sum   = $signed({3'b000, level_hi}) + delta;
  assign lo_sum   = $signed({3'b000, level_lo}) + delta;

  always_ff @(posedge clk1g or negedge rst_n) begin
    if (!rst_n) begin
      hi_level <= '0;
      lo_level <= '0;
    end else begin
      if (tracking) begin
        hi_level <= hi_sum[18] ? 16'h0000 : (hi_sum[17:16] != 2'b00) ? 16'hffff : hi_sum[15:0];
        lo_level <= lo_sum[18] ? 16'h0000 : (lo_sum[17:16] != 2'b00) ? 16'hffff : lo_sum[15:0];
      end else begin
        hi_level <= (mode == ACQ_LO) ? level_hi : level;
        lo_level <= level;
      end
    end
  end

  // Two thirds, a cycle of its own
  logic [27:0] hi_product;
  logic [27:0] lo_product;
  logic [7:0]  hi_third;
  logic [7:0]  lo_third;
  assign hi_product = hi_level * TWO_THIRDS;
  assign lo_product = lo_level * TWO_THIRDS;

  always_ff @(posedge clk1g or negedge rst_n) begin
    if (!rst_n) begin
      hi_third <= '0;
      lo_third <= '0;
    end else begin
      hi_third <= 8'((hi_product + PRODUCT_HALF) >> 20);
      lo_third <= 8'((lo_product + PRODUCT_HALF) >> 20);
    end
  end

  // Codes, registered by the caller. The level that the loop is moving goes straight to its
  // own code, which keeps the loop delay at three words from decision to code. The 2/3 terms
  // lag by two more.
  logic [8:0] level_round;
  logic [8:0] level_hi_round;
  logic [8:0] level_lo_round;
  assign level_round    = 9'((17'(level) + 17'd128) >> 8);
  assign level_hi_round = 9'((17'(level_hi) + 17'd128) >> 8);
  assign level_lo_round = 9'((17'(level_lo) + 17'd128) >> 8);

  logic signed [10:0] err_sum;
  logic signed [10:0] hi_code_sum;
  logic signed [10:0] lo_code_sum;

  always_comb begin
    case (mode)
      ACQ_HI:  err_sum = $signed({3'b000, zero_err}) + $signed({3'b000, hi_third});
      ACQ_LO:  err_sum = $signed({3'b000, zero_err}) - $signed({3'b000, lo_third});
      default: err_sum = $signed({3'b000, zero_err}) + $signed({2'b00, level_round});
    endcase

    if (mode == ACQ_HI)
      hi_code_sum = $signed({3'b000, zero_hi}) + $signed({2'b00, level_hi_round});
    else
      hi_code_sum = $signed({3'b000, zero_hi}) + $signed({3'b000, hi_third});

    if (mode == ACQ_LO)
      lo_code_sum = $signed({3'b000, zero_lo}) - $signed({2'b00, level_lo_round});
    else
      lo_code_sum = $signed({3'b000, zero_lo}) - $signed({3'b000, lo_third});
  end

  function automatic logic [7:0] clamp_code(input logic signed [10:0] sum);
    if (sum < 0)
      return 8'h00;
    else if (sum > 11'sd255)
      return 8'hff;
    else
      return sum[7:0];
  endfunction

  function automatic logic out_of_range(input logic signed [10:0] sum);
    return (sum < 0) || (sum > 11'sd255);
  endfunction

  assign code_mid = zero_mid;
  assign code_err = clamp_code(err_sum);
  assign code_hi  = clamp_code(hi_code_sum);
  assign code_lo  = clamp_code(lo_code_sum);

  always_ff @(posedge clk1g or negedge rst_n) begin
    if (!rst_n)
      clamped <= 1'b0;
    else
      clamped <= out_of_range(err_sum) | out_of_range(hi_code_sum) | out_of_range(lo_code_sum);
  end

endmodule
