// Sequencer and model bench
`timescale 1ns / 1ps

module logic_bench_tb;

  localparam int TABLE_BITS = 160;
  localparam real STEP = 0.4 / 32;
  localparam real TAP = 0.4 / 31;
  localparam real HELD_LIMIT = 6.45e-3;
  localparam real EDGE_OFFSET = 0.6e-3;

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
      .trim_slope(6'd37), .trim_offset(4'd7), .vin, .trip_n, .hold, .vout
  );

  always #12.5 clk = !clk;

  // Results
  int checks = 0;
  int failures = 0;

  function automatic void check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endfunction

  // Reference frame
  // Reset enters the frame at clock 68, with the ramp in reset and the hold
  // latch forced, and a reset clears the loaded table.
  int coming = 68;
  bit clean = 1'b0;
  bit overlapped = 1'b0;
  bit load_before = 1'b0;
  int load_run = 0;
  logic [TABLE_BITS-1:0] shifted = '0;
  bit loaded;
  bit clean_next;
  logic expect_ramp_reset = 1'b1;
  logic expect_phi_sample = 1'b0;
  logic expect_phi_zero = 1'b0;
  logic expect_phi_ramp = 1'b0;
  logic expect_track = 1'b0;
  logic expect_arm = 1'b0;
  logic expect_out_valid = 1'b0;
  logic [4:0] expect_code = 5'd0;
  int last_edge = 68;
  bit reset_seen = 1'b1;

  function automatic logic [4:0] entry(input int index);
    return shifted[TABLE_BITS-1-5*index-:5];
  endfunction

  function automatic real tap(input int index);
    return 0.8 + entry(index) * TAP;
  endfunction

  function automatic logic [4:0] frame_entry(input int edge_number);
    if (edge_number < 64) return entry(edge_number / 2);
    if (edge_number < 75) return entry(31);
    return entry(0);
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      coming = 68;
      clean = 1'b0;
      overlapped = 1'b0;
      load_before = 1'b0;
      load_run = 0;
      expect_ramp_reset = 1'b1;
      expect_phi_sample = 1'b0;
      expect_phi_zero = 1'b0;
      expect_phi_ramp = 1'b0;
      expect_track = 1'b0;
      expect_arm = 1'b0;
      expect_out_valid = 1'b0;
      expect_code = 5'd0;
      reset_seen = 1'b1;
    end else begin
      if (coming == 74) conversion_end();

      // A complete load is exactly 160 bits, marked once load_en has fallen
      loaded = !load_before && load_run == TABLE_BITS;
      clean_next = (coming == 75 || clean) && !load_en && loaded;
      overlapped = (coming == 75 ? 1'b0 : overlapped) || load_en;

      expect_ramp_reset = coming >= 68 && coming <= 76;
      expect_phi_sample = coming >= 69 && coming <= 72;
      expect_phi_zero = coming >= 69 && coming <= 71;
      expect_phi_ramp = !(coming >= 68 && coming <= 73);
      expect_track = coming >= 75 && coming <= 77;
      expect_arm = !(coming >= 68 && coming <= 76);
      expect_out_valid = coming >= 70 && coming <= 73 && clean_next;
      expect_code = clean_next ? frame_entry(coming) : 5'd0;

      if (load_en) begin
        shifted = {shifted[TABLE_BITS-2:0], load_data};
        load_run = load_before ? load_run + 1 : 1;
      end
      load_before = load_en;
      clean = clean_next;
      last_edge = coming;
      coming = coming == 79 ? 0 : coming + 1;
    end
  end

  // Outputs after each edge
  logic track_before = 1'b0;
  logic arm_before = 1'b0;

  function automatic string moment();
    if (!rst_n) return "in reset";
    return $sformatf("after clock %0d", last_edge);
  endfunction

  function automatic void check_output(input string name, input logic [4:0] actual, input logic [4:0] expected);
    check(actual === expected, $sformatf("%s is %0d %s, expected %0d", name, actual, moment(), expected));
  endfunction

  always @(negedge clk) begin
    check_output("ramp_reset", ramp_reset, expect_ramp_reset);
    check_output("phi_sample", phi_sample, expect_phi_sample);
    check_output("phi_zero", phi_zero, expect_phi_zero);
    check_output("phi_ramp", phi_ramp, expect_phi_ramp);
    check_output("track", track, expect_track);
    check_output("arm", arm, expect_arm);
    check_output("out_valid", out_valid, expect_out_valid);
    check_output("code", code, expect_code);

    // Sampler controls, one change an edge
    // Reset forces track and arm low together, so the edge check skips the
    // half cycles that hold a reset.
    if (rst_n && !reset_seen && (track !== track_before || arm !== arm_before))
      check(track === track_before || arm === arm_before,
            $sformatf("track and arm both changed on clock %0d, expected one change", last_edge));

    // No out_valid in a conversion that overlapped a load
    if (rst_n && overlapped && last_edge >= 70 && last_edge <= 73)
      check(out_valid === 1'b0,
            $sformatf("out_valid is %b after clock %0d of a conversion that overlapped load_en, expected 0",
                      out_valid, last_edge));

    track_before = track;
    arm_before = arm;
    reset_seen = !rst_n;
  end

  // Input points
  // Each point holds vin from clock 74 for two frames, through one sampling
  // window and the ramp after it, and is checked at the second clock 74. A
  // point whose conversion is not clean keeps its vin until a clean one.
  real point_vin[$];
  int point_first[$];
  int point_last[$];
  bit point_active = 1'b0;
  int point_frames = 0;
  int point_first_step;
  int point_last_step;
  int points_checked = 0;
  real worst_centre_mv = 0.0;

  task automatic push_point(input real voltage, input int first_step, input int last_step);
    point_vin.push_back(voltage);
    point_first.push_back(first_step);
    point_last.push_back(last_step);
  endtask

  function automatic void check_point();
    bit pass = 1'b0;
    real error;
    real best = 1.0;
    for (int step = point_first_step; step <= point_last_step; step++) begin
      error = vout - tap(step);
      if (error < 0.0) error = -error;
      if (error < best) best = error;
    end
    pass = best <= HELD_LIMIT;

    // Near a step edge the switch can open while the tap still moves from one
    // entry to the next, so any value between the two taps is right there.
    if (point_first_step != point_last_step) begin
      real low = tap(point_first_step);
      real high = tap(point_last_step);
      if (low > high) begin
        low = tap(point_last_step);
        high = tap(point_first_step);
      end
      pass = vout >= low - HELD_LIMIT && vout <= high + HELD_LIMIT;
    end
    if (point_first_step == point_last_step && best * 1e3 > worst_centre_mv) worst_centre_mv = best * 1e3;
    points_checked++;
    if (point_first_step == point_last_step)
      check(pass, $sformatf("held %.4f V for vin %.4f V, expected %.4f V (entry %0d of step %0d) within 6.45 mV",
                            vout, vin, tap(point_first_step), entry(point_first_step), point_first_step));
    else
      check(pass, $sformatf("held %.4f V for vin %.4f V, expected %.4f V to %.4f V (steps %0d and %0d) within 6.45 mV",
                            vout, vin, tap(point_first_step), tap(point_last_step), point_first_step,
                            point_last_step));
  endfunction

  function automatic void conversion_end();
    if (point_active) begin
      point_frames++;
      if (point_frames >= 2 && expect_out_valid) begin
        check_point();
        point_active = 1'b0;
      end
    end
    if (!point_active && point_vin.size() > 0) begin
      vin = point_vin.pop_front();
      point_first_step = point_first.pop_front();
      point_last_step = point_last.pop_front();
      point_active = 1'b1;
      point_frames = 0;
    end
  endfunction

  task automatic push_every_point();
    for (int step = 0; step < 32; step++) push_point(0.8 + (step + 0.5) * STEP, step, step);
    for (int step = 1; step < 32; step++) begin
      push_point(0.8 + step * STEP - EDGE_OFFSET, step - 1, step);
      push_point(0.8 + step * STEP + EDGE_OFFSET, step - 1, step);
    end
    push_point(0.8 - EDGE_OFFSET, 0, 0);
    push_point(0.75, 0, 0);
    push_point(0.70, 0, 0);
    push_point(1.2 + EDGE_OFFSET, 31, 31);
    push_point(1.25, 31, 31);
    push_point(1.30, 31, 31);
  endtask

  task automatic push_centres(input int count, inout int seed);
    int step;
    for (int index = 0; index < count; index++) begin
      step = $unsigned($random(seed)) % 32;
      push_point(0.8 + (step + 0.5) * STEP, step, step);
    end
  endtask

  task automatic finish_points(input string what);
    int first_count;
    first_count = points_checked;
    while (point_active || point_vin.size() > 0) @(negedge clk);
    $display("%s: %0d points checked", what, points_checked - first_count);
  endtask

  // Stimulus
  task automatic wait_clock(input int number);
    do @(negedge clk); while (coming != number);
  endtask

  task automatic wait_frames(input int count);
    repeat (80 * count) @(negedge clk);
  endtask

  // Shift a seeded table in, entry 0 and MSB first, from clock start
  // Entries run from 1 to 31, so that the code 0 of a frame that is not clean
  // differs from every entry. A reset can be pulsed for two clocks from bit
  // reset_bit, with the rest of the load driven as if the source had not seen it.
  task automatic load_table(input int seed_value, input int start, input int reset_bit);
    logic [4:0] entries[32];
    int seed = seed_value;
    for (int index = 0; index < 32; index++) entries[index] = 1 + $unsigned($random(seed)) % 31;
    wait_clock(start);
    $display("loading table %0d from clock %0d at %0.1f ns", seed_value, start, $realtime);
    for (int bit_count = 0; bit_count < TABLE_BITS; bit_count++) begin
      if (bit_count == reset_bit) #3 rst_n = 1'b0;
      if (bit_count == reset_bit + 2) rst_n = 1'b1;
      load_en = 1'b1;
      load_data = entries[bit_count / 5][4 - bit_count % 5];
      @(negedge clk);
    end
    load_en = 1'b0;
    load_data = 1'b0;
  endtask

  task automatic reset_at(input int number);
    wait_clock(number);
    #3 rst_n = 1'b0;
    $display("reset at clock %0d, %0.1f ns", number, $realtime);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
  endtask

  int seed = 5;
  int starts[6] = '{0, 40, 69, 72, 74, 75};
  int resets[5] = '{5, 30, 66, 71, 76};

  initial begin
    // Power-up with no table
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    $display("reset released at %0.1f ns", $realtime);
    push_centres(3, seed);
    wait_frames(6);

    // Every point of a first table
    load_table(1, 10, -1);
    finish_points("power-up points");
    push_every_point();
    finish_points("table 1, every point");

    // Loads raised during running conversions
    for (int index = 0; index < 6; index++) begin
      push_centres(6, seed);
      wait_frames(3);
      load_table(2 + index, starts[index], -1);
      push_centres(6, seed);
      finish_points($sformatf("load from clock %0d", starts[index]));
    end
    push_every_point();
    finish_points("table 7, every point");

    // Reset in the middle of a load, the rest of the load still driven
    push_centres(4, seed);
    load_table(8, 20, 80);
    wait_frames(4);
    load_table(9, 50, -1);
    push_every_point();
    finish_points("table 9 after a reset during a load, every point");

    // Reset in the middle of conversions
    for (int index = 0; index < 5; index++) begin
      push_centres(6, seed);
      wait_frames(2);
      reset_at(resets[index]);
      wait_frames(1);
      load_table(10 + index, 3 + 15 * index, -1);
      push_centres(4, seed);
      finish_points($sformatf("reset at clock %0d", resets[index]));
    end

    $display("worst held error of step centres %.3f mV over the run", worst_centre_mv);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #20_000_000 $fatal(1, "logic bench did not finish within 20 ms of simulated time");
  end

endmodule
