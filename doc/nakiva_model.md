# The real-number model

`model/nakiva_model.sv` models the chain S1, A1, S2, A2, S3 and the buffer for chip
simulations, and `model/nakiva_vga_model.sv` puts the decoder in front of it. The model
reads CTL[19:0] as the decoder drives it: each stage's nibble {h, r == 3, r >= 2, r >= 1}
gives its setting 4 h + r, where r counts the shorted load segments, and each attenuator's
one-hot nibble gives its tap. With no tap line high, or with lines still unknown before the
first reset, an attenuator sits at tap 3, as the cell does.

## Equations

Each block b, at the setting its lines select, is

    y = G_b * LP_b(HP_b(limit_b(x)))

where HP and LP are first-order sections at the block's lower and upper band edges, run as
bilinear filters on a fixed 5 ns step with prewarped corners. For a corner k = tan(pi f T),
the high-pass is y[n] = (1 - k)/(1 + k) y[n-1] + (x[n] - x[n-1])/(1 + k) and the low-pass
y[n] = (1 - k)/(1 + k) y[n-1] + k/(1 + k) (x[n] + x[n-1]). G_b is the table's gain at
500 kHz divided by both sections' magnitudes there, so the block's gain at 500 kHz is the
table's exactly. A block that passes DC (the stages) has no high-pass. Upper edges above
50 MHz are held at 50 MHz, a quarter of the step rate, which moves the 500 kHz gain by less
than 0.01 dB. The stages limit as limit(x) = (V_sat / G) tanh(G x / V_sat), so their
differential output never exceeds the swing of their DC transfer.

The chain's differential output is the product of the six blocks, and OUTP and OUTN sit
around the buffer's output common mode. The stages' output levels are s1_cm, s2_cm and
s3_cm. The chain's input-referred noise at 500 kHz is

    vn_in^2 = sum over b of (vn_b / gain ahead of b)^2

and is readable as vn_in. With NOISE = 1 each block adds white noise of its density over
the step's Nyquist band, from a seeded $dist_normal.

## Corner tables

`model/tables/CORNER.tab` holds, for each stage setting, each tap and the buffer, the gain
at 500 kHz between the block's pins, both band edges (3 dB below the sweep's largest
gain, 0 for a block that passes DC), the output common mode, the input-referred noise at
500 kHz and the stage's swing. `model/make_table.py` writes it from two decks on the
sign-off's own netlists and corner, `model/blocks.sp` (operating points, the stage's DC
transfer, AC from 1 kHz to 1 GHz) and `model/blocks_noise.sp` (each device's noise in a
20 kHz band around 500 kHz, with the sparse solver). Both hold the same fixture,
`model/blocks.inc`: a stage driven through 500 Ohm a side, loaded by an attenuator, which
is loaded by a second stage at h = 1, r = 3, which drives the buffer into 2 pF and 10 kOhm,
with the chain's estimated wire loads. The gains are read between each block's own pins, so
the next block's input loads it as in the chain. A block's noise is the sum of its own
devices' contributions at the output, referred back by the gain from its input. The bias
cell, the shifters and the second stage are counted apart.

The model bench (`model/bench.py`, the sign-off's command bench `model`) simulates the
blocks at its corner, writes the table, runs the model at every code with a 500 kHz tone
and at code 27 over frequency from 10 kHz to 31.6 MHz in tenths of a decade, each point
over at least one whole period (`model/model_bench.sv`), and simulates the transistor chain
again: AC at 500 kHz at every code, a sweep and an operating point at code 27
(`model/chain.sp`), and `benches/noise.sp`. It prints gain_err_db, the largest difference of
the 28 gains, and beside it both band edges, the output common mode and the noise at code
27, from the model and from the transistors. The transistor chain and its noise run in a
folder of their own (`chain/` in the run folder) beside the blocks and the model, so a run
takes about 160 s at tt where the two paths one after the other took about 230 s (`signoff
sim signoff/nakiva.toml model --corner tt`, with the same figures). `make model-tables` runs it at every corner
and copies each table into `model/tables/`. The committed tables are the ones that the
same bench wrote in the CI run on a clean clone of commit eab3fc9, with every analog cell
extracted, copied from its run folders in the same way.

## Results at tt

From the model bench at tt in the CI run on a clean clone of commit eab3fc9, every analog
cell extracted (the stage with its units joined):

| figure | model | transistors |
|---|---|---|
| largest gain difference over the codes | 0.040 dB (code 21) | |
| lower band edge, code 27 | 59.20 kHz | 57.93 kHz |
| upper band edge, code 27 | 3.883 MHz | 3.792 MHz |
| output common mode, code 27 | 1.5094 V | 1.5094 V |
| input-referred noise, code 27 | 11.58 nV/rtHz | 11.58 nV/rtHz |

The datasheet gives the figures of every corner from the CI run.

The two output common modes agree by construction, so that line tests nothing. The table
takes the buffer's output level from an operating point of the same buffer, fed at the
same level, as the chain's, and the model only passes it through. The gains over the 28
codes, the band edges and the noise do compare the model with the chain, since the model
builds them from each block simulated alone and the chain is simulated as a whole.

## Limits of the model

- The attenuators and the buffer are linear, so their followers' own compression is left
  out, and the only harmonics are the stages' odd ones.
- Each first-order section stands for the block's whole response near its edge, so far
  outside the band the model rolls off at 20 dB a decade a section, where the transistors
  fall faster.
- A code change is instant in the model. The switching glitch and the common-mode
  excursion that the code-step bench shows are not modelled; the output settles only
  through the coupling sections.
- One stage table serves S1, S2 and S3, taken with an attenuator as load. S3 drives the
  buffer in the chain, and the difference is inside the 0.040 dB above.

## Design failures

- **Operating point after a reset.** The first block deck set each setting with
  alterparam and reset, and the operating point at h = 0, r = 1 failed in gmin and source
  stepping (sparse solver), so the deck ran 14 minutes on transient operating points. The
  decks now set the buffers' inputs with alter, without a reset, and use the chain
  benches' KLU with a 1 TOhm shunt, except for the noise deck.
- **String parameters in Icarus 13.** A `parameter string` passed on from one module to
  the next failed to elaborate ("Unable to bind variable"). TABLE is an untyped parameter.
- **Long coupling memory.** The buffer's 7.5 kHz coupling holds a jump in level or
  frequency for about 21 us, so the first point of each record waits 200 us before its
  Fourier sum, the others 50 us.
