// Reset test of nakiva_dec: CTL must be known once RST_N is low, whatever CLK and CODE do

`timescale 1ns / 1ps

module nakiva_reset_tb;
  logic        clk;
  logic        rst_n;
  logic [4:0]  code;
  logic [19:0] ctl;

  nakiva_dec dut (.CLK(clk), .RST_N(rst_n), .CODE(code), .CTL(ctl));

  function automatic int unknown_bits(input logic [19:0] lines);
    int count = 0;
    for (int k = 0; k < 20; k++)
      if (lines[k] === 1'bx || lines[k] === 1'bz) count++;
    return count;
  endfunction

  initial begin
    // every input unknown, then reset alone
    #10;
    $display("CTL before reset %b", ctl);
    rst_n = 1'b0;
    #10;
    $display("CTL in reset %b", ctl);
    $display("reset_unknowns = %0d", unknown_bits(ctl));

    // release with a running clock and a known code
    code = 5'd27;
    clk = 1'b0;
    repeat (4) #10 clk = ~clk;
    rst_n = 1'b1;
    repeat (8) #10 clk = ~clk;
    $display("CTL at code 27 %b", ctl);
    $display("release_unknowns = %0d", unknown_bits(ctl));
    $finish;
  end
endmodule
