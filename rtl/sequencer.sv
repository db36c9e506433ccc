// Frame sequencer
`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load_en,
    input  logic       load_data,
    output logic       ramp_reset,
    output logic       phi_sample,
    output logic       phi_zero,
    output logic       phi_ramp,
    output logic       track,
    output logic       arm,
    output logic       out_valid,
    output logic [4:0] code
);

  localparam int FRAME_CLOCKS = 80;
  localparam int ENTRIES = 32;
  localparam int ROW_ENTRIES = 4;
  localparam int ROW_BITS = ROW_ENTRIES * 5;
  localparam int TABLE_BITS = ENTRIES * 5;

  // The frame count holds the number of the coming clock edge, so every
  // output and the table read decode registered bits and no incrementer.
  logic [6:0] count;
  logic [TABLE_BITS-1:0] table_bits;
  logic [7:0] bits_loaded;
  logic load_seen;
  logic loaded;
  logic dirty;
  logic next_dirty;
  logic table_enable;
  logic table_clock;
  logic [2:0] row_select;
  logic row_load;
  logic row_enable;
  logic row_clock;
  logic [ROW_BITS-1:0] row;
  logic [1:0] column;
  logic [4:0] entry;

  // Gate the table clock
  // The enable is latched while clk is low, so the gated clock never glitches.
  // The clock also runs during reset, so that the bit count is cleared by a
  // clock edge in simulation even when rst_n starts low without an edge.
  always_latch begin
    if (!clk) table_enable = load_en;
  end

  assign table_clock = clk & (table_enable | !rst_n);

  // Shift in the table, entry 0 and MSB first
  always_ff @(posedge table_clock) begin
    table_bits <= {table_bits[TABLE_BITS-2:0], load_data};
  end

  // Count the bits of this load on the gated clock
  always_ff @(posedge table_clock or negedge rst_n) begin
    if (!rst_n) bits_loaded <= '0;
    else if (!load_seen) bits_loaded <= 8'd1;
    else if (bits_loaded != 8'hff) bits_loaded <= bits_loaded + 8'd1;
  end

  // Mark a complete load one clock after load_en falls
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) load_seen <= 1'b0;
    else load_seen <= load_en;
  end

  assign loaded = !load_seen && (bits_loaded == TABLE_BITS);

  // Read the table a row of four entries at a time
  // Rows 1 to 7 are loaded at clocks 7 to 55, each on the edge that takes the
  // last entry of the row before, and row 0 at clock 74, so the wide
  // multiplexer switches once every eight clocks.
  assign row_load = (count == 7'd74) || (count < 7'd56 && count[2:0] == 3'd7);

  always_latch begin
    if (!clk) row_enable = row_load;
  end

  assign row_clock = clk & (row_enable | !rst_n);

  // Step the row number on its own clock, ready long before the next load
  always_ff @(posedge row_clock or negedge rst_n) begin
    if (!rst_n) row_select <= '0;
    else row_select <= row_select + 3'd1;
  end

  always_ff @(posedge row_clock) begin
    row <= table_bits[TABLE_BITS-1-ROW_BITS*row_select -: ROW_BITS];
  end

  // Pick the entry within the row
  always_comb begin
    if (count < 7'd64) column = count[2:1];
    else if (count < 7'd75) column = 2'd3;
    else column = 2'd0;
    entry = row[ROW_BITS-1-5*column -: 5];
  end

  // Track loads over one conversion, clock 75 to the next clock 74
  always_comb begin
    if (count == 7'd75) next_dirty = load_en || !loaded;
    else next_dirty = dirty || load_en || !loaded;
  end

  // Step the frame and register every output
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= 7'd68;
      dirty <= 1'b1;
      ramp_reset <= 1'b1;
      phi_sample <= 1'b0;
      phi_zero <= 1'b0;
      phi_ramp <= 1'b0;
      track <= 1'b0;
      arm <= 1'b0;
      out_valid <= 1'b0;
      code <= '0;
    end else begin
      count <= (count == FRAME_CLOCKS - 1) ? 7'd0 : count + 7'd1;
      dirty <= next_dirty;
      ramp_reset <= (count >= 68) && (count <= 76);
      phi_sample <= (count >= 69) && (count <= 72);
      phi_zero <= (count >= 69) && (count <= 71);
      phi_ramp <= !((count >= 68) && (count <= 73));
      track <= (count >= 75) && (count <= 77);
      arm <= !((count >= 68) && (count <= 76));
      out_valid <= (count >= 70) && (count <= 73) && !next_dirty;
      code <= next_dirty ? 5'd0 : entry;
    end
  end

endmodule
