// Real-number model of the analog unit
`timescale 1ns / 1ps

module spiketime_model (
    input  logic       ramp_reset,
    input  logic       phi_sample,
    input  logic       phi_zero,
    input  logic       phi_ramp,
    input  logic       track,
    input  logic       arm,
    input  logic [4:0] code,
    input  logic [5:0] trim_slope,
    input  logic [3:0] trim_offset,
    input  real        vin,
    output logic       trip_n,
    output logic       hold,
    output real        vout
);

  // Parameters
  real vref_trim;        // V, bottom of the reset segment
  real vref_bottom;      // V, tap 0 and the buffer's vcm
  real vref_top;         // V, tap 31
  real slope;            // V/s at slope code 32
  real slope_step;       // V/s a slope code
  real ramp_start;       // V, ramp at t0 above vreset, slope code 32
  real ramp_lead;        // ns, time the ramp has risen at t0
  real delay_low;        // ns, ramp crossing to the trip_n fall at 0.8 V, offset included
  real delay_high;       // ns, the same at 1.2 V
  real open_delay;       // ns, latch set to the S2 opening
  real held_offset;      // V, held error at the 0.8 V tap (S2 injection, offset residue)
  real held_gain;        // V/V, held error per volt of tap above vcm (finite gain, coupling)
  real settle_residue;   // V/V, residue of a table step at settle_time
  real settle_time;      // ns, from the code step to the opening
  real settle_tau;       // ns, settling time constant beyond settle_time
  real droop_low;        // V/s at the 0.8 V tap
  real droop_high;       // V/s at the 1.2 V tap
  real coupling_low;     // V/V, held value per volt of table step after the opening, 0.8 V held
  real coupling_high;    // V/V, the same with 1.2 V held

  // Take the typical corner's block parameters at the 8.0 uA bias bound (model
  // bench at typical, nominal devices, schematic ramp, ladder and buffer,
  // extracted comparator and sampler), or the file named by +model_parameters.
  initial begin
    string path;
    vref_trim = 0.77;
    vref_bottom = 0.8;
    vref_top = 1.2;
    slope = 248591;
    slope_step = 708.25;
    ramp_start = 0.0191038;
    ramp_lead = 76.8483171;
    delay_low = 9.3605;
    delay_high = 9.405;
    open_delay = 0.4667;
    held_offset = 0.00155345;
    held_gain = 0.0026013125;
    settle_residue = -0.0003225;
    settle_time = 15.4667;
    settle_tau = 3.91048537;
    droop_low = 42;
    droop_high = 41;
    coupling_low = 2.6125e-05;
    coupling_high = 0.0073676875;
    if ($value$plusargs("model_parameters=%s", path)) load_parameters(path);
  end

  // Parameter file, one "name value" a line, SI units except times in ns
  task automatic load_parameters(input string path);
    integer file;
    integer count;
    string name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameters %s cannot be opened", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count == 2) set_parameter(name, value);
      else if (count > 0) $fatal(1, "model parameters %s: unreadable line after %s", path, name);
    end
    $fclose(file);
  endtask

  task automatic set_parameter(input string name, input real value);
    if (name == "vref_trim") vref_trim = value;
    else if (name == "vref_bottom") vref_bottom = value;
    else if (name == "vref_top") vref_top = value;
    else if (name == "slope") slope = value;
    else if (name == "slope_step") slope_step = value;
    else if (name == "ramp_start") ramp_start = value;
    else if (name == "ramp_lead") ramp_lead = value;
    else if (name == "delay_low") delay_low = value;
    else if (name == "delay_high") delay_high = value;
    else if (name == "open_delay") open_delay = value;
    else if (name == "held_offset") held_offset = value;
    else if (name == "held_gain") held_gain = value;
    else if (name == "settle_residue") settle_residue = value;
    else if (name == "settle_time") settle_time = value;
    else if (name == "settle_tau") settle_tau = value;
    else if (name == "droop_low") droop_low = value;
    else if (name == "droop_high") droop_high = value;
    else if (name == "coupling_low") coupling_low = value;
    else if (name == "coupling_high") coupling_high = value;
    else $fatal(1, "unknown model parameter %s", name);
  endtask

  // Ladder and ramp transfer
  function automatic real tap(input logic [4:0] entry);
    return vref_bottom + entry * (vref_top - vref_bottom) / 31.0;
  endfunction

  function automatic real reset_level(input logic [3:0] offset_code);
    return vref_trim + offset_code * (vref_bottom - vref_trim) / 15.0;
  endfunction

  // Slope law through the ramp runs at codes 32 and 40
  function automatic real ramp_slope(input logic [5:0] slope_code);
    return slope + (slope_code - 32.0) * slope_step;
  endfunction

  // Comparator delay, offset included, between its values at the two ends
  function automatic real comparator_delay(input real level);
    return delay_low + (delay_high - delay_low) * (level - vref_bottom) / (vref_top - vref_bottom);
  endfunction

  // Input sample
  real sampled;
  always @(negedge phi_sample) sampled = vin;

  // Ramp release and comparator trip
  // t0 is three clocks after the release. The ramp has risen for ramp_lead at
  // t0, so a slope code turns it about t0 - ramp_lead: at slope s it passes
  // vreset + ramp_start + (s - slope) ramp_lead + s (t - t0). trip_n falls
  // delay after the ramp passes the sampled input, and an input below the held
  // reset level trips as soon as the comparator compares.
  localparam real T0_AFTER_RELEASE = 75.0;

  real t_release;
  real t_compare;
  real t_trip;
  event trip_event;

  initial begin
    trip_n = 1'b1;
    t_release = -1.0;
    t_compare = 0.0;
  end

  always @(posedge phi_ramp) t_compare = $realtime;

  always @(negedge ramp_reset) begin
    real level;
    real t0;
    real s;
    real crossing;
    t_release = $realtime;
    t0 = t_release + T0_AFTER_RELEASE;
    level = reset_level(trim_offset);
    s = ramp_slope(trim_slope);
    crossing = t0 + (sampled - level - ramp_start - (s - slope) * ramp_lead * 1e-9) / s * 1e9;
    if (crossing < t_release) crossing = t_release;
    if (sampled < level) crossing = t_compare;
    t_trip = (crossing > t_compare ? crossing : t_compare) + comparator_delay(sampled);
    -> trip_event;
  end

  always @(trip_event) begin : trip_timer
    if (t_trip > $realtime) #(t_trip - $realtime);
    if (phi_ramp && !ramp_reset) trip_n = 1'b0;
  end

  always @(posedge ramp_reset or negedge phi_ramp) begin
    disable trip_timer;
    trip_n = 1'b1;
  end

  // Hold latch, clear dominant: set = !(arm & trip_n | track)
  logic set;
  logic latch;
  assign set = !(arm && trip_n) && !track;

  initial latch = 1'b0;

  always @* begin
    if (track) latch = 1'b0;
    else if (set) latch = 1'b1;
  end

  // Table step history
  real t_code;
  real tap_previous;
  real tap_present;

  initial begin
    t_code = 0.0;
    tap_present = 0.8;
    tap_previous = 0.8;
  end

  always @(code) begin
    tap_previous = tap_present;
    tap_present = tap(code);
    t_code = $realtime;
  end

  // Held value at the opening
  real t_open;
  real held;
  real open_tap;

  // The residue is read at settle_time after a step and decays with settle_tau
  function automatic real settling(input real step, input real since);
    real fraction;
    fraction = settle_residue * $exp(-(since - settle_time) / settle_tau);
    if (fraction > 1.0) fraction = 1.0;
    if (fraction < -1.0) fraction = -1.0;
    return step * fraction;
  endfunction

  function automatic real droop_rate(input real level);
    return droop_low + (droop_high - droop_low) * (level - vref_bottom) / (vref_top - vref_bottom);
  endfunction

  // The table keeps stepping after the opening, and part of each step reaches the held value
  function automatic real table_coupling(input real level);
    return coupling_low + (coupling_high - coupling_low) * (level - vref_bottom) / (vref_top - vref_bottom);
  endfunction

  initial begin
    hold = 1'b0;
    held = 0.8;
    open_tap = 0.8;
    t_open = 0.0;
  end

  always @(posedge latch) begin : opening
    real target;
    #(open_delay);
    if (latch) begin
      target = tap(code);
      open_tap = target;
      t_open = $realtime;
      held = target + held_offset + held_gain * (target - vref_bottom)
             - settling(target - tap_previous, t_open - t_code);
      hold = 1'b1;
    end
  end

  always @(negedge latch) begin
    disable opening;
    hold = 1'b0;
  end

  // Output: vcm in track through S2, the held value less droop once S3 closes
  initial vout = 0.8;

  always begin
    #1;
    if (hold) vout = held + droop_rate(held) * ($realtime - t_open) * 1e-9
                     + table_coupling(held) * (tap_present - open_tap);
    else vout = vref_bottom;
  end

endmodule
