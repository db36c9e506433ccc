// Sequencer activity over one frame after a table load
`timescale 1ns / 1ps

module sequencer_activity_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic load_en = 1'b0;
  logic load_data = 1'b0;
  wire ramp_reset, phi_sample, phi_zero, phi_ramp, track, arm, out_valid;
  wire [4:0] code;
  logic [4:0] table_entries[32];
  string table_path;
  string vcd_path;

  sequencer dut (.*);

  always #12.5 clk = !clk;

  initial begin
    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "no +table= given");
    if (!$value$plusargs("vcd=%s", vcd_path)) $fatal(1, "no +vcd= given");
    $readmemh(table_path, table_entries);
    for (int index = 0; index < 32; index++)
      if ($isunknown(table_entries[index])) $fatal(1, "table entry %0d is unreadable", index);

    // Release reset in a low clock phase
    #40 rst_n = 1'b1;

    // Load entry 0 first, MSB first
    for (int index = 0; index < 32; index++)
      for (int bit_index = 4; bit_index >= 0; bit_index--) begin
        @(negedge clk);
        load_en = 1'b1;
        load_data = table_entries[index][bit_index];
      end
    @(negedge clk);
    load_en = 1'b0;
    load_data = 1'b0;

    // Wait for the first clean conversion, then record one frame
    wait (out_valid === 1'b1);
    @(posedge clk);
    $display("recording activity from %0t", $time);
    $dumpfile(vcd_path);
    $dumpvars(0, dut);
    repeat (80) @(posedge clk);
    $dumpoff;
    $display("recorded 80 clocks");
    $finish;
  end

  initial begin
    #100000 $fatal(1, "no valid frame within 100 us");
  end
endmodule
