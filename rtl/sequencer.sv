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
  localparam int TABLE_BITS = ENTRIES * 5;

  logic [6:0] count;
  logic [6:0] next_count;
  logic [TABLE_BITS-1:0] table_bits;
  logic [7:0] bits_loaded;
  logic loaded;
  logic load_seen;
  logic dirty;
  logic next_dirty;
  logic table_enable;
  logic table_clock;

  assign next_count = (count == FRAME_CLOCKS - 1) ? 7'd0 : count + 7'd1;

  // Gate the table clock
  // The enable is latched while clk is low, so the gated clock never glitches.
  always_latch begin
    if (!clk) table_enable = load_en;
  end

  assign table_clock = clk & table_enable;

  // Shift in the table, entry 0 and MSB first
  always_ff @(posedge table_clock) begin
    table_bits <= {table_bits[TABLE_BITS-2:0], load_data};
  end

  function automatic logic [4:0] entry(input int index);
    return table_bits[TABLE_BITS-1-5*index -: 5];
  endfunction

  // Count bits and mark a complete load
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bits_loaded <= '0;
      loaded <= 1'b0;
    end else if (load_en) begin
      if (bits_loaded != 8'hff) bits_loaded <= bits_loaded + 8'd1;
      loaded <= 1'b0;
    end else if (bits_loaded != 0) begin
      loaded <= (bits_loaded == TABLE_BITS);
      bits_loaded <= '0;
    end
  end

  // Track loads over one conversion, clock 75 to the next clock 74
  always_comb begin
    if (next_count == 7'd75) next_dirty = load_en || !loaded;
    else next_dirty = dirty || load_en || !loaded;
  end

  // Step the frame and register every output
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= 7'd67;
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
      count <= next_count;
      dirty <= next_dirty;
      ramp_reset <= (next_count >= 68) && (next_count <= 76);
      phi_sample <= (next_count >= 69) && (next_count <= 72);
      phi_zero <= (next_count >= 69) && (next_count <= 71);
      phi_ramp <= !((next_count >= 68) && (next_count <= 73));
      track <= (next_count >= 75) && (next_count <= 77);
      arm <= !((next_count >= 68) && (next_count <= 76));
      out_valid <= (next_count >= 68) && (next_count <= 73) && !next_dirty;
      if (next_dirty) code <= '0;
      else if (next_count < 64) code <= entry(int'(next_count[6:1]));
      else if (next_count < 75) code <= entry(ENTRIES - 1);
      else code <= entry(0);
    end
  end

endmodule
