// Row and column lines of one threshold DAC, in the order of the tdac ports
module dac_decode (
  input  logic        clk1g,
  input  logic        rst_n,
  input  logic [7:0]  code_next,
  output logic [29:0] lines
);

  localparam logic [7:0] CODE_RESET = 8'd128;

  function automatic logic [29:0] lines_of(input logic [7:0] code);
    logic [7:1] row;
    logic [6:0] column;
    for (int k = 1; k <= 7; k++)
      row[k] = code[7:5] >= 3'(k);
    for (int k = 0; k <= 6; k++)
      column[k] = code[4:2] > 3'(k);
    return {row, ~row, column, ~column, code[1:0]};
  endfunction

  // The lines come from flops, not from a decoder behind the code register, so the
  // steering switches see one clean change a word.
  always_ff @(posedge clk1g or negedge rst_n) begin
    if (!rst_n)
      lines <= lines_of(CODE_RESET);
    else
      lines <= lines_of(code_next);
  end

endmodule
