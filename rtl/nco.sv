// The nco makes the 8-bit sign-magnitude sine code that steers the mixer-DAC bank.
// A 10-bit phase accumulator advances by fcw on every rising clock edge. Its top bit
// is the sign, the next bit mirrors the quarter-wave table index in quadrants 1 and 3,
// and the low eight bits address the table. The table address and the table output
// are both registered so that each stage fits one 1 GHz cycle.

`default_nettype none

module nco (
  input  wire       clk,
  input  wire       rst_n,
  input  wire [9:0] fcw,
  output reg  [7:0] code
);

  `include "sine_table.svh"

  reg [9:0] phase;
  reg [7:0] address;
  reg       address_sign;

  // Phase accumulator
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      phase <= 10'd0;
    else
      phase <= phase + fcw;
  end

  // Quadrant fold
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      address      <= 8'd0;
      address_sign <= 1'b0;
    end else begin
      address      <= phase[8] ? ~phase[7:0] : phase[7:0];
      address_sign <= phase[9];
    end
  end

  // Table and output register
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      code <= 8'd0;
    else
      code <= {address_sign, sine_table(address)};
  end

endmodule

`default_nettype wire
