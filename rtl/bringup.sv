// Bring-up sequencer. From RESET it runs offset calibration with cal_short asserted, lets
// the thresholds settle, then takes the level loops through ACQ_ERR, ACQ_HI and ACQ_LO and
// waits in CHECK for the PRBS checker to lock before it rests in TRACK. A failed step ends
// in CAL_FAIL, SAT_FAIL or CHECK_FAIL, and clearing start returns to RESET from anywhere.
// A code that stays clamped for 256 words in CHECK or TRACK also ends in SAT_FAIL. While
// hold is set (codes forced from the registers) the sequencer keeps its state, its word
// count and its count of clamped words, so that bring-up goes on where it stopped.
module bringup (
  input  logic        clk1g,
  input  logic        rst_n,
  input  logic        start,
  input  logic        hold,

  input  logic [15:0] cal_timeout,
  input  logic [15:0] settle_words,
  input  logic [15:0] acq_err_words,
  input  logic [15:0] acq_hi_words,
  input  logic [15:0] acq_lo_words,
  input  logic [15:0] check_timeout,

  input  logic        cal_done,
  input  logic        cal_failed,
  input  logic        clamped,
  input  logic        locked,

  output logic [3:0]  state,
  output logic        cal_run,
  output logic        cal_short,
  output logic [2:0]  loop_mode,
  output logic        check_enable
);

  localparam logic [3:0] RESET      = 4'd0;
  localparam logic [3:0] CAL        = 4'd1;
  localparam logic [3:0] SETTLE     = 4'd2;
  localparam logic [3:0] ACQ_ERR    = 4'd3;
  localparam logic [3:0] ACQ_HI     = 4'd4;
  localparam logic [3:0] ACQ_LO     = 4'd5;
  localparam logic [3:0] CHECK      = 4'd6;
  localparam logic [3:0] TRACK      = 4'd7;
  localparam logic [3:0] CAL_FAIL   = 4'd8;
  localparam logic [3:0] SAT_FAIL   = 4'd9;
  localparam logic [3:0] CHECK_FAIL = 4'd10;

  // Level loop modes
  localparam logic [2:0] LOOP_LOAD    = 3'd0;
  localparam logic [2:0] LOOP_ACQ_ERR = 3'd1;
  localparam logic [2:0] LOOP_ACQ_HI  = 3'd2;
  localparam logic [2:0] LOOP_ACQ_LO  = 3'd3;
  localparam logic [2:0] LOOP_TRACK   = 3'd4;
  localparam logic [2:0] LOOP_FREEZE  = 3'd5;

  // A loop can settle below the clamp in acquisition and reach it only while tracking, for
  // example when its err DAC is far weaker than its hi DAC, so tracking watches it too.
  localparam logic [8:0] SAT_TRACK_WORDS = 9'd256;

  logic [15:0] words;
  logic [8:0]  clamped_words;
  logic        last_word;
  logic [15:0] limit;
  logic [3:0]  next_state;

  always_comb begin
    case (state)
      CAL:     limit = cal_timeout;
      SETTLE:  limit = settle_words;
      ACQ_ERR: limit = acq_err_words;
      ACQ_HI:  limit = acq_hi_words;
      ACQ_LO:  limit = acq_lo_words;
      CHECK:   limit = check_timeout;
      default: limit = 16'hffff;
    endcase
  end

  // A limit of zero acts as one word
  assign last_word = (words + 16'd1 >= limit);

  always_comb begin
    next_state = state;
    case (state)
      RESET:   next_state = CAL;
      CAL: begin
        if (cal_done)
          next_state = cal_failed ? CAL_FAIL : SETTLE;
        else if (last_word)
          next_state = CAL_FAIL;
      end
      SETTLE:  if (last_word) next_state = ACQ_ERR;
      ACQ_ERR: if (last_word) next_state = clamped ? SAT_FAIL : ACQ_HI;
      ACQ_HI:  if (last_word) next_state = clamped ? SAT_FAIL : ACQ_LO;
      ACQ_LO:  if (last_word) next_state = clamped ? SAT_FAIL : CHECK;
      CHECK: begin
        if (clamped_words == SAT_TRACK_WORDS)
          next_state = SAT_FAIL;
        else if (locked)
          next_state = TRACK;
        else if (last_word)
          next_state = CHECK_FAIL;
      end
      TRACK:   if (clamped_words == SAT_TRACK_WORDS) next_state = SAT_FAIL;
      default: ;
    endcase
    if (hold)
      next_state = state;
    if (!start)
      next_state = RESET;
  end

  function automatic logic [2:0] mode_of(input logic [3:0] step);
    case (step)
      ACQ_ERR:           return LOOP_ACQ_ERR;
      ACQ_HI:            return LOOP_ACQ_HI;
      ACQ_LO:            return LOOP_ACQ_LO;
      CHECK, TRACK:      return LOOP_TRACK;
      SAT_FAIL, CHECK_FAIL: return LOOP_FREEZE;
      default:           return LOOP_LOAD;
    endcase
  endfunction

  always_ff @(posedge clk1g or negedge rst_n) begin
    if (!rst_n) begin
      state         <= RESET;
      words         <= '0;
      clamped_words <= '0;
      cal_run       <= 1'b0;
      cal_short     <= 1'b0;
      loop_mode     <= LOOP_LOAD;
      check_enable  <= 1'b0;
    end else begin
      state         <= next_state;
      if (next_state != state)
        words <= 16'd0;
      else if (!hold && words != 16'hffff)
        words <= words + 16'd1;
      cal_run       <= (next_state == CAL);
      cal_short     <= (next_state == CAL);
      loop_mode     <= mode_of(next_state);
      check_enable  <= (next_state == CHECK) || (next_state == TRACK);

      if (hold && next_state == state)
        clamped_words <= clamped_words;
      else if (!clamped || (next_state != CHECK && next_state != TRACK))
        clamped_words <= '0;
      else if (clamped_words != SAT_TRACK_WORDS)
        clamped_words <= clamped_words + 9'd1;
    end
  end

endmodule
