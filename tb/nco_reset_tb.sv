// Reset test of the nco: every output bit must be known after reset

`timescale 1ps / 1ps

module nco_reset_tb;

  `include "nco_bench.svh"

  localparam int CYCLES = 64;

  integer checks = 0;
  integer unknown_outputs = 0;

  task automatic check_code;
    checks++;
    for (int i = 0; i < 8; i++)
      if (code[i] === 1'bx || code[i] === 1'bz)
        unknown_outputs++;
  endtask

  task automatic run(input logic [9:0] value);
    fcw = value;
    repeat (CYCLES) begin
      @(negedge clk);
      check_code();
    end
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
    rst_n = 1'b1;
    run(10'd128);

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

    // Release, then fcw writes while running
    rst_n = 1'b1;
    run(10'd127);
    run(10'd1);
    run(10'd1023);

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
