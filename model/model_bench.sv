// The model's side of the model bench: the gain at 500 kHz at every code, a frequency sweep
// at code 27, and its output level and input-referred noise there. With RECORDS set it also
// writes the datasheet's records: gain against input level at codes 0 and 27, and the gain
// against frequency at every code.

`timescale 1ns / 1ps

module model_bench;
  parameter TABLE = "model/tables/tt.tab";
  parameter bit RECORDS = 1'b0;

  localparam real PI = 3.14159265358979;
  localparam real SETTLE_NS = 50e3;
  localparam real LONG_SETTLE_NS = 200e3;
  localparam real WINDOW_NS = 20e3;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [4:0] code = 5'd0;
  logic [4:0] level_codes [2] = '{5'd0, 5'd27};
  real        inp, inn, outp, outn;
  real        freq = 500e3;
  real        amplitude = 1e-6;
  real        phase = 0.0;

  nakiva_vga_model #(.TABLE(TABLE)) dut (
      .CLK(clk), .RST_N(rst_n), .CODE(code), .INP(inp), .INN(inn), .OUTP(outp), .OUTN(outn)
  );

  // 2 MHz clock, and a tone around 1.65 V updated every nanosecond
  always #250 clk = ~clk;

  always #1 begin
    phase = phase + 2.0 * PI * freq * 1e-9;
    if (phase > 2.0 * PI) phase = phase - 2.0 * PI;
    inp = 1.65 + 0.5 * amplitude * $sin(phase);
    inn = 1.65 - 0.5 * amplitude * $sin(phase);
  end

  // Gain in dB of the output's component at freq, over whole periods after the settling time.
  // The first point after a jump in level or frequency waits longer, for the buffer's 7 kHz
  // coupling to forget it.
  task automatic measure(input real settle_ns, output real gain_db);
    real periods, stop, in_sin, in_cos, out_sin, out_cos;
    periods = $ceil(WINDOW_NS * 1e-9 * freq);
    if (periods < 1.0) periods = 1.0;
    #(settle_ns);
    in_sin = 0.0;
    in_cos = 0.0;
    out_sin = 0.0;
    out_cos = 0.0;
    stop = $realtime + periods / freq * 1e9;
    while ($realtime < stop) begin
      #5;
      in_sin  += (inp - inn) * $sin(phase);
      in_cos  += (inp - inn) * $cos(phase);
      out_sin += (outp - outn) * $sin(phase);
      out_cos += (outp - outn) * $cos(phase);
    end
    gain_db = 10.0 * $log10((out_sin ** 2 + out_cos ** 2) / (in_sin ** 2 + in_cos ** 2));
  endtask

  initial begin
    real gain;
    #1100 rst_n = 1'b1;

    for (int c = 0; c < 28; c++) begin
      @(negedge clk) code = 5'(c);
      measure(SETTLE_NS, gain);
      $display("model_gain %0d %.5f", c, gain);
    end

    $display("model_out_cm %.5f", 0.5 * (outp + outn));
    $display("model_vn_in %.5e", dut.chain.vn_in);
    for (int k = 0; k <= 35; k++) begin
      freq = 10.0 ** (4.0 + 0.1 * k);
      measure(k == 0 ? LONG_SETTLE_NS : SETTLE_NS, gain);
      $display("model_sweep %.6e %.5f", freq, gain);
    end

    if (RECORDS) begin
      // compression: differential input peak from 0.3 % to 3 times of a 0.5 Vpp output
      freq = 500e3;
      foreach (level_codes[n]) begin
        @(negedge clk) code = level_codes[n];
        for (int k = 0; k <= 30; k++) begin
          amplitude = 0.25 * 10.0 ** ((6.0 - 3.0 * level_codes[n]) / 20.0) * 10.0 ** (-2.5 + 0.1 * k);
          measure(k == 0 ? LONG_SETTLE_NS : SETTLE_NS, gain);
          $display("model_level %0d %.6e %.5f", level_codes[n], amplitude, gain);
        end
      end
      amplitude = 1e-6;

      for (int c = 0; c < 28; c++) begin
        @(negedge clk) code = 5'(c);
        for (int k = 0; k <= 18; k++) begin
          freq = 10.0 ** (4.0 + k / 6.0);
          measure(k == 0 ? LONG_SETTLE_NS : SETTLE_NS, gain);
          $display("model_family %0d %.6e %.5f", c, freq, gain);
        end
      end
    end
    $finish;
  end
endmodule
