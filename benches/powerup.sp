* NAKIVA power-up: VDD, then VDDL late, reset held low and released, no initial conditions
.include $ROOT/spice/nakiva_chain.spice
.param rise=5u vdd_on=1u vddl_on=60u clock_on=80u release=160u stop=240u clock=500n
.param ctl_start=0
.param start_state={ctl_start}
.func bit(mask, k) = floor(mask / pwr(2, k)) - 2 * floor(mask / pwr(2, k + 1))

* supplies through 1 Ohm into the chip's decoupling, with 5 us ramps, VDDL well after VDD
vvdd VDDS 0 dc {vdd} pwl(0 0 {vdd_on} 0 {vdd_on + rise} {vdd})
rvdd VDDS VDD 1
cvdd VDD 0 1n
vvddl VDDLS 0 dc {vddl} pwl(0 0 {vddl_on} 0 {vddl_on + rise} {vddl})
rvddl VDDLS VDDL 1
cvddl VDDL 0 100p

* the reference current and the input common mode come up with VDD
iref VDD IREF dc 10u pwl(0 0 {vdd_on} 0 {vdd_on + rise} 10u)
rref VDD IREF 10meg
vcm SI 0 dc 1.65 pwl(0 0 {vdd_on} 0 {vdd_on + rise} 1.65)
rsp SI INP 500
rsn SI INN 500

* RST_N low from the start and released late, and CODE asks for code 27 (11011). The clock
* gives three periods once VDDL is up, where the held reset acts, and three at the release,
* where CTL takes code 27, and stays low otherwise: every clock edge cuts the time step, and
* the registers hold their state between the bursts.
vclk CLK 0 pwl(0 0
+ {clock_on} 0 {clock_on + 1n} {vddl} {clock_on + clock/2} {vddl} {clock_on + clock/2 + 1n} 0
+ {clock_on + clock} 0 {clock_on + clock + 1n} {vddl} {clock_on + 1.5*clock} {vddl} {clock_on + 1.5*clock + 1n} 0
+ {clock_on + 2*clock} 0 {clock_on + 2*clock + 1n} {vddl} {clock_on + 2.5*clock} {vddl} {clock_on + 2.5*clock + 1n} 0
+ {release} 0 {release + 1n} {vddl} {release + clock/2} {vddl} {release + clock/2 + 1n} 0
+ {release + clock} 0 {release + clock + 1n} {vddl} {release + 1.5*clock} {vddl} {release + 1.5*clock + 1n} 0
+ {release + 2*clock} 0 {release + 2*clock + 1n} {vddl} {release + 2.5*clock} {vddl} {release + 2.5*clock + 1n} 0)
vrst RSTN 0 pwl(0 0 {release} 0 {release + 1n} {vddl})
vhigh CODEH 0 {vddl}
vlow CODEL 0 0

* decoder in Icarus
abridge [CLK RSTN CODEH CODEH CODEL CODEH CODEH] [dclk drst dc4 dc3 dc2 dc1 dc0] tologic
* one threshold for both levels, since with a band between them Icarus takes a clock edge as
* 0 to X and X to 1, two rising edges
.model tologic adc_bridge(in_low={0.5*vddl} in_high={0.5*vddl})
adec [dclk drst dc4 dc3 dc2 dc1 dc0]
+ [q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] decoder
.model decoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nakiva_dec.vvp"]
aout [q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [DEC19 DEC18 DEC17 DEC16 DEC15 DEC14 DEC13 DEC12 DEC11 DEC10 DEC9 DEC8 DEC7 DEC6 DEC5 DEC4 DEC3 DEC2 DEC1 DEC0] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vddl} out_undef=0 t_rise=0.5n t_fall=0.5n)

* The decoder's flops power up unknown, but d_cosim reports them as 0 until they first
* change, which here is the first clock edge, where the held reset acts. Until then HOLD
* puts the CTL lines in the state that ctl_start gives (bit k for CTL k). Every line also
* follows VDDL, the decoder's own supply.
vhold HOLD 0 pwl(0 1 {clock_on + 1n} 1 {clock_on + 1.5n} 0)

.func drive(q, k) = v(VDDL) * (v(HOLD) * bit(start_state, k) + (1 - v(HOLD)) * q / vddl)
bd0 D0 0 v = drive(v(DEC0), 0)
bd1 D1 0 v = drive(v(DEC1), 1)
bd2 D2 0 v = drive(v(DEC2), 2)
bd3 D3 0 v = drive(v(DEC3), 3)
bd4 D4 0 v = drive(v(DEC4), 4)
bd5 D5 0 v = drive(v(DEC5), 5)
bd6 D6 0 v = drive(v(DEC6), 6)
bd7 D7 0 v = drive(v(DEC7), 7)
bd8 D8 0 v = drive(v(DEC8), 8)
bd9 D9 0 v = drive(v(DEC9), 9)
bd10 D10 0 v = drive(v(DEC10), 10)
bd11 D11 0 v = drive(v(DEC11), 11)
bd12 D12 0 v = drive(v(DEC12), 12)
bd13 D13 0 v = drive(v(DEC13), 13)
bd14 D14 0 v = drive(v(DEC14), 14)
bd15 D15 0 v = drive(v(DEC15), 15)
bd16 D16 0 v = drive(v(DEC16), 16)
bd17 D17 0 v = drive(v(DEC17), 17)
bd18 D18 0 v = drive(v(DEC18), 18)
bd19 D19 0 v = drive(v(DEC19), 19)

* control lines through the kit's 1.2 V buffers
xb0 CTL0 D0 VDDL 0 sg13g2_buf_1
xb1 CTL1 D1 VDDL 0 sg13g2_buf_1
xb2 CTL2 D2 VDDL 0 sg13g2_buf_1
xb3 CTL3 D3 VDDL 0 sg13g2_buf_1
xb4 CTL4 D4 VDDL 0 sg13g2_buf_1
xb5 CTL5 D5 VDDL 0 sg13g2_buf_1
xb6 CTL6 D6 VDDL 0 sg13g2_buf_1
xb7 CTL7 D7 VDDL 0 sg13g2_buf_1
xb8 CTL8 D8 VDDL 0 sg13g2_buf_1
xb9 CTL9 D9 VDDL 0 sg13g2_buf_1
xb10 CTL10 D10 VDDL 0 sg13g2_buf_1
xb11 CTL11 D11 VDDL 0 sg13g2_buf_1
xb12 CTL12 D12 VDDL 0 sg13g2_buf_1
xb13 CTL13 D13 VDDL 0 sg13g2_buf_1
xb14 CTL14 D14 VDDL 0 sg13g2_buf_1
xb15 CTL15 D15 VDDL 0 sg13g2_buf_1
xb16 CTL16 D16 VDDL 0 sg13g2_buf_1
xb17 CTL17 D17 VDDL 0 sg13g2_buf_1
xb18 CTL18 D18 VDDL 0 sg13g2_buf_1
xb19 CTL19 D19 VDDL 0 sg13g2_buf_1

xdut VDD VDDL 0 INP INN OUTP OUTN IREF
+ CTL0 CTL1 CTL2 CTL3 CTL4 CTL5 CTL6 CTL7 CTL8 CTL9
+ CTL10 CTL11 CTL12 CTL13 CTL14 CTL15 CTL16 CTL17 CTL18 CTL19 nakiva_chain

* the specification's load
rload OUTP OUTN 10k
cload OUTP OUTN 2p

.include $ROOT/benches/solver.inc
* At ff_cold the time step collapsed while the twenty shifters flip together as VDDL rises;
* a 10 uV node tolerance and 10 pA current tolerance carry it through.
.option method=gear reltol=1e-4 vntol=1e-5 abstol=1e-11
* Between the events the chain only settles, so the time step may grow to 250 ns there.
.tran 10n {stop} 0 250n

* the timing that powerup_post.py reads from the log
.csparam powerup_vdd_up={vdd_on + rise}
.csparam powerup_vddl_on={vddl_on}
.csparam powerup_vddl_up={vddl_on + rise}
.csparam powerup_clock_on={clock_on}
.csparam powerup_release={release}
.csparam powerup_stop={stop}
.csparam powerup_supply={vdd}

.control
set wr_singlescale
echo "powerup_timing $&powerup_vdd_up $&powerup_vddl_on $&powerup_vddl_up $&powerup_clock_on $&powerup_release $&powerup_stop"
echo "powerup_vdd $&powerup_supply"

save v(vdd) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n) v(xdut.s3p) v(xdut.s3n) v(outp) v(outn)
+ v(xdut.a1p) v(xdut.a1n) v(xdut.a2p) v(xdut.a2n) v(xdut.xa1.tap0_p) v(xdut.xa1.tap0_n) v(xdut.xa2.tap0_p) v(xdut.xa2.tap0_n) i(vvdd)
+ v(xdut.c0) v(xdut.c0b) v(xdut.c1) v(xdut.c1b) v(xdut.c2) v(xdut.c2b) v(xdut.c3) v(xdut.c3b) v(xdut.c4) v(xdut.c4b) v(xdut.c5) v(xdut.c5b) v(xdut.c6) v(xdut.c6b) v(xdut.c7) v(xdut.c7b) v(xdut.c8) v(xdut.c8b) v(xdut.c9) v(xdut.c9b)
+ v(xdut.c10) v(xdut.c10b) v(xdut.c11) v(xdut.c11b) v(xdut.c12) v(xdut.c12b) v(xdut.c13) v(xdut.c13b) v(xdut.c14) v(xdut.c14b) v(xdut.c15) v(xdut.c15b) v(xdut.c16) v(xdut.c16b) v(xdut.c17) v(xdut.c17b) v(xdut.c18) v(xdut.c18b) v(xdut.c19) v(xdut.c19b)
run
let s1 = (v(xdut.s1p) + v(xdut.s1n)) / 2
let s2 = (v(xdut.s2p) + v(xdut.s2n)) / 2
let s3 = (v(xdut.s3p) + v(xdut.s3n)) / 2
let out = (v(outp) + v(outn)) / 2
let idd = -i(vvdd)
* Each string's centre is the mean of its two follower ends, since its halves are equal and
* the taps drive only gates; the centre node itself is merged away in the extraction.
let centre1 = (v(xdut.xa1.tap0_p) + v(xdut.xa1.tap0_n)) / 2
let centre2 = (v(xdut.xa2.tap0_p) + v(xdut.xa2.tap0_n)) / 2
wrdata powerup_wave.txt s1 s2 s3 out idd v(xdut.a1p) v(xdut.a1n) v(xdut.a2p) v(xdut.a2n) centre1 centre2
+ v(xdut.c0) v(xdut.c0b) v(xdut.c1) v(xdut.c1b) v(xdut.c2) v(xdut.c2b) v(xdut.c3) v(xdut.c3b) v(xdut.c4) v(xdut.c4b) v(xdut.c5) v(xdut.c5b) v(xdut.c6) v(xdut.c6b) v(xdut.c7) v(xdut.c7b) v(xdut.c8) v(xdut.c8b) v(xdut.c9) v(xdut.c9b)
+ v(xdut.c10) v(xdut.c10b) v(xdut.c11) v(xdut.c11b) v(xdut.c12) v(xdut.c12b) v(xdut.c13) v(xdut.c13b) v(xdut.c14) v(xdut.c14b) v(xdut.c15) v(xdut.c15b) v(xdut.c16) v(xdut.c16b) v(xdut.c17) v(xdut.c17b) v(xdut.c18) v(xdut.c18b) v(xdut.c19) v(xdut.c19b)

.endc
