// nco behind one input and one output vector, for ngspice d_cosim with Icarus

`timescale 1ps / 1ps

module nco_cosim (
  input  wire [11:0] stimulus,
  output wire [7:0]  code
);

  // The first node of the d_cosim input list is the MSB: clk, rst_n, fcw[9] ... fcw[0]
  nco core (
    .clk  (stimulus[11]),
    .rst_n(stimulus[10]),
    .fcw  (stimulus[9:0]),
    .code (code)
  );

endmodule
