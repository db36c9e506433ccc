// Sequencer reset test
`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int TABLE_BITS = 160;
  localparam int OUTPUTS = 11;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic load_en = 1'b0;
  logic load_data = 1'b0;
  wire ramp_reset, phi_sample, phi_zero, phi_ramp, track, arm, out_valid;
  wire [4:0] code;
  wire trip_n, hold;
  real vin = 1.0;
  real vout;

  sequencer dut (
      .clk, .rst_n, .load_en, .load_data, .ramp_reset, .phi_sample, .phi_zero, .phi_ramp,
      .track, .arm, .out_valid, .code
  );

  spiketime_model model (
      .ramp_reset, .phi_sample, .phi_zero, .phi_ramp, .track, .arm, .code,
      .trim_slope(6'd35), .trim_offset(4'd7), .vin, .trip_n, .hold, .vout
  );

  always #12.5 clk = !clk;

  // Frame position, the number of the coming clock edge
  int coming = 68;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) coming = 68;
    else coming = coming == 79 ? 0 : coming + 1;
  end

  // Unknown outputs
  string names[OUTPUTS] = '{"ramp_reset", "phi_sample", "phi_zero", "phi_ramp", "track", "arm",
                            "out_valid", "code", "trip_n", "hold", "vout"};
  int unknown_outputs = 0;
  int resets = 0;
  int stop_bits[4] = '{1, 80, 159, 160};

  function automatic logic [OUTPUTS-1:0] unknown_now();
    return {$isunknown(ramp_reset), $isunknown(phi_sample), $isunknown(phi_zero), $isunknown(phi_ramp),
            $isunknown(track), $isunknown(arm), $isunknown(out_valid), $isunknown(code),
            $isunknown(trip_n), $isunknown(hold), vout != vout};
  endfunction

  // Hold a reset for some clocks, then watch one frame after it
  // Each output that is X, Z or not a number at any negative edge in that
  // time counts once for this reset.
  task automatic watch_reset(input string cause, input int reset_clocks);
    logic [OUTPUTS-1:0] unknown = '0;
    string listed = "";
    rst_n = 1'b0;
    load_en = 1'b0;
    repeat (reset_clocks) begin
      @(negedge clk);
      unknown |= unknown_now();
    end
    rst_n = 1'b1;
    repeat (80) begin
      @(negedge clk);
      unknown |= unknown_now();
    end
    resets++;
    for (int index = 0; index < OUTPUTS; index++)
      if (unknown[OUTPUTS-1-index]) begin
        unknown_outputs++;
        listed = {listed, " ", names[index]};
      end
    if (unknown != '0) $display("UNKNOWN after reset %s:%s", cause, listed);
  endtask

  // Load a seeded table from the next clock
  // A load cut at stop_bit returns with load_en still high, after its last bit
  // has been clocked in.
  task automatic load_table(input int seed_value, input int stop_bit);
    int seed = seed_value;
    logic [4:0] entries[32];
    for (int index = 0; index < 32; index++) entries[index] = $unsigned($random(seed)) % 32;
    for (int bit_count = 0; bit_count < stop_bit; bit_count++) begin
      @(negedge clk);
      load_en = 1'b1;
      load_data = entries[bit_count / 5][4 - bit_count % 5];
    end
    @(negedge clk);
    if (stop_bit == TABLE_BITS) begin
      load_en = 1'b0;
      load_data = 1'b0;
    end
  endtask

  task automatic wait_clock(input int number);
    do @(negedge clk); while (coming != number);
  endtask

  initial begin
    // Power-up
    // The reset is low from time zero, which gives the asynchronous flops no
    // falling edge, so the first look is one clock into the reset.
    watch_reset("at power-up, no table", 4);
    $display("power-up reset watched");

    // Every clock of a running frame
    for (int number = 0; number < 80; number++) begin
      load_table(number + 1, TABLE_BITS);
      wait (out_valid === 1'b1);
      wait_clock(number);
      #3 watch_reset($sformatf("at clock %0d", number), 2);
      if (number % 20 == 19) $display("resets at clocks 0 to %0d watched", number);
    end

    // Resets in a load, and on the clock that ends one
    foreach (stop_bits[index]) begin
      load_table(100 + index, stop_bits[index]);
      watch_reset($sformatf("after bit %0d of a load", stop_bits[index]), 2);
      $display("reset after bit %0d of a load watched", stop_bits[index]);
    end

    $display("%0d resets watched", resets);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #10_000_000 $fatal(1, "reset test did not finish within 10 ms of simulated time");
  end

endmodule
