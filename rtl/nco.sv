// The nco makes the sign-magnitude sine code that steers the mixer-DAC bank, one code per
// 1 GHz clock. Its 10-bit phase accumulator is cut into 2-bit pieces with registered carries,
// each a cycle behind the one below and fed from a registered fcw. The folded address reads
// 32 sub-tables of the quarter-wave table in eight blocks, only the addressed block passes its
// entry through a registered 4:1 one-hot select, and an OR of the blocks gives the magnitude.
// The latency is 12, so the first non-zero code at FCW 128 appears on the 12th rising edge
// after rst_n is released.

`default_nettype none

module nco (
  input  wire       clk,
  input  wire       rst_n,
  input  wire [9:0] fcw,
  output reg  [7:0] code
);

  `include "sine_table.svh"

  localparam int PIECES = 5;
  localparam int TOP = 2 * (PIECES - 1);
  localparam int SUBTABLES = 32;
  localparam int BLOCKS = 8;

  // Sub-table contents
  function automatic logic [55:0] subtable_entries(input int s);
    for (int i = 0; i < 8; i++)
      subtable_entries[7 * i +: 7] = sine_table(8'(8 * s + i));
  endfunction

  function automatic logic [6:0] varying_bits(input logic [55:0] entries);
    varying_bits = 7'd0;
    for (int i = 1; i < 8; i++)
      varying_bits |= entries[7 * i +: 7] ^ entries[6:0];
  endfunction

  // One-hot select
  function automatic logic [6:0] pick(input logic [7:0][6:0] values, input logic [7:0] select);
    pick = 7'd0;
    for (int i = 0; i < 8; i++)
      pick |= values[i] & {7{select[i]}};
  endfunction

  // Reset synchronizer
  // The last stage is kept in one copy for each group of registers below, so that no release
  // net has to reach the whole nco within a cycle. All copies load the first stage and release
  // on the same edge. Only the fcw register leaves its reset value on that edge.
  localparam int FCW_RESET = 0;
  localparam int ACCUMULATOR_RESET = 1;
  localparam int FOLD_RESET = 2;
  localparam int OUTPUT_RESET = 3;
  localparam int BLOCK_RESET = 4;
  localparam int RESETS = BLOCK_RESET + BLOCKS;

  reg              reset_first;
  reg [RESETS-1:0] reset_n;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_first <= 1'b0;
    else
      reset_first <= 1'b1;
  end

  for (genvar r = 0; r < RESETS; r++) begin : reset_copy
    (* keep *) always @(posedge clk or negedge rst_n) begin
      if (!rst_n)
        reset_n[r] <= 1'b0;
      else
        reset_n[r] <= reset_first;
    end
  end

  // fcw register and delayed copies
  // Piece p adds the fcw register as it stood p cycles before, so that a write reaches every
  // piece on the same phase step. The upper pieces load it a cycle ahead from fcw_line[p-1].
  reg [PIECES-2:0][9:0] fcw_line;

  always @(posedge clk or negedge reset_n[FCW_RESET]) begin
    if (!reset_n[FCW_RESET])
      fcw_line <= '0;
    else
      fcw_line <= {fcw_line[PIECES-3:0], fcw};
  end

  // Accumulator pieces
  reg  [9:0]        phase_piece;
  wire [9:0]        phase_next;
  reg  [PIECES-2:0] carry;
  reg  [PIECES-2:0] turn_carry;
  wire [PIECES-2:0] carry_next;
  reg  [9:2]        propagate;
  wire [9:2]        turn;
  reg  [PIECES-1:1] low_generate;

  assign {carry_next[0], phase_next[1:0]} = phase_piece[1:0] + fcw_line[0][1:0];

  // The upper pieces keep propagate (phase bit xor fcw bit) and the generate of their lower
  // bit in registers, set up with the fcw of the next cycle, so that the carry passes one gate
  // per bit. Each turn is kept, or synthesis puts the late carry on the first XOR. The
  // propagate update takes its carry from a copy, or synthesis builds it on the phase XOR,
  // whose fanout of three made it the slowest path of the pieces.
  for (genvar p = 1; p < PIECES; p++) begin : piece
    localparam int LOW = 2 * p;

    wire carry_in  = carry[p-1];
    wire carry_mid = low_generate[p] | propagate[LOW] & carry_in;

    wire turn_carry_mid = low_generate[p] | propagate[LOW] & turn_carry[p-1];

    assign phase_next[LOW]   = propagate[LOW] ^ carry_in;
    assign phase_next[LOW+1] = propagate[LOW+1] ^ carry_mid;

    (* keep *) wire [1:0] piece_turn = propagate[LOW+1:LOW] ^ fcw_line[p-1][LOW+1:LOW];
    assign turn[LOW+1:LOW] = piece_turn;

    if (p < PIECES - 1) begin : carry_out
      assign carry_next[p] = propagate[LOW+1] ? carry_mid : phase_piece[LOW+1];
    end

    always @(posedge clk or negedge reset_n[ACCUMULATOR_RESET]) begin
      if (!reset_n[ACCUMULATOR_RESET]) begin
        propagate[LOW+1:LOW] <= 2'b00;
        low_generate[p]      <= 1'b0;
      end else begin
        propagate[LOW+1:LOW] <= turn[LOW+1:LOW] ^ {turn_carry_mid, turn_carry[p-1]};
        low_generate[p]      <= phase_next[LOW] & fcw_line[p-1][LOW];
      end
    end
  end

  // Kept, or synthesis merges the carry copies with each other and with the fold copies
  (* keep *) always @(posedge clk or negedge reset_n[ACCUMULATOR_RESET]) begin
    if (!reset_n[ACCUMULATOR_RESET]) begin
      phase_piece <= '0;
      carry       <= '0;
      turn_carry  <= '0;
    end else begin
      phase_piece <= phase_next;
      carry       <= carry_next;
      turn_carry  <= carry_next;
    end
  end

  // Lower pieces lined up with the top piece
  reg [PIECES-3:0][TOP-1:0] skew;

  always @(posedge clk or negedge reset_n[FOLD_RESET]) begin
    if (!reset_n[FOLD_RESET])
      skew[0] <= '0;
    else
      skew[0] <= phase_piece[TOP-1:0];
  end

  for (genvar p = 1; p < PIECES - 2; p++) begin : line_up
    always @(posedge clk or negedge reset_n[FOLD_RESET]) begin
      if (!reset_n[FOLD_RESET])
        skew[p] <= '0;
      else
        skew[p] <= {phase_piece[TOP-1:2*p], skew[p-1][2*p-1:0]};
    end
  end

  // Quadrant fold
  // The address is folded on the edge that also loads the top piece, with phase bit 8 taken
  // from kept copies of the top piece's propagate and carry-in, one pair per address half.
  // Each propagate copy follows propagate[TOP] from its own output and its own carry copy, so
  // that the top piece's nets carry no load of the fold. The propagate copy goes in first so
  // that the carry meets only the last XOR.
  reg [1:0] fold_propagate;
  reg [1:0] fold_carry;
  reg [7:0] address;

  for (genvar h = 0; h < 2; h++) begin : fold_copy
    (* keep *) always @(posedge clk or negedge reset_n[FOLD_RESET]) begin
      if (!reset_n[FOLD_RESET]) begin
        fold_propagate[h] <= 1'b0;
        fold_carry[h]     <= 1'b0;
      end else begin
        fold_propagate[h] <= fold_propagate[h] ^ fcw_line[PIECES-2][TOP] ^ fold_carry[h];
        fold_carry[h]     <= carry_next[PIECES-2];
      end
    end
  end

  wire [7:0] unfolded = {phase_piece[7:6], skew[PIECES-3][5:0]};

  (* keep *) wire [7:0] address_turn = unfolded ^ {{4{fold_propagate[1]}}, {4{fold_propagate[0]}}};

  always @(posedge clk or negedge reset_n[FOLD_RESET]) begin
    if (!reset_n[FOLD_RESET])
      address <= 8'd0;
    else
      address <= address_turn ^ {{4{fold_carry[1]}}, {4{fold_carry[0]}}};
  end

  // Entry copies and one-hot selects
  // Every sub-table reads its own copy of the entry, kept apart from the others.
  reg [SUBTABLES-1:0][2:0] entry;
  reg [3:0]                low_select;
  reg [7:0]                high_select;
  reg                      sign;

  for (genvar s = 0; s < SUBTABLES; s++) begin : entry_copy
    (* keep *) always @(posedge clk or negedge reset_n[BLOCK_RESET + s / 4]) begin
      if (!reset_n[BLOCK_RESET + s / 4])
        entry[s] <= 3'd0;
      else
        entry[s] <= address[2:0];
    end
  end

  always @(posedge clk or negedge reset_n[FOLD_RESET]) begin
    if (!reset_n[FOLD_RESET]) begin
      low_select  <= 4'd0;
      high_select <= 8'd0;
      sign        <= 1'b0;
    end else begin
      low_select  <= 4'd1 << address[4:3];
      high_select <= 8'd1 << address[7:5];
      sign        <= phase_piece[9];
    end
  end

  // Sub-tables
  // A bit that is constant over a sub-table is wired as that constant rather than registered,
  // because synthesis would merge all such registers into one with a fanout too large for a
  // cycle. Until the pipeline has filled, the selects are clear or point at sub-table 0, whose
  // constant bits are zero, so the code still starts at zero.
  wire [BLOCKS-1:0][3:0][6:0] part;
  reg  [BLOCKS-1:0][3:0]      part_select;
  reg                         part_sign;

  for (genvar s = 0; s < SUBTABLES; s++) begin : subtable
    localparam logic [55:0] ENTRIES = subtable_entries(s);
    localparam logic [6:0]  VARYING = varying_bits(ENTRIES);

    reg [6:0] value;

    always @(posedge clk or negedge reset_n[BLOCK_RESET + s / 4]) begin
      if (!reset_n[BLOCK_RESET + s / 4])
        value <= 7'd0;
      else
        value <= ENTRIES[7 * entry[s] +: 7] & VARYING;
    end

    assign part[s / 4][s % 4] = value | ENTRIES[6:0] & ~VARYING;
  end

  // Block selects
  // Each block's 4:1 select is cleared unless the block is addressed, so that the last stage
  // needs only an OR of the blocks.
  for (genvar b = 0; b < BLOCKS; b++) begin : select_gate
    always @(posedge clk or negedge reset_n[BLOCK_RESET + b]) begin
      if (!reset_n[BLOCK_RESET + b])
        part_select[b] <= 4'd0;
      else
        part_select[b] <= low_select & {4{high_select[b]}};
    end
  end

  always @(posedge clk or negedge reset_n[OUTPUT_RESET]) begin
    if (!reset_n[OUTPUT_RESET])
      part_sign <= 1'b0;
    else
      part_sign <= sign;
  end

  // 4:1 select in each block
  // Kept, or synthesis merges the bits that are equal over a block into one register, whose
  // fanout into the OR then sets the slowest path of the last stage.
  reg [BLOCKS-1:0][6:0] block;
  reg                   block_sign;

  for (genvar b = 0; b < BLOCKS; b++) begin : block_pick
    (* keep *) always @(posedge clk or negedge reset_n[BLOCK_RESET + b]) begin
      if (!reset_n[BLOCK_RESET + b])
        block[b] <= 7'd0;
      else
        block[b] <= pick({28'd0, part[b]}, {4'd0, part_select[b]});
    end
  end

  always @(posedge clk or negedge reset_n[OUTPUT_RESET]) begin
    if (!reset_n[OUTPUT_RESET])
      block_sign <= 1'b0;
    else
      block_sign <= part_sign;
  end

  // OR of the blocks and output register
  logic [6:0] magnitude;

  always_comb begin
    magnitude = 7'd0;
    for (int b = 0; b < BLOCKS; b++)
      magnitude |= block[b];
  end

  always @(posedge clk or negedge reset_n[OUTPUT_RESET]) begin
    if (!reset_n[OUTPUT_RESET])
      code <= 8'd0;
    else
      code <= {block_sign, magnitude};
  end

endmodule

`default_nettype wire
