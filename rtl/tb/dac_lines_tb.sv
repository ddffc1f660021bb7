// DAC lines of rx_logic at every code, for the bench tools' test to compare with their own
// decode. Compiled with rtl/tb/iverilog.cf.
module dac_lines_tb;

  logic         clk2g = 1'b0;
  logic         clk1g = 1'b0;
  logic         rst_n = 1'b0;
  logic [5:0]   reg_addr = '0;
  logic [31:0]  reg_wdata = '0;
  logic         reg_we = 1'b0;
  logic [31:0]  reg_rdata;
  logic [31:0]  data;
  logic [15:0]  err;
  logic [239:0] dac_lines;
  logic         cal_short;
  logic [1:0]   boost;

  rx_logic dut (
    .clk2g     (clk2g),
    .clk1g     (clk1g),
    .rst_n     (rst_n),
    .din       (24'd0),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_we    (reg_we),
    .reg_rdata (reg_rdata),
    .data      (data),
    .err       (err),
    .dac_lines (dac_lines),
    .cal_short (cal_short),
    .boost     (boost)
  );

  always #250 clk2g = ~clk2g;
  always @(posedge clk2g) clk1g <= ~clk1g;

  // Inputs change on the falling edge of clk1g, away from the edge that samples them.
  task automatic write_register(input logic [5:0] address, input logic [31:0] value);
    @(negedge clk1g);
    reg_addr  = address;
    reg_wdata = value;
    reg_we    = 1'b1;
    @(negedge clk1g);
    reg_we    = 1'b0;
  endtask

  task automatic print_lines(input logic [63:0] codes);
    for (int dac = 0; dac < 8; dac++)
      $display("dac %0d code %0d lines %b", dac, codes[8*dac +: 8], dac_lines[30*dac +: 30]);
  endtask

  // DAC i gets code (round + 37 i) mod 256, so every DAC passes every code and no two DACs
  // hold the same code at once.
  logic [63:0] codes;

  initial begin
    repeat (4) @(negedge clk1g);
    print_lines({8{8'd128}});
    rst_n = 1'b1;
    repeat (4) @(negedge clk1g);

    write_register(6'h00, 32'h4);
    for (int round = 0; round < 256; round++) begin
      for (int dac = 0; dac < 8; dac++)
        codes[8*dac +: 8] = 8'(round + 37*dac);
      write_register(6'h01, codes[31:0]);
      write_register(6'h02, codes[63:32]);
      @(negedge clk1g);
      print_lines(codes);
    end

    $display("rounds = 256");
    $finish;
  end

endmodule
