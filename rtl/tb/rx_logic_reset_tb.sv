// Reset test of rx_logic: no output may be unknown after reset, whatever the inputs did.
// Compiled with rtl/tb/iverilog.cf, which sets picosecond time units for every module.
module rx_logic_reset_tb;

  logic         clk2g = 1'b0;
  logic         clk1g = 1'b0;
  logic         rst_n;
  logic [23:0]  din;
  logic [5:0]   reg_addr;
  logic [31:0]  reg_wdata;
  logic         reg_we;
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
    .din       (din),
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

  // clk1g is clk2g / 2 with rising edges aligned
  always #250 clk2g = ~clk2g;
  always @(posedge clk2g) clk1g <= ~clk1g;

  integer unknowns = 0;
  integer checks = 0;

  task automatic check_outputs;
    checks = checks + 1;
    if ($isunknown(reg_rdata)) unknowns = unknowns + 1;
    if ($isunknown(data))      unknowns = unknowns + 1;
    if ($isunknown(err))       unknowns = unknowns + 1;
    if ($isunknown(dac_lines)) unknowns = unknowns + 1;
    if ($isunknown(cal_short)) unknowns = unknowns + 1;
    if ($isunknown(boost))     unknowns = unknowns + 1;
  endtask

  task automatic undrive_inputs;
    din       = 'x;
    reg_addr  = 'x;
    reg_wdata = 'x;
    reg_we    = 1'bx;
  endtask

  // Quiet registers and random slicer words
  integer seed = 7;
  always @(posedge clk2g) if (rst_n === 1'b1) din <= 24'($random(seed));

  // Checks sit mid-way between clk1g edges.
  task automatic run_words(input integer words, input logic read_all);
    for (int word = 0; word < words; word++) begin
      @(posedge clk1g);
      if (read_all) reg_addr = 6'(word);
      #400 check_outputs();
    end
  endtask

  initial begin
    // Reset with every input unknown, including before the first clock edge
    undrive_inputs();
    rst_n = 1'b0;
    #100 check_outputs();
    run_words(8, 1'b0);

    // Inputs driven, reset released, through calibration and acquisition
    din       = '0;
    reg_addr  = '0;
    reg_wdata = '0;
    reg_we    = 1'b0;
    run_words(2, 1'b0);
    rst_n = 1'b1;
    run_words(3000, 1'b1);

    // Reset again with every input driven, then a short run
    rst_n = 1'b0;
    run_words(4, 1'b0);
    rst_n = 1'b1;
    run_words(200, 1'b1);

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
