// Code stream of the nco against the reference streams written by benches/logic.py

`timescale 1ps / 1ps

module nco_tb;

  `include "nco_bench.svh"

  localparam int REPORTED = 10;

  string  cases_path;
  integer cases_file;
  integer count;
  integer first_due;
  integer first_seen;
  integer fcw_value;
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

    while ($fscanf(cases_file, " %d %d", count, first_due) == 2) begin
      // Reset over two rising edges, released on a falling edge
      @(negedge clk);
      rst_n = 1'b0;
      fcw   = 'x;
      repeat (2) @(negedge clk);
      rst_n = 1'b1;
      first_seen = 0;

      // fcw set before each rising edge, code compared mid-cycle after it
      for (int k = 1; k <= count; k++) begin
        if ($fscanf(cases_file, " %h %h", fcw_value, expected) != 2)
          $fatal(1, "%0s: case %0d ends after %0d of %0d cycles",
                 cases_path, cases + 1, k - 1, count);
        fcw = fcw_value[9:0];
        @(negedge clk);
        cycles++;
        if (first_seen == 0 && code !== 8'd0)
          first_seen = k;
        if (code !== expected[7:0]) begin
          if (failures < REPORTED)
            $display("mismatch: case %0d cycle %0d fcw %0d code %h expected %h",
                     cases + 1, k, fcw_value, code, expected[7:0]);
          failures++;
        end
      end

      // First non-zero code
      if (first_seen != first_due) begin
        $display("latency: case %0d first code on edge %0d, due on edge %0d",
                 cases + 1, first_seen, first_due);
        failures++;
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
