// Sequencer and model bench
`timescale 1ns / 1ps

module logic_bench_tb;

  localparam int TABLE_BITS = 160;
  localparam real STEP = 0.4 / 32;
  localparam real TAP = 0.4 / 31;
  localparam real HELD_LIMIT = 6.0e-3;
  localparam int SHOWN_MISMATCHES = 3;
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
      .trim_slope(6'd35), .trim_offset(4'd7), .vin, .trip_n, .hold, .vout
  );

  always #12.5 clk = !clk;

  // Results
  // A check is one behaviour: one frame's phase sequence, one reset, one load
  // or one held value. The output comparisons of a frame or a reset are
  // gathered and counted once, and the first few mismatches are shown.
  int checks = 0;
  int failures = 0;

  function automatic void check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endfunction

  // Frame, reset and load comparisons are gathered apart
  localparam int FRAME = 0;
  localparam int RESET = 1;
  localparam int LOAD = 2;
  int comparisons[3] = '{0, 0, 0};
  int mismatches[3] = '{0, 0, 0};

  function automatic void compare(input int group, input bit pass, input string what);
    comparisons[group]++;
    if (!pass) begin
      mismatches[group]++;
      if (mismatches[group] <= SHOWN_MISMATCHES) $display("  mismatch at %0.1f ns: %s", $realtime, what);
    end
  endfunction

  int closed[3] = '{0, 0, 0};

  function automatic void close(input int group, input string what);
    closed[group]++;
    check(mismatches[group] == 0, $sformatf("%s: %0d of %0d comparisons missed", what, mismatches[group],
                                            comparisons[group]));
    comparisons[group] = 0;
    mismatches[group] = 0;
  endfunction

  // Loads under check
  logic [4:0] stimulus[32];
  int load_number = 0;
  bit load_waiting = 1'b0;
  bit load_frame = 1'b0;
  bit load_cut = 1'b0;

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
  int frame_start = 68;
  string reset_cause = "at power-up";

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

  function automatic void compare_outputs(input int group);
    string now = moment();
    compare(group, ramp_reset === expect_ramp_reset,
            $sformatf("ramp_reset is %b %s, expected %b", ramp_reset, now, expect_ramp_reset));
    compare(group, phi_sample === expect_phi_sample,
            $sformatf("phi_sample is %b %s, expected %b", phi_sample, now, expect_phi_sample));
    compare(group, phi_zero === expect_phi_zero,
            $sformatf("phi_zero is %b %s, expected %b", phi_zero, now, expect_phi_zero));
    compare(group, phi_ramp === expect_phi_ramp,
            $sformatf("phi_ramp is %b %s, expected %b", phi_ramp, now, expect_phi_ramp));
    compare(group, track === expect_track, $sformatf("track is %b %s, expected %b", track, now, expect_track));
    compare(group, arm === expect_arm, $sformatf("arm is %b %s, expected %b", arm, now, expect_arm));
    compare(group, out_valid === expect_out_valid,
            $sformatf("out_valid is %b %s, expected %b", out_valid, now, expect_out_valid));
    compare(group, code === expect_code, $sformatf("code is %0d %s, expected %0d", code, now, expect_code));
  endfunction

  // Outputs at each falling edge, into the frame or the reset that holds it
  always @(negedge clk) begin
    if (!rst_n) compare_outputs(RESET);
    else begin
      compare_outputs(FRAME);

      // Sampler controls, one change an edge
      // Reset forces track and arm low together, so the edge check skips the
      // half cycles that hold a reset.
      if (!reset_seen && (track !== track_before || arm !== arm_before))
        compare(FRAME, track === track_before || arm === arm_before,
                $sformatf("track and arm both changed on clock %0d, expected one change", last_edge));

      // No out_valid in a conversion that overlapped a load
      if (overlapped && last_edge >= 70 && last_edge <= 73)
        compare(FRAME, out_valid === 1'b0,
                $sformatf("out_valid is %b after clock %0d of a conversion that overlapped load_en, expected 0",
                          out_valid, last_edge));

      if (last_edge == 67) begin
        close(FRAME, $sformatf("frame from clock %0d to clock 67", frame_start));
        frame_start = 68;
      end
    end
    track_before = track;
    arm_before = arm;
    reset_seen = !rst_n;
  end

  // A reset ends the frame that it cuts, and is one check from its assertion to its release
  always @(negedge rst_n) begin
    if (comparisons[FRAME] > 0) close(FRAME, $sformatf("frame from clock %0d, cut by a reset", frame_start));
    if (load_waiting || load_frame) end_load_check();
    #1 compare_outputs(RESET);
  end

  always @(posedge rst_n) begin
    close(RESET, $sformatf("reset %s", reset_cause));
    frame_start = 68;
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
  real worst_edge_mv = 0.0;

  task automatic push_point(input real voltage, input int first_step, input int last_step);
    point_vin.push_back(voltage);
    point_first.push_back(first_step);
    point_last.push_back(last_step);
  endtask

  // A held value passes within 6 mV of its entry's tap. Near a step edge it
  // must sit within 6 mV of one of the two neighbouring entries' taps, which
  // are 12.9 mV apart or equal, and never between them.
  function automatic void check_point();
    real first_error = vout - tap(point_first_step);
    real last_error = vout - tap(point_last_step);
    real nearest;
    if (first_error < 0.0) first_error = -first_error;
    if (last_error < 0.0) last_error = -last_error;
    nearest = first_error < last_error ? first_error : last_error;
    points_checked++;
    if (point_first_step == point_last_step) begin
      if (nearest * 1e3 > worst_centre_mv) worst_centre_mv = nearest * 1e3;
      check(nearest <= HELD_LIMIT,
            $sformatf("held %.4f V for vin %.4f V, expected %.4f V (entry %0d of step %0d) within 6 mV",
                      vout, vin, tap(point_first_step), entry(point_first_step), point_first_step));
    end else begin
      if (nearest * 1e3 > worst_edge_mv) worst_edge_mv = nearest * 1e3;
      check(nearest <= HELD_LIMIT,
            $sformatf("held %.4f V for vin %.4f V, expected %.4f V or %.4f V (steps %0d and %0d) within 6 mV",
                      vout, vin, tap(point_first_step), tap(point_last_step), point_first_step,
                      point_last_step));
    end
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

  // Loads
  // A complete load is one check: the first clean frame after it holds the
  // loaded entries, taken from the stimulus, at every edge, and raises
  // out_valid at clocks 70 to 73. A load cut by a reset is one check too:
  // out_valid stays low until the next load.
  function automatic logic [4:0] stimulus_entry(input int edge_number);
    if (edge_number < 64) return stimulus[edge_number / 2];
    if (edge_number < 75) return stimulus[31];
    return stimulus[0];
  endfunction

  always @(negedge clk) begin
    if (load_cut && rst_n)
      compare(LOAD, out_valid === 1'b0,
              $sformatf("out_valid is %b after clock %0d, after a load cut by a reset, expected 0", out_valid,
                        last_edge));
    if (load_waiting && rst_n && last_edge == 75 && clean) begin
      load_waiting = 1'b0;
      load_frame = 1'b1;
    end
    if (load_frame) begin
      compare(LOAD, code === stimulus_entry(last_edge),
              $sformatf("code is %0d after clock %0d, expected entry %0d of table %0d", code, last_edge,
                        stimulus_entry(last_edge), load_number));
      compare(LOAD, out_valid === (last_edge >= 70 && last_edge <= 73),
              $sformatf("out_valid is %b after clock %0d of the first frame of table %0d", out_valid, last_edge,
                        load_number));
      if (last_edge == 74) begin
        close(LOAD, $sformatf("load of table %0d, first frame after it", load_number));
        load_frame = 1'b0;
      end
    end
  end

  // End a load check that is still open before another load or at the end of the run
  function automatic void end_load_check();
    if (load_cut) close(LOAD, $sformatf("load of table %0d, cut by a reset", load_number));
    else if (load_waiting || load_frame) begin
      compare(LOAD, 1'b0, $sformatf("no complete clean frame after the load of table %0d", load_number));
      close(LOAD, $sformatf("load of table %0d, first frame after it", load_number));
    end
    load_cut = 1'b0;
    load_waiting = 1'b0;
    load_frame = 1'b0;
  endfunction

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
    end_load_check();
    $display("loading table %0d from clock %0d at %0.1f ns", seed_value, start, $realtime);
    for (int bit_count = 0; bit_count < TABLE_BITS; bit_count++) begin
      if (bit_count == reset_bit) begin
        reset_cause = $sformatf("at bit %0d of the load of table %0d", reset_bit, seed_value);
        #3 rst_n = 1'b0;
      end
      if (bit_count == reset_bit + 2) rst_n = 1'b1;
      load_en = 1'b1;
      load_data = entries[bit_count / 5][4 - bit_count % 5];
      @(negedge clk);
    end
    load_en = 1'b0;
    load_data = 1'b0;
    for (int index = 0; index < 32; index++) stimulus[index] = entries[index];
    load_number = seed_value;
    if (reset_bit >= 0) load_cut = 1'b1;
    else load_waiting = 1'b1;
  endtask

  task automatic reset_at(input int number);
    wait_clock(number);
    reset_cause = $sformatf("at clock %0d", number);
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

    end_load_check();
    $display("worst held error of step centres %.3f mV, of points near a step edge %.3f mV", worst_centre_mv,
             worst_edge_mv);
    $display("checks: %0d frames, %0d resets, %0d loads, %0d held values", closed[FRAME], closed[RESET],
             closed[LOAD], points_checked);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #20_000_000 $fatal(1, "logic bench did not finish within 20 ms of simulated time");
  end

endmodule
