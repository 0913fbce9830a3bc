* NAKIVA code step up and back down across one boundary, with the decoder acting
.include $ROOT/spice/nakiva_chain.spice
.include $ROOT/build/ctl_table.inc
.include $ROOT/benches/chain_fixture.inc
.param boundary=18 lead=16u dwell=30u clock=500n vout_target=0.35
.param low={boundary} high={boundary + 1}
.func bit(mask, k) = floor(mask / pwr(2, k)) - 2 * floor(mask / pwr(2, k + 1))

* CTL words of both codes, bit k for CTL k
.func word(c) = bit(ctlmask0, c) + 2 * bit(ctlmask1, c) + 4 * bit(ctlmask2, c) + 8 * bit(ctlmask3, c)
+ + 16 * bit(ctlmask4, c) + 32 * bit(ctlmask5, c) + 64 * bit(ctlmask6, c) + 128 * bit(ctlmask7, c)
+ + 256 * bit(ctlmask8, c) + 512 * bit(ctlmask9, c) + 1024 * bit(ctlmask10, c) + 2048 * bit(ctlmask11, c)
+ + 4096 * bit(ctlmask12, c) + 8192 * bit(ctlmask13, c) + 16384 * bit(ctlmask14, c) + 32768 * bit(ctlmask15, c)
+ + 65536 * bit(ctlmask16, c) + 131072 * bit(ctlmask17, c) + 262144 * bit(ctlmask18, c) + 524288 * bit(ctlmask19, c)

* clock, reset and code at 1.2 V, 1 ns edges. CODE holds the low code, moves to the high code
* on a falling clock edge at lead and back at lead + dwell, and CTL follows 1.5 clock periods
* later. The clock runs only in bursts of three periods, at the start and at each code change,
* because every clock edge cuts the time step while the chain sees the clock only through CTL.
vclk CLK 0 pwl(0 0
+ {clock/2} 0 {clock/2+1n} {vddl} {clock} {vddl} {clock+1n} 0
+ {1.5*clock} 0 {1.5*clock+1n} {vddl} {2*clock} {vddl} {2*clock+1n} 0
+ {2.5*clock} 0 {2.5*clock+1n} {vddl} {3*clock} {vddl} {3*clock+1n} 0
+ {lead+clock/2} 0 {lead+clock/2+1n} {vddl} {lead+clock} {vddl} {lead+clock+1n} 0
+ {lead+1.5*clock} 0 {lead+1.5*clock+1n} {vddl} {lead+2*clock} {vddl} {lead+2*clock+1n} 0
+ {lead+2.5*clock} 0 {lead+2.5*clock+1n} {vddl} {lead+3*clock} {vddl} {lead+3*clock+1n} 0
+ {lead+dwell+clock/2} 0 {lead+dwell+clock/2+1n} {vddl} {lead+dwell+clock} {vddl} {lead+dwell+clock+1n} 0
+ {lead+dwell+1.5*clock} 0 {lead+dwell+1.5*clock+1n} {vddl} {lead+dwell+2*clock} {vddl} {lead+dwell+2*clock+1n} 0
+ {lead+dwell+2.5*clock} 0 {lead+dwell+2.5*clock+1n} {vddl} {lead+dwell+3*clock} {vddl} {lead+dwell+3*clock+1n} 0)
vrst RSTN 0 pwl(0 0 300n 0 301n {vddl})
vcode0 CODE0 0 pwl(0 {vddl*bit(low,0)} {lead} {vddl*bit(low,0)} {lead+1n} {vddl*bit(high,0)}
+ {lead+dwell} {vddl*bit(high,0)} {lead+dwell+1n} {vddl*bit(low,0)})
vcode1 CODE1 0 pwl(0 {vddl*bit(low,1)} {lead} {vddl*bit(low,1)} {lead+1n} {vddl*bit(high,1)}
+ {lead+dwell} {vddl*bit(high,1)} {lead+dwell+1n} {vddl*bit(low,1)})
vcode2 CODE2 0 pwl(0 {vddl*bit(low,2)} {lead} {vddl*bit(low,2)} {lead+1n} {vddl*bit(high,2)}
+ {lead+dwell} {vddl*bit(high,2)} {lead+dwell+1n} {vddl*bit(low,2)})
vcode3 CODE3 0 pwl(0 {vddl*bit(low,3)} {lead} {vddl*bit(low,3)} {lead+1n} {vddl*bit(high,3)}
+ {lead+dwell} {vddl*bit(high,3)} {lead+dwell+1n} {vddl*bit(low,3)})
vcode4 CODE4 0 pwl(0 {vddl*bit(low,4)} {lead} {vddl*bit(low,4)} {lead+1n} {vddl*bit(high,4)}
+ {lead+dwell} {vddl*bit(high,4)} {lead+dwell+1n} {vddl*bit(low,4)})

* decoder in Icarus
abridge [CLK RSTN CODE4 CODE3 CODE2 CODE1 CODE0] [dclk drst dc4 dc3 dc2 dc1 dc0] tologic
* One threshold for both levels: with a band between them the bridge passes X on every
* clock edge, and Icarus takes 0 to X and X to 1 as two rising edges, so both registers
* loaded on one edge and CTL followed half a period after CODE.
.model tologic adc_bridge(in_low={0.5*vddl} in_high={0.5*vddl})
adec [dclk drst dc4 dc3 dc2 dc1 dc0]
+ [q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] decoder
.model decoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nakiva_dec.vvp"]
aout [q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [DEC19 DEC18 DEC17 DEC16 DEC15 DEC14 DEC13 DEC12 DEC11 DEC10 DEC9 DEC8 DEC7 DEC6 DEC5 DEC4 DEC3 DEC2 DEC1 DEC0] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vddl} out_undef=0 t_rise=0.5n t_fall=0.5n)

* d_cosim reads 0 on every line at the operating point, which is code 0. HOLD shows the
* buffers the low code until the decoder gives it itself (reset on the first rising edge, the
* low code on CTL from the third), so the run starts settled at the low code.
vhold HOLD 0 pwl(0 1 {2.8*clock} 1 {2.8*clock+1n} 0)
bd0 D0 0 v = {vddl} * v(HOLD) * bit(ctlmask0, low) + (1 - v(HOLD)) * v(DEC0)
bd1 D1 0 v = {vddl} * v(HOLD) * bit(ctlmask1, low) + (1 - v(HOLD)) * v(DEC1)
bd2 D2 0 v = {vddl} * v(HOLD) * bit(ctlmask2, low) + (1 - v(HOLD)) * v(DEC2)
bd3 D3 0 v = {vddl} * v(HOLD) * bit(ctlmask3, low) + (1 - v(HOLD)) * v(DEC3)
bd4 D4 0 v = {vddl} * v(HOLD) * bit(ctlmask4, low) + (1 - v(HOLD)) * v(DEC4)
bd5 D5 0 v = {vddl} * v(HOLD) * bit(ctlmask5, low) + (1 - v(HOLD)) * v(DEC5)
bd6 D6 0 v = {vddl} * v(HOLD) * bit(ctlmask6, low) + (1 - v(HOLD)) * v(DEC6)
bd7 D7 0 v = {vddl} * v(HOLD) * bit(ctlmask7, low) + (1 - v(HOLD)) * v(DEC7)
bd8 D8 0 v = {vddl} * v(HOLD) * bit(ctlmask8, low) + (1 - v(HOLD)) * v(DEC8)
bd9 D9 0 v = {vddl} * v(HOLD) * bit(ctlmask9, low) + (1 - v(HOLD)) * v(DEC9)
bd10 D10 0 v = {vddl} * v(HOLD) * bit(ctlmask10, low) + (1 - v(HOLD)) * v(DEC10)
bd11 D11 0 v = {vddl} * v(HOLD) * bit(ctlmask11, low) + (1 - v(HOLD)) * v(DEC11)
bd12 D12 0 v = {vddl} * v(HOLD) * bit(ctlmask12, low) + (1 - v(HOLD)) * v(DEC12)
bd13 D13 0 v = {vddl} * v(HOLD) * bit(ctlmask13, low) + (1 - v(HOLD)) * v(DEC13)
bd14 D14 0 v = {vddl} * v(HOLD) * bit(ctlmask14, low) + (1 - v(HOLD)) * v(DEC14)
bd15 D15 0 v = {vddl} * v(HOLD) * bit(ctlmask15, low) + (1 - v(HOLD)) * v(DEC15)
bd16 D16 0 v = {vddl} * v(HOLD) * bit(ctlmask16, low) + (1 - v(HOLD)) * v(DEC16)
bd17 D17 0 v = {vddl} * v(HOLD) * bit(ctlmask17, low) + (1 - v(HOLD)) * v(DEC17)
bd18 D18 0 v = {vddl} * v(HOLD) * bit(ctlmask18, low) + (1 - v(HOLD)) * v(DEC18)
bd19 D19 0 v = {vddl} * v(HOLD) * bit(ctlmask19, low) + (1 - v(HOLD)) * v(DEC19)

* one 500 kHz tone for both codes, set for vout_target at the high code's nominal gain
.param amplitude={0.25 * vout_target * pwr(10, (6 - 3 * high) / 20)}
vip SIP 0 dc 1.65 sin(1.65 {amplitude} 500k)
vin SIN 0 dc 1.65 sin(1.65 {-amplitude} 500k)
rsp SIP INP 500
rsn SIN INN 500

.include $ROOT/benches/solver.inc
.option method=gear reltol=1e-3
.tran 5n {lead + 2 * dwell} 0 40n

* the timing and CTL words that codestep_post.py reads from the log
.csparam step_low={low}
.csparam step_high={high}
.csparam step_lead={lead}
.csparam step_dwell={dwell}
.csparam step_switch={1.5 * clock}
.csparam step_word_low={word(low)}
.csparam step_word_high={word(high)}

.control
set wr_singlescale
echo "codestep_codes $&step_low $&step_high"
echo "codestep_timing $&step_lead $&step_dwell $&step_switch"
echo "codestep_words $&step_word_low $&step_word_high"
save v(outp) v(outn) v(sip) v(sin) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n) v(xdut.s3p) v(xdut.s3n)
+ v(ctl0) v(ctl1) v(ctl2) v(ctl3) v(ctl4) v(ctl5) v(ctl6) v(ctl7) v(ctl8) v(ctl9)
+ v(ctl10) v(ctl11) v(ctl12) v(ctl13) v(ctl14) v(ctl15) v(ctl16) v(ctl17) v(ctl18) v(ctl19) v(vddl)
run
let vout = v(outp) - v(outn)
let vin = v(sip) - v(sin)
let cm_s1 = (v(xdut.s1p) + v(xdut.s1n)) / 2
let cm_s2 = (v(xdut.s2p) + v(xdut.s2n)) / 2
let cm_s3 = (v(xdut.s3p) + v(xdut.s3n)) / 2
let cm_out = (v(outp) + v(outn)) / 2
* CTL as a binary word in two halves, so that wrdata keeps every bit
let word_low = (v(ctl0) + 2 * v(ctl1) + 4 * v(ctl2) + 8 * v(ctl3) + 16 * v(ctl4) + 32 * v(ctl5)
+ + 64 * v(ctl6) + 128 * v(ctl7) + 256 * v(ctl8) + 512 * v(ctl9)) / v(vddl)
let word_high = (v(ctl10) + 2 * v(ctl11) + 4 * v(ctl12) + 8 * v(ctl13) + 16 * v(ctl14) + 32 * v(ctl15)
+ + 64 * v(ctl16) + 128 * v(ctl17) + 256 * v(ctl18) + 512 * v(ctl19)) / v(vddl)
wrdata codestep_wave.txt vout vin cm_s1 cm_s2 cm_s3 cm_out word_low word_high
.endc
