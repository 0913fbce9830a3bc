* NAKIVA common mode through one code step up and back down
.include $ROOT/spice/nakiva_chain.spice
.include $ROOT/build/ctl_table.inc
.include $ROOT/benches/chain_fixture.inc
.param boundary=18 incm=1.65
.param low={boundary} high={boundary + 1}
.param up=1u down=4u stop=7u edge=0.2n
.func bit(mask, k) = floor(mask / pwr(2, k)) - 2 * floor(mask / pwr(2, k + 1))

* CTL words of both codes, bit k for CTL k
.func word(c) = bit(ctlmask0, c) + 2 * bit(ctlmask1, c) + 4 * bit(ctlmask2, c) + 8 * bit(ctlmask3, c)
+ + 16 * bit(ctlmask4, c) + 32 * bit(ctlmask5, c) + 64 * bit(ctlmask6, c) + 128 * bit(ctlmask7, c)
+ + 256 * bit(ctlmask8, c) + 512 * bit(ctlmask9, c) + 1024 * bit(ctlmask10, c) + 2048 * bit(ctlmask11, c)
+ + 4096 * bit(ctlmask12, c) + 8192 * bit(ctlmask13, c) + 16384 * bit(ctlmask14, c) + 32768 * bit(ctlmask15, c)
+ + 65536 * bit(ctlmask16, c) + 131072 * bit(ctlmask17, c) + 262144 * bit(ctlmask18, c) + 524288 * bit(ctlmask19, c)

* the decoder's register outputs at 1.2 V: every line moves on one edge, up at up and back at down
vd0 D0 0 pwl(0 {vddl*bit(ctlmask0, low)} {up} {vddl*bit(ctlmask0, low)} {up+edge} {vddl*bit(ctlmask0, high)} {down} {vddl*bit(ctlmask0, high)} {down+edge} {vddl*bit(ctlmask0, low)})
vd1 D1 0 pwl(0 {vddl*bit(ctlmask1, low)} {up} {vddl*bit(ctlmask1, low)} {up+edge} {vddl*bit(ctlmask1, high)} {down} {vddl*bit(ctlmask1, high)} {down+edge} {vddl*bit(ctlmask1, low)})
vd2 D2 0 pwl(0 {vddl*bit(ctlmask2, low)} {up} {vddl*bit(ctlmask2, low)} {up+edge} {vddl*bit(ctlmask2, high)} {down} {vddl*bit(ctlmask2, high)} {down+edge} {vddl*bit(ctlmask2, low)})
vd3 D3 0 pwl(0 {vddl*bit(ctlmask3, low)} {up} {vddl*bit(ctlmask3, low)} {up+edge} {vddl*bit(ctlmask3, high)} {down} {vddl*bit(ctlmask3, high)} {down+edge} {vddl*bit(ctlmask3, low)})
vd4 D4 0 pwl(0 {vddl*bit(ctlmask4, low)} {up} {vddl*bit(ctlmask4, low)} {up+edge} {vddl*bit(ctlmask4, high)} {down} {vddl*bit(ctlmask4, high)} {down+edge} {vddl*bit(ctlmask4, low)})
vd5 D5 0 pwl(0 {vddl*bit(ctlmask5, low)} {up} {vddl*bit(ctlmask5, low)} {up+edge} {vddl*bit(ctlmask5, high)} {down} {vddl*bit(ctlmask5, high)} {down+edge} {vddl*bit(ctlmask5, low)})
vd6 D6 0 pwl(0 {vddl*bit(ctlmask6, low)} {up} {vddl*bit(ctlmask6, low)} {up+edge} {vddl*bit(ctlmask6, high)} {down} {vddl*bit(ctlmask6, high)} {down+edge} {vddl*bit(ctlmask6, low)})
vd7 D7 0 pwl(0 {vddl*bit(ctlmask7, low)} {up} {vddl*bit(ctlmask7, low)} {up+edge} {vddl*bit(ctlmask7, high)} {down} {vddl*bit(ctlmask7, high)} {down+edge} {vddl*bit(ctlmask7, low)})
vd8 D8 0 pwl(0 {vddl*bit(ctlmask8, low)} {up} {vddl*bit(ctlmask8, low)} {up+edge} {vddl*bit(ctlmask8, high)} {down} {vddl*bit(ctlmask8, high)} {down+edge} {vddl*bit(ctlmask8, low)})
vd9 D9 0 pwl(0 {vddl*bit(ctlmask9, low)} {up} {vddl*bit(ctlmask9, low)} {up+edge} {vddl*bit(ctlmask9, high)} {down} {vddl*bit(ctlmask9, high)} {down+edge} {vddl*bit(ctlmask9, low)})
vd10 D10 0 pwl(0 {vddl*bit(ctlmask10, low)} {up} {vddl*bit(ctlmask10, low)} {up+edge} {vddl*bit(ctlmask10, high)} {down} {vddl*bit(ctlmask10, high)} {down+edge} {vddl*bit(ctlmask10, low)})
vd11 D11 0 pwl(0 {vddl*bit(ctlmask11, low)} {up} {vddl*bit(ctlmask11, low)} {up+edge} {vddl*bit(ctlmask11, high)} {down} {vddl*bit(ctlmask11, high)} {down+edge} {vddl*bit(ctlmask11, low)})
vd12 D12 0 pwl(0 {vddl*bit(ctlmask12, low)} {up} {vddl*bit(ctlmask12, low)} {up+edge} {vddl*bit(ctlmask12, high)} {down} {vddl*bit(ctlmask12, high)} {down+edge} {vddl*bit(ctlmask12, low)})
vd13 D13 0 pwl(0 {vddl*bit(ctlmask13, low)} {up} {vddl*bit(ctlmask13, low)} {up+edge} {vddl*bit(ctlmask13, high)} {down} {vddl*bit(ctlmask13, high)} {down+edge} {vddl*bit(ctlmask13, low)})
vd14 D14 0 pwl(0 {vddl*bit(ctlmask14, low)} {up} {vddl*bit(ctlmask14, low)} {up+edge} {vddl*bit(ctlmask14, high)} {down} {vddl*bit(ctlmask14, high)} {down+edge} {vddl*bit(ctlmask14, low)})
vd15 D15 0 pwl(0 {vddl*bit(ctlmask15, low)} {up} {vddl*bit(ctlmask15, low)} {up+edge} {vddl*bit(ctlmask15, high)} {down} {vddl*bit(ctlmask15, high)} {down+edge} {vddl*bit(ctlmask15, low)})
vd16 D16 0 pwl(0 {vddl*bit(ctlmask16, low)} {up} {vddl*bit(ctlmask16, low)} {up+edge} {vddl*bit(ctlmask16, high)} {down} {vddl*bit(ctlmask16, high)} {down+edge} {vddl*bit(ctlmask16, low)})
vd17 D17 0 pwl(0 {vddl*bit(ctlmask17, low)} {up} {vddl*bit(ctlmask17, low)} {up+edge} {vddl*bit(ctlmask17, high)} {down} {vddl*bit(ctlmask17, high)} {down+edge} {vddl*bit(ctlmask17, low)})
vd18 D18 0 pwl(0 {vddl*bit(ctlmask18, low)} {up} {vddl*bit(ctlmask18, low)} {up+edge} {vddl*bit(ctlmask18, high)} {down} {vddl*bit(ctlmask18, high)} {down+edge} {vddl*bit(ctlmask18, low)})
vd19 D19 0 pwl(0 {vddl*bit(ctlmask19, low)} {up} {vddl*bit(ctlmask19, low)} {up+edge} {vddl*bit(ctlmask19, high)} {down} {vddl*bit(ctlmask19, high)} {down+edge} {vddl*bit(ctlmask19, low)})

* no signal: the input pair sits at its common mode through 500 Ohm a side
vcm SI 0 {incm}
rsp SI INP 500
rsn SI INN 500

.include $ROOT/benches/solver.inc
.option method=gear reltol=1e-3
.tran 1n {stop} 0 20n

* the codes, timing and CTL words that step_post.py reads from the log
.csparam step_low={low}
.csparam step_high={high}
.csparam step_up={up}
.csparam step_down={down}
.csparam step_stop={stop}
.csparam step_word_low={word(low)}
.csparam step_word_high={word(high)}

.control
set wr_singlescale
echo "step_codes $&step_low $&step_high"
echo "step_timing $&step_up $&step_down $&step_stop"
echo "step_words $&step_word_low $&step_word_high"
save v(outp) v(outn) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n) v(xdut.s3p) v(xdut.s3n)
+ v(ctl0) v(ctl1) v(ctl2) v(ctl3) v(ctl4) v(ctl5) v(ctl6) v(ctl7) v(ctl8) v(ctl9)
+ v(ctl10) v(ctl11) v(ctl12) v(ctl13) v(ctl14) v(ctl15) v(ctl16) v(ctl17) v(ctl18) v(ctl19) v(vddl)
run
let cm_s1 = (v(xdut.s1p) + v(xdut.s1n)) / 2
let cm_s2 = (v(xdut.s2p) + v(xdut.s2n)) / 2
let cm_s3 = (v(xdut.s3p) + v(xdut.s3n)) / 2
let cm_out = (v(outp) + v(outn)) / 2
* CTL as a binary word in two halves, so that wrdata keeps every bit
let word_low = (v(ctl0) + 2 * v(ctl1) + 4 * v(ctl2) + 8 * v(ctl3) + 16 * v(ctl4) + 32 * v(ctl5)
+ + 64 * v(ctl6) + 128 * v(ctl7) + 256 * v(ctl8) + 512 * v(ctl9)) / v(vddl)
let word_high = (v(ctl10) + 2 * v(ctl11) + 4 * v(ctl12) + 8 * v(ctl13) + 16 * v(ctl14) + 32 * v(ctl15)
+ + 64 * v(ctl16) + 128 * v(ctl17) + 256 * v(ctl18) + 512 * v(ctl19)) / v(vddl)
wrdata step_wave.txt cm_s1 cm_s2 cm_s3 cm_out word_low word_high
.endc
