// Reset test of the nco: every output bit must be known after reset

`timescale 1ps / 1ps

module nco_reset_tb;

  localparam int PERIOD = 1000;
  localparam int CYCLES = 64;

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

  integer checks = 0;
  integer unknown_outputs = 0;

  task automatic check_code;
    checks++;
    for (int i = 0; i < 8; i++)
      if (code[i] === 1'bx || code[i] === 1'bz)
        unknown_outputs++;
  endtask

  initial begin
    // Power-up: state and fcw unknown, reset asserted
    rst_n = 1'b0;
    fcw   = 'x;
    @(posedge clk);
    repeat (3) begin
      @(negedge clk);
      check_code();
    end

    // fcw becomes valid with the release, between clock edges
    fcw   = 10'd128;
    rst_n = 1'b1;
    repeat (CYCLES) begin
      @(negedge clk);
      check_code();
    end

    // Reset asserted between clock edges while running, fcw unknown again
    #(PERIOD / 4);
    rst_n = 1'b0;
    fcw   = 'x;
    #1;
    check_code();
    repeat (3) begin
      @(negedge clk);
      check_code();
    end

    fcw   = 10'd127;
    rst_n = 1'b1;
    repeat (CYCLES) begin
      @(negedge clk);
      check_code();
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
