// Offset calibration of the eight slicers by successive approximation while cal_short holds
// the slicer inputs at zero. The first pass parks hi at code 255 so that lsb carries lo's own
// decision, and searches lo, mid and err. The second parks lo and searches hi. Each pass
// runs eight search trials and two checks at r - 3 and r + 3, each trial 48 words long.
// While hold is set (codes forced from the registers) the trial in progress starts again
// from its first word, so that no decision taken at a forced code is counted.
module offset_cal (
  input  logic        clk1g,
  input  logic        rst_n,
  input  logic        run,
  input  logic        hold,
  input  logic [31:0] data,
  input  logic [15:0] err,
  output logic [63:0] codes,
  output logic [63:0] zero_codes,
  output logic [7:0]  cal_fail,
  output logic        done
);

  // Slicer i is 4 x phase + role
  localparam int LO  = 0;
  localparam int MID = 1;
  localparam int HI  = 2;
  localparam int ERR = 3;

  localparam logic [7:0] PARK = 8'd255;

  // The first 16 words of a trial let the new codes reach the counters through the DAC,
  // slicers, demux and 2:1 stage, and the last 32 are counted (256 decisions a slicer).
  localparam logic [5:0] TRIAL_WORDS = 6'd48;
  localparam logic [5:0] COUNT_START = 6'd16;
  localparam logic [8:0] HALF        = 9'd128;
  localparam logic [8:0] MOSTLY_ONES = 9'd192;
  localparam logic [8:0] MOSTLY_ZERO = 9'd64;

  localparam logic [3:0] CHECK_LOW  = 4'd8;
  localparam logic [3:0] CHECK_HIGH = 4'd9;

  function automatic logic [3:0] ones(input logic [7:0] bits);
    logic [3:0] count;
    count = '0;
    for (int i = 0; i < 8; i++) count += {3'b000, bits[i]};
    return count;
  endfunction

  logic       active;
  logic       pass;
  logic [3:0] trial;
  logic [5:0] word;
  logic       counting;
  logic       trial_end;
  assign counting  = active && word >= COUNT_START;
  assign trial_end = active && word == TRIAL_WORDS - 6'd1;

  // Decision bits of each slicer in this word
  logic [7:0] decisions [8];

  always_comb begin
    for (int phase = 0; phase < 2; phase++) begin
      for (int j = 0; j < 8; j++) begin
        decisions[4*phase + LO][j]  = data[4*j + 2*phase];
        decisions[4*phase + MID][j] = data[4*j + 2*phase + 1];
        decisions[4*phase + HI][j]  = data[4*j + 2*phase];
        decisions[4*phase + ERR][j] = err[2*j + phase];
      end
    end
  end

  function automatic logic searched(input logic second_pass, input int slicer);
    return second_pass ? (slicer % 4 == HI) : (slicer % 4 != HI);
  endfunction

  // Trial code of a searched slicer
  function automatic logic [7:0] trial_code(input logic [7:0] result, input logic [3:0] index);
    if (index == CHECK_LOW)
      return (result < 8'd3) ? 8'd0 : result - 8'd3;
    else if (index == CHECK_HIGH)
      return (result > 8'd252) ? 8'd255 : result + 8'd3;
    else
      return result | (8'h80 >> index);
  endfunction

  logic [7:0] result [8];
  logic [8:0] count [8];
  logic [8:0] total [8];

  // The last word of a trial is judged together with the count of the words before it.
  always_comb begin
    for (int i = 0; i < 8; i++) total[i] = count[i] + {5'b00000, ones(decisions[i])};
  end

  // Sequence
  always_ff @(posedge clk1g or negedge rst_n) begin
    if (!rst_n) begin
      active <= 1'b0;
      done   <= 1'b0;
      pass   <= 1'b0;
      trial  <= '0;
      word   <= '0;
    end else if (!run) begin
      active <= 1'b0;
      done   <= 1'b0;
      pass   <= 1'b0;
      trial  <= '0;
      word   <= '0;
    end else if (!active && !done) begin
      active <= 1'b1;
    end else if (active && hold) begin
      word <= '0;
    end else if (active) begin
      word <= word + 6'd1;
      if (trial_end) begin
        word <= '0;
        if (trial == CHECK_HIGH) begin
          trial <= '0;
          pass  <= 1'b1;
          if (pass) begin
            active <= 1'b0;
            done   <= 1'b1;
          end
        end else begin
          trial <= trial + 4'd1;
        end
      end
    end
  end

  // Counters, results and checks
  always_ff @(posedge clk1g or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 8; i++) begin
        result[i] <= '0;
        count[i]  <= '0;
      end
      cal_fail   <= '0;
      zero_codes <= {8{8'd128}};
    end else if (run && !active && !done) begin
      for (int i = 0; i < 8; i++) begin
        result[i] <= '0;
        count[i]  <= '0;
      end
      cal_fail <= '0;
    end else if (active && hold) begin
      for (int i = 0; i < 8; i++) count[i] <= '0;
    end else if (active) begin
      for (int i = 0; i < 8; i++) begin
        if (trial_end) begin
          count[i] <= '0;
          if (searched(pass, i)) begin
            if (trial < CHECK_LOW && total[i] > HALF)
              result[i] <= result[i] | (8'h80 >> trial);
            if (trial == CHECK_LOW && total[i] < MOSTLY_ONES)
              cal_fail[i] <= 1'b1;
            if (trial == CHECK_HIGH) begin
              if (total[i] > MOSTLY_ZERO || result[i] < 8'd2 || result[i] > 8'd253)
                cal_fail[i] <= 1'b1;
              zero_codes[8*i +: 8] <= result[i];
            end
          end
        end else if (counting && searched(pass, i)) begin
          count[i] <= total[i];
        end
      end
    end
  end

  // Trial codes, with the other pass's slicers parked or at their results
  always_ff @(posedge clk1g or negedge rst_n) begin
    if (!rst_n) begin
      codes <= {8{8'd128}};
    end else begin
      for (int i = 0; i < 8; i++) begin
        if (searched(pass, i))
          codes[8*i +: 8] <= trial_code(result[i], trial);
        else if (!pass || i % 4 == LO)
          codes[8*i +: 8] <= PARK;
        else
          codes[8*i +: 8] <= result[i];
      end
    end
  end

endmodule
