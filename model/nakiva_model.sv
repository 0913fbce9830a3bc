// Real-number model of the NAKIVA chain: S1, A1, S2, A2, S3 and the buffer, set by CTL[19:0].
// Each block is its table entry for the setting that its lines select: a gain at 500 kHz, a
// first-order high-pass and low-pass section at its band edges, an output common mode, an
// input-referred noise density and, for the stages, a tanh swing limit. The sections run on
// a fixed 5 ns step as bilinear filters with prewarped corners, and each block's passband
// gain is scaled so that its gain at 500 kHz is exactly the table's.

`timescale 1ns / 1ps

module nakiva_model #(
    parameter        TABLE = "model/tables/tt.tab",
    parameter bit    NOISE = 1'b0,
    parameter int    SEED  = 1
) (
    input  real         inp,
    input  real         inn,
    input  logic [19:0] ctl,
    output real         outp,
    output real         outn
);

  localparam real STEP_NS = 5.0;
  localparam real DT      = STEP_NS * 1e-9;
  localparam real PI      = 3.14159265358979;
  localparam real IF_HZ   = 500e3;

  // Corners above a quarter of the step rate are held there, since a first-order section
  // near Nyquist would warp; such an edge moves the 500 kHz gain by well under 0.01 dB.
  localparam real CORNER_MAX_HZ = 0.25 / DT;

  // table: stages by 4 h + r, attenuators by tap
  real stage_gain_db [0:7];
  real stage_f_low   [0:7];
  real stage_f_high  [0:7];
  real stage_cm      [0:7];
  real stage_vn      [0:7];
  real stage_vsat    [0:7];
  real att_gain_db   [0:3];
  real att_f_low     [0:3];
  real att_f_high    [0:3];
  real att_cm        [0:3];
  real att_vn        [0:3];
  real buf_gain_db, buf_f_low, buf_f_high, buf_cm, buf_vn;

  // blocks in chain order: S1, A1, S2, A2, S3, buffer
  localparam int BLOCKS = 6;
  real gain_db [BLOCKS];
  real f_low   [BLOCKS];
  real f_high  [BLOCKS];
  real cm      [BLOCKS];
  real vn      [BLOCKS];
  real vsat    [BLOCKS];

  // section coefficients and states
  real mid [BLOCKS];
  real hp_a [BLOCKS], hp_c [BLOCKS], lp_a [BLOCKS], lp_b [BLOCKS];
  real hp_x [BLOCKS], hp_y [BLOCKS], lp_x [BLOCKS], lp_y [BLOCKS];
  real signal [BLOCKS];

  // input-referred noise of the chain at 500 kHz, V/rtHz, and the stages' output levels
  real vn_in;
  real s1_cm, s2_cm, s3_cm;

  int seed = SEED;

  initial read_table();

  task automatic read_table();
    int    file, count, setting, stages, atts, bufs;
    string line, block;
    real   gain, low, high, level, noise, swing;

    stages = 0;
    atts   = 0;
    bufs   = 0;
    file   = $fopen(TABLE, "r");
    if (file == 0) $fatal(1, "nakiva_model: cannot open table %s", TABLE);
    while ($fgets(line, file)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%s %d %f %f %f %f %f %f", block, setting, gain, low, high, level, noise, swing);
      if (count != 8) $fatal(1, "nakiva_model: %s: unreadable line: %s", TABLE, line);
      if (block == "stage" && setting >= 0 && setting < 8) begin
        stage_gain_db[setting] = gain;
        stage_f_low[setting]   = low;
        stage_f_high[setting]  = high;
        stage_cm[setting]      = level;
        stage_vn[setting]      = noise * 1e-9;
        stage_vsat[setting]    = swing;
        stages++;
      end else if (block == "att" && setting >= 0 && setting < 4) begin
        att_gain_db[setting] = gain;
        att_f_low[setting]   = low;
        att_f_high[setting]  = high;
        att_cm[setting]      = level;
        att_vn[setting]      = noise * 1e-9;
        atts++;
      end else if (block == "buf" && setting == 0) begin
        buf_gain_db = gain;
        buf_f_low   = low;
        buf_f_high  = high;
        buf_cm      = level;
        buf_vn      = noise * 1e-9;
        bufs++;
      end else begin
        $fatal(1, "nakiva_model: %s: unknown entry: %s", TABLE, line);
      end
    end
    $fclose(file);
    if (stages != 8 || atts != 4 || bufs != 1)
      $fatal(1, "nakiva_model: %s holds %0d stage, %0d attenuator and %0d buffer entries, not 8, 4 and 1",
             TABLE, stages, atts, bufs);
  endtask

  // a stage's lines are {h, r == 3, r >= 2, r >= 1}; each r line shorts one load segment
  function automatic int stage_setting(input logic [3:0] lines);
    return 4 * (lines[3] === 1'b1) + (lines[0] === 1'b1) + (lines[1] === 1'b1) + (lines[2] === 1'b1);
  endfunction

  // With no tap line high the cell selects tap 3. Lines that are still unknown, before the
  // decoder's first reset, are taken the same way.
  function automatic int tap(input logic [3:0] lines);
    if (lines === 4'b0000 || $isunknown(lines)) return 3;
    if ($countones(lines) != 1)
      $display("nakiva_model: attenuator lines %b are not one-hot at %t; the lowest tap is used", lines, $realtime);
    for (int k = 0; k < 4; k++) if (lines[k] === 1'b1) return k;
    return 3;
  endfunction

  function automatic real tan_of(input real hz);
    return $tan(PI * hz * DT);
  endfunction

  // bilinear sections, corners prewarped, passband scaled for the table's gain at 500 kHz
  task automatic set_block(input int b);
    real kl, kh, w, hp_mag, lp_mag;
    w      = tan_of(IF_HZ);
    kl     = f_low[b] > 0.0 ? tan_of(f_low[b]) : 0.0;
    kh     = tan_of(f_high[b] < CORNER_MAX_HZ ? f_high[b] : CORNER_MAX_HZ);
    hp_mag = w / $sqrt(w * w + kl * kl);
    lp_mag = kh / $sqrt(w * w + kh * kh);
    mid[b]  = 10.0 ** (gain_db[b] / 20.0) / (hp_mag * lp_mag);
    hp_c[b] = 1.0 / (1.0 + kl);
    hp_a[b] = (1.0 - kl) / (1.0 + kl);
    lp_b[b] = kh / (1.0 + kh);
    lp_a[b] = (1.0 - kh) / (1.0 + kh);
  endtask

  task automatic select();
    int s, a;
    real ahead;

    for (int n = 0; n < 3; n++) begin
      s = stage_setting(ctl[4*n +: 4]);
      gain_db[2*n] = stage_gain_db[s];
      f_low[2*n]   = stage_f_low[s];
      f_high[2*n]  = stage_f_high[s];
      cm[2*n]      = stage_cm[s];
      vn[2*n]      = stage_vn[s];
      vsat[2*n]    = stage_vsat[s];
    end
    for (int n = 0; n < 2; n++) begin
      a = tap(ctl[12 + 4*n +: 4]);
      gain_db[2*n + 1] = att_gain_db[a];
      f_low[2*n + 1]   = att_f_low[a];
      f_high[2*n + 1]  = att_f_high[a];
      cm[2*n + 1]      = att_cm[a];
      vn[2*n + 1]      = att_vn[a];
      vsat[2*n + 1]    = 0.0;
    end
    gain_db[5] = buf_gain_db;
    f_low[5]   = buf_f_low;
    f_high[5]  = buf_f_high;
    cm[5]      = buf_cm;
    vn[5]      = buf_vn;
    vsat[5]    = 0.0;

    // each block's noise referred through the gain ahead of it
    vn_in = 0.0;
    ahead = 1.0;
    for (int b = 0; b < BLOCKS; b++) begin
      set_block(b);
      vn_in += (vn[b] / ahead) ** 2;
      ahead *= 10.0 ** (gain_db[b] / 20.0);
    end
    vn_in = $sqrt(vn_in);
    s1_cm = cm[0];
    s2_cm = cm[2];
    s3_cm = cm[4];
  endtask

  // white noise over the step's Nyquist band, with the table's density
  function automatic real noise_sample(input real density);
    return density * $sqrt(0.5 / DT) * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  initial begin
    for (int b = 0; b < BLOCKS; b++) begin
      hp_x[b] = 0.0;
      hp_y[b] = 0.0;
      lp_x[b] = 0.0;
      lp_y[b] = 0.0;
    end
    #0 select();
  end

  always @(ctl) select();

  always #(STEP_NS) begin
    real x;
    x = inp - inn;
    for (int b = 0; b < BLOCKS; b++) begin
      if (NOISE) x += noise_sample(vn[b]);
      if (vsat[b] > 0.0) x = vsat[b] * $tanh(mid[b] * x / vsat[b]) / mid[b];

      if (f_low[b] > 0.0) begin
        hp_y[b] = hp_a[b] * hp_y[b] + hp_c[b] * (x - hp_x[b]);
        hp_x[b] = x;
        x = hp_y[b];
      end
      lp_y[b] = lp_a[b] * lp_y[b] + lp_b[b] * (x + lp_x[b]);
      lp_x[b] = x;
      x = mid[b] * lp_y[b];
      signal[b] = x;
    end
    outp = buf_cm + 0.5 * x;
    outn = buf_cm - 0.5 * x;
  end

endmodule
