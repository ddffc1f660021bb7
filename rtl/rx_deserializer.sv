// 2:1 stage from the 2 GHz demux word to the 1 GHz symbol word. The din word captured on the
// clk2g edge that coincides with a clk1g rising edge carries symbols 0 to 7, and the next one
// carries symbols 8 to 15. Both are handed to clk1g on its following edge, so the clk1g
// capture sees a full clk2g period from the later word.
module rx_deserializer (
  input  logic        clk2g,
  input  logic        clk1g,
  input  logic        rst_2g_n,
  input  logic        rst_1g_n,
  input  logic [23:0] din,
  output logic [31:0] data,
  output logic [15:0] err
);

  logic [23:0] word_late;
  logic [23:0] word_early;

  always_ff @(posedge clk2g or negedge rst_2g_n) begin
    if (!rst_2g_n) begin
      word_late  <= '0;
      word_early <= '0;
    end else begin
      word_late  <= din;
      word_early <= word_late;
    end
  end

  // Symbol k of a din word is {err, msb, lsb} in din[3k+2:3k]
  logic [47:0] symbols;
  logic [31:0] data_next;
  logic [15:0] err_next;
  assign symbols = {word_late, word_early};

  always_comb begin
    for (int k = 0; k < 16; k++) begin
      data_next[2*k]     = symbols[3*k];
      data_next[2*k + 1] = symbols[3*k + 1];
      err_next[k]        = symbols[3*k + 2];
    end
  end

  always_ff @(posedge clk1g or negedge rst_1g_n) begin
    if (!rst_1g_n) begin
      data <= '0;
      err  <= '0;
    end else begin
      data <= data_next;
      err  <= err_next;
    end
  end

endmodule
