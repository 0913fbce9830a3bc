// Self-checking testbench of nakiva_dec, with the chain's real-number model on its CTL

`timescale 1ns / 1ps

module nakiva_dec_tb;
  localparam real CLOCK_PERIOD = 20.0;
  localparam real TONE_HZ = 5e5;
  localparam real SAMPLE_STEP = 5.0;
  localparam int SAMPLES_PER_PERIOD = 400;
  localparam int WINDOW_PERIODS = 20;
  localparam real SETTLE_NS = 40000.0;
  localparam real INPUT_CM = 1.65;
  localparam real OUTPUT_PEAK = 0.01;
  localparam real PI = 3.141592653589793;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [4:0]  code = 5'd0;
  logic [19:0] ctl;
  real         inp, inn, outp, outn;

  int failures = 0;

  nakiva_dec dut (.CLK(clk), .RST_N(rst_n), .CODE(code), .CTL(ctl));

  // The model keeps its default table, model/tables/tt.tab, so vvp must run from the
  // project's root.
  nakiva_model model (.inp(inp), .inn(inn), .ctl(ctl), .outp(outp), .outn(outn));

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %.1f ns: %s", $realtime, message);
  endtask

  // settings of each code, read from the decoder's mapping
  int h1 [28], r1 [28], a1 [28], r2 [28], a2 [28], r3 [28];

  task automatic plan(input int c, input int h1_c, r1_c, a1_c, r2_c, a2_c, r3_c);
    h1[c] = h1_c;
    r1[c] = r1_c;
    a1[c] = a1_c;
    r2[c] = r2_c;
    a2[c] = a2_c;
    r3[c] = r3_c;
  endtask

  initial begin
    //      code h1 r1 a1 r2 a2 r3
    plan(    0,  0, 0, 3, 0, 3, 0);
    plan(    1,  0, 1, 3, 0, 3, 0);
    plan(    2,  0, 2, 3, 0, 3, 0);
    plan(    3,  0, 3, 3, 0, 3, 0);
    plan(    4,  0, 3, 3, 1, 3, 0);
    plan(    5,  0, 3, 3, 2, 3, 0);
    plan(    6,  0, 3, 2, 1, 3, 0);
    plan(    7,  0, 3, 2, 2, 3, 0);
    plan(    8,  0, 3, 2, 3, 3, 0);
    plan(    9,  1, 3, 3, 0, 3, 0);
    plan(   10,  1, 3, 3, 1, 3, 0);
    plan(   11,  1, 3, 3, 2, 3, 0);
    plan(   12,  1, 3, 3, 3, 3, 0);
    plan(   13,  1, 3, 2, 2, 3, 0);
    plan(   14,  1, 3, 2, 3, 3, 0);
    plan(   15,  1, 3, 1, 2, 3, 0);
    plan(   16,  1, 3, 1, 3, 3, 0);
    plan(   17,  1, 3, 0, 2, 3, 0);
    plan(   18,  1, 3, 0, 3, 3, 0);
    plan(   19,  1, 3, 0, 3, 3, 1);
    plan(   20,  1, 3, 0, 3, 3, 2);
    plan(   21,  1, 3, 0, 3, 3, 3);
    plan(   22,  1, 3, 0, 3, 2, 2);
    plan(   23,  1, 3, 0, 3, 2, 3);
    plan(   24,  1, 3, 0, 3, 1, 2);
    plan(   25,  1, 3, 0, 3, 1, 3);
    plan(   26,  1, 3, 0, 3, 0, 2);
    plan(   27,  1, 3, 0, 3, 0, 3);
  end

  // planned gains in tenths of a dB
  function automatic int stage_tenths(input int h, input int r);
    return (h ? 175 : -5) + 30 * r;
  endfunction

  function automatic int tap_tenths(input int tap);
    return -15 - 60 * tap;
  endfunction

  task automatic check_plan();
    int tenths;
    for (int c = 0; c < 28; c++) begin
      tenths = stage_tenths(h1[c], r1[c]) + tap_tenths(a1[c]) + stage_tenths(1, r2[c])
             + tap_tenths(a2[c]) + stage_tenths(1, r3[c]) - 15;
      if (tenths != -60 + 30 * c)
        fail($sformatf("code %0d plans %0d tenths of a dB, not %0d", c, tenths, -60 + 30 * c));
      if (h1[c] && r1[c] != 3)
        fail($sformatf("code %0d runs S1 with h set and r at %0d", c, r1[c]));
    end
  endtask

  // expected CTL
  function automatic logic [3:0] stage_lines(input int h, input int r);
    return {1'(h), 3'b111 >> (3 - r)};
  endfunction

  function automatic logic [3:0] tap_lines(input int tap);
    return 4'b0001 << tap;
  endfunction

  function automatic logic [19:0] expected(input int c);
    int k;
    k = c > 27 ? 27 : c;
    return {tap_lines(a2[k]), tap_lines(a1[k]),
            stage_lines(1, r3[k]), stage_lines(1, r2[k]), stage_lines(h1[k], r1[k])};
  endfunction

  // settings decoded from CTL, -1 where the lines are no legal setting
  function automatic int stage_index(input logic [3:0] lines);
    case (lines[2:0])
      3'b000:  return 4 * lines[3];
      3'b001:  return 4 * lines[3] + 1;
      3'b011:  return 4 * lines[3] + 2;
      3'b111:  return 4 * lines[3] + 3;
      default: return -1;
    endcase
  endfunction

  function automatic int tap_index(input logic [3:0] lines);
    case (lines)
      4'b0001: return 0;
      4'b0010: return 1;
      4'b0100: return 2;
      4'b1000: return 3;
      default: return -1;
    endcase
  endfunction

  // one-edge watch
  int      edges = 0;
  realtime edge_time = -1.0;
  int      code_edge = -1;
  logic    watching = 1'b0;

  always @(posedge clk) begin
    edges++;
    edge_time = $realtime;
  end

  always @(ctl) begin
    if (watching && rst_n === 1'b1) begin
      if ($isunknown(ctl))
        fail($sformatf("CTL unknown (%b)", ctl));
      if ($realtime != edge_time)
        fail($sformatf("CTL moved to %h between rising edges", ctl));
      else if (code_edge < 0)
        fail($sformatf("CTL moved to %h before any code change", ctl));
      else if (edges != code_edge + 2)
        fail($sformatf("CTL moved to %h on rising edge %0d after the code change, not the second",
                       ctl, edges - code_edge));
    end
  end

  // CODE moves a quarter period after a rising edge, as a register on the same clock would
  // drive it, and CTL must keep its old lines through the first edge and take the new ones on
  // the second. One more edge follows so that a late line is seen by the watch.
  task automatic apply_code(input int c);
    logic [19:0] previous;
    previous = ctl;
    @(posedge clk);
    #(CLOCK_PERIOD / 4);
    code = 5'(c);
    code_edge = edges;

    @(posedge clk);
    #1;
    if (ctl !== previous)
      fail($sformatf("code %0d: CTL %h moved on the first edge, expected %h", c, ctl, previous));

    @(posedge clk);
    #1;
    if (ctl !== expected(c)) begin
      if (c > 27)
        fail($sformatf("code %0d: CTL %h is not code 27's %h", c, ctl, expected(c)));
      else
        fail($sformatf("code %0d: CTL %h, expected %h", c, ctl, expected(c)));
    end

    @(posedge clk);
  endtask

  // tone into the model, and its Fourier sums
  real amplitude = 0.0;
  logic summing = 1'b0;
  int  samples = 0;
  real in_re, in_im, out_re, out_im;

  initial begin
    inp = INPUT_CM;
    inn = INPUT_CM;
    #(SAMPLE_STEP / 4);
    forever begin
      inp = INPUT_CM + amplitude / 2 * $sin(2 * PI * TONE_HZ * $realtime * 1e-9);
      inn = INPUT_CM - amplitude / 2 * $sin(2 * PI * TONE_HZ * $realtime * 1e-9);
      #(SAMPLE_STEP / 2);
      if (summing) begin
        real phase;
        phase = 2 * PI * TONE_HZ * $realtime * 1e-9;
        in_re  += (inp - inn) * $cos(phase);
        in_im  += (inp - inn) * $sin(phase);
        out_re += (outp - outn) * $cos(phase);
        out_im += (outp - outn) * $sin(phase);
        samples++;
      end
      #(SAMPLE_STEP / 2);
    end
  end

  task automatic measure_gain(output real gain_db);
    in_re = 0.0;
    in_im = 0.0;
    out_re = 0.0;
    out_im = 0.0;
    samples = 0;
    summing = 1'b1;
    wait (samples == WINDOW_PERIODS * SAMPLES_PER_PERIOD);
    summing = 1'b0;
    gain_db = 20.0 * $log10($sqrt(out_re ** 2 + out_im ** 2) / $sqrt(in_re ** 2 + in_im ** 2));
  endtask

  // gain of the model's own blocks at the setting that CTL selects
  task automatic table_gain(input logic [19:0] lines, output real gain_db, output logic legal);
    int s1, s2, s3, t1, t2;
    s1 = stage_index(lines[3:0]);
    s2 = stage_index(lines[7:4]);
    s3 = stage_index(lines[11:8]);
    t1 = tap_index(lines[15:12]);
    t2 = tap_index(lines[19:16]);
    legal = s1 >= 0 && s2 >= 0 && s3 >= 0 && t1 >= 0 && t2 >= 0;
    gain_db = 0.0;
    if (legal)
      gain_db = model.stage_gain_db[s1] + model.att_gain_db[t1] + model.stage_gain_db[s2]
              + model.att_gain_db[t2] + model.stage_gain_db[s3] + model.buf_gain_db;
  endtask

  real gains [28];
  int  jumps [15] = '{0, 28, 27, 29, 5, 30, 31, 18, 28, 17, 31, 9, 8, 29, 0};

  task automatic model_sweep();
    real  gain_db, blocks_db, offset, error, worst;
    logic legal;
    int   worst_code;

    for (int c = 0; c < 28; c++) begin
      // The tone is set for 10 mV peak out at the planned gain. The model's stages limit
      // their swing with a tanh, and near 0.5 Vpp out its compression alone would use up
      // the 0.05 dB that we allow.
      amplitude = OUTPUT_PEAK / 10.0 ** ((-6.0 + 3.0 * c) / 20.0);
      apply_code(c);
      #(SETTLE_NS);
      measure_gain(gain_db);
      gains[c] = gain_db;

      table_gain(ctl, blocks_db, legal);
      if (!legal)
        fail($sformatf("code %0d: CTL %h is no legal setting for the model", c, ctl));
      else if (!(gain_db >= blocks_db - 0.05 && gain_db <= blocks_db + 0.05))
        fail($sformatf("code %0d: model gain %.3f dB, its blocks add up to %.3f dB",
                       c, gain_db, blocks_db));
      $display("code %2d  model %8.3f dB  blocks %8.3f dB", c, gain_db, blocks_db);
    end

    offset = 0.0;
    for (int c = 0; c < 28; c++) offset += (gains[c] - 3.0 * c) / 28.0;
    worst = 0.0;
    worst_code = 0;
    for (int c = 0; c < 28; c++) begin
      error = gains[c] - 3.0 * c - offset;
      if (error < 0) error = -error;
      if (!(error <= worst)) begin
        worst = error;
        worst_code = c;
      end
    end
    $display("model gain line: offset %.3f dB, largest distance %.3f dB at code %0d",
             offset, worst, worst_code);
    if (!(worst <= 1.5))
      fail($sformatf("model gain %.3f dB from the 3 dB-per-code line at code %0d",
                     worst, worst_code));
  endtask

  initial begin
    #1;
    check_plan();

    // reset
    #2 rst_n = 1'b0;
    #1;
    if (ctl !== expected(0))
      fail($sformatf("reset: CTL %h, expected code 0's %h", ctl, expected(0)));
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    watching = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    if (ctl !== expected(0))
      fail($sformatf("after reset: CTL %h, expected code 0's %h", ctl, expected(0)));

    // every code, up, then jumps in and out of the clamp
    for (int c = 1; c < 32; c++) apply_code(c);
    foreach (jumps[i]) apply_code(jumps[i]);

    // the model at every code
    model_sweep();

    // asynchronous reset between edges
    apply_code(27);
    @(negedge clk);
    #(CLOCK_PERIOD / 8);
    watching = 1'b0;
    rst_n = 1'b0;
    #1;
    if (ctl !== expected(0))
      fail($sformatf("reset between edges: CTL %h, expected code 0's %h", ctl, expected(0)));

    $display("failures = %0d", failures);
    $finish;
  end
endmodule
