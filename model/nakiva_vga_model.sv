// The NAKIVA IP for a chip simulation: the decoder driving the chain's real-number model.

`timescale 1ns / 1ps

module nakiva_vga_model #(
    parameter        TABLE = "model/tables/tt.tab",
    parameter bit    NOISE = 1'b0,
    parameter int    SEED  = 1
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [4:0] CODE,
    input  real        INP,
    input  real        INN,
    output real        OUTP,
    output real        OUTN
);

  logic [19:0] ctl;

  nakiva_dec decoder (.CLK(CLK), .RST_N(RST_N), .CODE(CODE), .CTL(ctl));

  nakiva_model #(.TABLE(TABLE), .NOISE(NOISE), .SEED(SEED)) chain (
      .inp(INP), .inn(INN), .ctl(ctl), .outp(OUTP), .outn(OUTN)
  );

endmodule
