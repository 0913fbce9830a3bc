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

  initial begin
    #12 rst_n = 1'b1;
    for (int c = 0; c < 28; c++) begin
      code = 5'(c);
      repeat (2) @(posedge clk);
      #1;
      if ($isunknown(ctl)) $fatal(1, "CTL unknown at code %0d", c);
      for (int k = 0; k < 20; k++) mask[k][c] = ctl[k];
    end

    $display("* decoder table, written by tb/ctl_table.sv from rtl/nakiva_dec.sv");
    for (int k = 0; k < 20; k++) begin
      $display(".param ctlmask%0d = %0d", k, mask[k]);
    end
    $finish;
  end
endmodule
