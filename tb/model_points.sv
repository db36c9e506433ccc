// Model conversions for the model bench
`timescale 1ns / 1ps

module model_points;

  localparam real PERIOD = 25.0;
  localparam int MAX_INPUTS = 64;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic load_en = 1'b0;
  logic load_data = 1'b0;
  logic ramp_reset, phi_sample, phi_zero, phi_ramp, track, arm, out_valid;
  logic [4:0] code;
  logic [5:0] trim_slope;
  logic [3:0] trim_offset;
  logic trip_n, hold;
  real vin;
  real vout;

  sequencer frame_sequencer (.*);

  spiketime_model unit_model (.*);

  always #(PERIOD / 2) clk = !clk;

  // Options
  string input_path;
  string table_path;
  integer offset_code;
  integer slope_code;
  real inputs[MAX_INPUTS];
  integer input_count;
  logic [4:0] entries[32];
  logic have_table;

  task automatic read_inputs(input string path);
    integer file;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "inputs %s cannot be opened", path);
    input_count = 0;
    while ($fscanf(file, "%f\n", value) == 1) begin
      if (input_count == MAX_INPUTS) $fatal(1, "more than %0d inputs in %s", MAX_INPUTS, path);
      inputs[input_count] = value;
      input_count++;
    end
    if (!$feof(file)) $fatal(1, "inputs %s: unreadable line after %0d values", path, input_count);
    $fclose(file);
    if (input_count == 0) $fatal(1, "no inputs in %s", path);
  endtask

  task automatic read_table(input string path);
    integer file;
    integer value;
    integer count;
    string line;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "table %s cannot be opened", path);
    count = 0;
    while ($fgets(line, file)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%d", value) != 1) $fatal(1, "table %s: unreadable line %s", path, line);
      if (count == 32 || value < 0 || value > 31) $fatal(1, "table %s: bad entry %0d", path, value);
      entries[count] = value[4:0];
      count++;
    end
    if (count != 32) $fatal(1, "table %s holds %0d entries, not 32", path, count);
    $fclose(file);
  endtask

  initial begin
    if (!$value$plusargs("inputs=%s", input_path)) $fatal(1, "+inputs=FILE is missing");
    if (!$value$plusargs("offset=%d", offset_code)) $fatal(1, "+offset=CODE is missing");
    if (!$value$plusargs("slope=%d", slope_code)) $fatal(1, "+slope=CODE is missing");
    have_table = $value$plusargs("table=%s", table_path);
    if (have_table) read_table(table_path);
    read_inputs(input_path);
  end

  assign trim_offset = offset_code[3:0];
  assign trim_slope = slope_code[5:0];

  // Reset, then load the table, entry 0 and MSB first
  logic inputs_running = 1'b0;

  initial begin
    vin = 0.8;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    if (have_table) begin
      for (int entry = 0; entry < 32; entry++) begin
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
          load_en = 1'b1;
          load_data = entries[entry][bit_index];
          @(negedge clk);
        end
      end
      load_en = 1'b0;
      load_data = 1'b0;
    end
    inputs_running = 1'b1;
  end

  // Present each input over one sampling phase
  integer next_input = 0;
  integer input_tag = -1;
  integer sampled_tag = -1;
  integer conversion_tag = -1;
  integer printed = 0;

  always @(posedge phi_sample) begin
    if (inputs_running && next_input < input_count) begin
      vin = inputs[next_input];
      input_tag = next_input;
      next_input++;
    end else begin
      input_tag = -1;
    end
  end

  always @(negedge phi_sample) sampled_tag = input_tag;

  // Follow each conversion from its ramp release to clock 74
  real t0;
  real t_open;
  real held;
  integer open_code;
  logic valid;

  always @(negedge ramp_reset) begin
    conversion_tag = sampled_tag;
    t0 = $realtime + 3 * PERIOD;
    t_open = -1.0;
  end

  always @(posedge hold) begin
    t_open = $realtime;
    open_code = code;
  end

  always @(negedge clk) if (phi_ramp == 1'b0) valid = out_valid;

  always @(posedge phi_ramp) begin
    if (conversion_tag >= 0) begin
      #0.01;
      $display("conversion %0d vin %.6f t0 %.4f open %.4f code %0d held %.7f valid %0d",
               conversion_tag, inputs[conversion_tag], t0, t_open, open_code, vout, valid);
      printed++;
      if (printed == input_count) $finish;
    end
  end

  // Stop a run that never converts
  initial begin
    #1;
    #(PERIOD * 80 * (input_count + 8) + 20000.0);
    $fatal(1, "only %0d of %0d conversions after %0t", printed, input_count, $time);
  end

endmodule
