// Writes the decoder's table as SPICE parameters for the chain benches.
// ctlmaskK holds bit K of CTL for codes 0 to 27 (bit c of the mask is code c).

`timescale 1ns / 1ps

module ctl_table;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [4:0]  code = 5'd0;
  logic [19:0] ctl;
  logic [27:0] mask [20];

  nakiva_dec dut (.CLK(clk), .RST_N(rst_n), .CODE(code), .CTL(ctl));

  always #5 clk = ~clk;

  // planned gains in tenths of a dB
  function automatic int stage_gain(input logic [3:0] lines);
    return (lines[3] ? 175 : -5) + 30 * (lines[0] + lines[1] + lines[2]);
  endfunction

  function automatic int tap_gain(input logic [3:0] lines);
    if ($countones(lines) != 1) $fatal(1, "attenuator lines %b are not one-hot", lines);
    return -15 - 60 * $clog2(lines);
  endfunction

  // The table is checked before it is written. Every code must give -6 + 3 x code dB with
  // the planned block gains, and S1 may run at h = 1 only at r = 3, where its full output
  // swing is a small share of its tail current.
  task automatic check_plan(input int c, input logic [19:0] lines);
    int gain;
    gain = stage_gain(lines[3:0]) + tap_gain(lines[15:12]) + stage_gain(lines[7:4])
         + tap_gain(lines[19:16]) + stage_gain(lines[11:8]) - 15;
    if (gain != -60 + 30 * c)
      $fatal(1, "code %0d plans %0d tenths of a dB, not %0d", c, gain, -60 + 30 * c);
    if (lines[3] && lines[2:0] != 3'b111)
      $fatal(1, "code %0d runs S1 at h = 1 below r = 3", c);
  endtask

  initial begin
    #12 rst_n = 1'b1;
    for (int c = 0; c < 28; c++) begin
      code = 5'(c);
      repeat (2) @(posedge clk);
      #1;
      if ($isunknown(ctl)) $fatal(1, "CTL unknown at code %0d", c);
      check_plan(c, ctl);
      for (int k = 0; k < 20; k++) mask[k][c] = ctl[k];
    end

    $display("* decoder table, written by tb/ctl_table.sv from rtl/nakiva_dec.sv");
    for (int k = 0; k < 20; k++) begin
      $display(".param ctlmask%0d = %0d", k, mask[k]);
    end
    $finish;
  end
endmodule
