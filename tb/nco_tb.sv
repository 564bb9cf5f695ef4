// Code stream of the nco against the reference streams written by benches/logic.py

`timescale 1ps / 1ps

module nco_tb;

  localparam int PERIOD = 1000;
  localparam int REPORTED = 10;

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

  string  cases_path;
  integer cases_file;
  integer fcw_value;
  integer count;
  integer expected;
  integer cases = 0;
  integer cycles = 0;
  integer failures = 0;

  initial begin
    rst_n = 1'b0;
    fcw   = 'x;

    if (!$value$plusargs("cases=%s", cases_path))
      $fatal(1, "no +cases=FILE given");
    cases_file = $fopen(cases_path, "r");
    if (cases_file == 0)
      $fatal(1, "can't open %0s", cases_path);

    while ($fscanf(cases_file, " %d %d", fcw_value, count) == 2) begin
      // Reset and fcw change on the falling edge, two rising edges inside reset
      @(negedge clk);
      rst_n = 1'b0;
      fcw   = 'x;
      repeat (2) @(negedge clk);
      fcw   = fcw_value[9:0];
      rst_n = 1'b1;

      // Compare mid-cycle after every rising edge
      for (int k = 1; k <= count; k++) begin
        if ($fscanf(cases_file, " %h", expected) != 1)
          $fatal(1, "%0s: case %0d ends after %0d of %0d codes", cases_path, cases + 1, k - 1, count);
        @(negedge clk);
        cycles++;
        if (code !== expected[7:0]) begin
          if (failures < REPORTED)
            $display("mismatch: fcw %0d cycle %0d code %h expected %h", fcw_value, k, code, expected[7:0]);
          failures++;
        end
      end
      cases++;
    end

    if (!$feof(cases_file))
      $fatal(1, "%0s: unreadable line after case %0d", cases_path, cases);
    $fclose(cases_file);

    $display("cases = %0d", cases);
    $display("cycles = %0d", cycles);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
