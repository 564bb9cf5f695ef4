// Clock, stimulus and the nco under test, shared by the nco testbenches

  localparam int PERIOD = 1000;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [9:0] fcw;
  wire  [7:0] code;

  nco dut (
    .clk  (clk),
    .rst_n(rst_n),
    .fcw  (fcw),
    .code (code)
  );

  always #(PERIOD / 2) clk = ~clk;
