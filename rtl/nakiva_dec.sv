// Gain-code decoder of the NAKIVA VGA.
// CODE is registered on the rising edge of CLK, codes 28 to 31 are clamped to 27, and the
// code is mapped to the blocks' settings, taking gain out of the back of the chain first.
// Below code 9, S1 drops its degeneration step while it still sits at r = 3, and A1 and S2
// take the next steps, so S1 never carries the full swing at h = 1 and r = 0.
// CTL is registered again, so every switch line moves on the same clock edge.
// RST_N is asynchronous and selects code 0.

`timescale 1ns / 1ps

module nakiva_dec (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [4:0]  CODE,
    output logic [19:0] CTL
);

  localparam logic [4:0] TOP = 5'd27;

  logic [4:0] code_q;

  // one stage's lines: thermometer r, then h
  function automatic logic [3:0] stage_lines(input logic h, input logic [1:0] r);
    return {h, r == 2'd3, r >= 2'd2, r >= 2'd1};
  endfunction

  // one attenuator's lines: one-hot tap
  function automatic logic [3:0] tap_lines(input logic [1:0] tap);
    return 4'b0001 << tap;
  endfunction

  function automatic logic [1:0] half_capped(input logic [4:0] steps);
    return (steps >> 1) > 5'd3 ? 2'd3 : steps[2:1];
  endfunction

  function automatic logic [19:0] map(input logic [4:0] code);
    logic       h1;
    logic [1:0] r1, r2, r3, a1, a2;
    logic [4:0] d, s;

    h1 = 1'b1;
    r1 = 2'd3;
    r2 = 2'd3;
    r3 = 2'd3;
    a1 = 2'd0;
    a2 = 2'd0;
    d  = TOP - code;
    s  = d - 5'd9;

    // codes 27 to 18: the back of the chain, S3 and A2
    if (code >= 5'd18) begin
      a2 = half_capped(d);
      r3 = 2'd3 - 2'(d - {2'b00, a2, 1'b0});

    // codes 17 to 9: S2 and A1
    end else if (code >= 5'd9) begin
      a2 = 2'd3;
      r3 = 2'd0;
      a1 = half_capped(s);
      r2 = 2'd3 - 2'(s - {2'b00, a1, 1'b0});

    // codes 8 to 0: S1 degeneration, then A1 and S2, then S1 load
    end else begin
      h1 = 1'b0;
      a1 = 2'd3;
      a2 = 2'd3;
      r3 = 2'd0;
      r2 = 2'd0;
      if (code >= 5'd6) begin
        a1 = 2'd2;
        r2 = 2'(code - 5'd5);
      end else if (code >= 5'd3) begin
        r2 = 2'(code - 5'd3);
      end else begin
        r1 = code[1:0];
      end
    end

    return {tap_lines(a2), tap_lines(a1), stage_lines(1'b1, r3), stage_lines(1'b1, r2), stage_lines(h1, r1)};
  endfunction

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      code_q <= 5'd0;
      CTL    <= map(5'd0);
    end else begin
      code_q <= CODE > TOP ? TOP : CODE;
      CTL    <= map(code_q);
    end
  end

endmodule
