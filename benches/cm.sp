* NAKIVA chain common mode at every code
.include $ROOT/spice/nakiva_chain.spice
.include $ROOT/build/ctl_table.inc
.include $ROOT/benches/chain_fixture.inc
.param incm=1.65

* the input held at its common mode through 500 Ohm a side
vcm SI 0 {incm}
rsp SI INP 500
rsn SI INN 500

* resistor current of each stage at r = 3 (code 27): the drop across its 34 load units over
* the resistance of 34 units, from one unit of the same shape with 24 mV across it in the bench
vunit UNIT 0 24m
xunit UNIT 0 0 rppd w=2e-6 l=12.1e-6 m=1 b=0

* One DC sweep visits every code, each point starting from the last. On the first drawn
* stage a step that raised an r1 or r2 line, or moved an attenuator from tap 3 to tap 2, was
* out of Newton's reach from the previous point, and this order had no such step. With the
* stage's dump path every step that moves an r line is out of reach as well (22 of the 27 at
* tt), and ngspice starts those points over with gmin stepping; the order is kept.
vstep STEP 0 0
bcode CODEV 0 v = pwl(v(step), 0, 27, 1, 26, 2, 25, 3, 24, 4, 23, 5, 22, 6, 21, 7, 20, 8, 19,
+ 9, 18, 10, 17, 11, 16, 12, 12, 13, 11, 14, 5, 15, 15, 16, 14, 17, 13, 18, 8, 19, 7, 20, 6,
+ 21, 10, 22, 4, 23, 9, 24, 3, 25, 2, 26, 1, 27, 0)

* buffer inputs for the visited code, from the decoder's table (bit k for CTL k)
.func ctlbit(mask, c) = floor(mask / pwr(2, floor(c + 0.5))) - 2 * floor(mask / pwr(2, floor(c + 0.5) + 1))
bc0 D0 0 v = {vddl} * ctlbit(ctlmask0, v(codev))
bc1 D1 0 v = {vddl} * ctlbit(ctlmask1, v(codev))
bc2 D2 0 v = {vddl} * ctlbit(ctlmask2, v(codev))
bc3 D3 0 v = {vddl} * ctlbit(ctlmask3, v(codev))
bc4 D4 0 v = {vddl} * ctlbit(ctlmask4, v(codev))
bc5 D5 0 v = {vddl} * ctlbit(ctlmask5, v(codev))
bc6 D6 0 v = {vddl} * ctlbit(ctlmask6, v(codev))
bc7 D7 0 v = {vddl} * ctlbit(ctlmask7, v(codev))
bc8 D8 0 v = {vddl} * ctlbit(ctlmask8, v(codev))
bc9 D9 0 v = {vddl} * ctlbit(ctlmask9, v(codev))
bc10 D10 0 v = {vddl} * ctlbit(ctlmask10, v(codev))
bc11 D11 0 v = {vddl} * ctlbit(ctlmask11, v(codev))
bc12 D12 0 v = {vddl} * ctlbit(ctlmask12, v(codev))
bc13 D13 0 v = {vddl} * ctlbit(ctlmask13, v(codev))
bc14 D14 0 v = {vddl} * ctlbit(ctlmask14, v(codev))
bc15 D15 0 v = {vddl} * ctlbit(ctlmask15, v(codev))
bc16 D16 0 v = {vddl} * ctlbit(ctlmask16, v(codev))
bc17 D17 0 v = {vddl} * ctlbit(ctlmask17, v(codev))
bc18 D18 0 v = {vddl} * ctlbit(ctlmask18, v(codev))
bc19 D19 0 v = {vddl} * ctlbit(ctlmask19, v(codev))

.include $ROOT/benches/solver.inc
* The first point starts from nothing, where direct Newton does not converge, so it goes
* straight to gmin stepping.
.option method=gear reltol=1e-4 noopiter gminfactor=5

.control
set wr_singlescale
save v(codev) v(vdd) i(vunit) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n) v(xdut.s3p) v(xdut.s3n) v(outp) v(outn)
+ v(xdut.c0) v(xdut.c0b) v(xdut.c1) v(xdut.c1b) v(xdut.c2) v(xdut.c2b) v(xdut.c3) v(xdut.c3b) v(xdut.c4) v(xdut.c4b)
+ v(xdut.c5) v(xdut.c5b) v(xdut.c6) v(xdut.c6b) v(xdut.c7) v(xdut.c7b) v(xdut.c8) v(xdut.c8b) v(xdut.c9) v(xdut.c9b)
+ v(xdut.c10) v(xdut.c10b) v(xdut.c11) v(xdut.c11b) v(xdut.c12) v(xdut.c12b) v(xdut.c13) v(xdut.c13b) v(xdut.c14) v(xdut.c14b)
+ v(xdut.c15) v(xdut.c15b) v(xdut.c16) v(xdut.c16b) v(xdut.c17) v(xdut.c17b) v(xdut.c18) v(xdut.c18b) v(xdut.c19) v(xdut.c19b)
dc vstep 0 27 1
let s1 = (v(xdut.s1p) + v(xdut.s1n)) / 2
let s2 = (v(xdut.s2p) + v(xdut.s2n)) / 2
let s3 = (v(xdut.s3p) + v(xdut.s3n)) / 2
let out = (v(outp) + v(outn)) / 2
let iunit = i(vunit)
wrdata cm_codes.txt v(codev) s1 s2 s3 out v(vdd) iunit
+ v(xdut.c0) v(xdut.c0b) v(xdut.c1) v(xdut.c1b) v(xdut.c2) v(xdut.c2b) v(xdut.c3) v(xdut.c3b) v(xdut.c4) v(xdut.c4b)
+ v(xdut.c5) v(xdut.c5b) v(xdut.c6) v(xdut.c6b) v(xdut.c7) v(xdut.c7b) v(xdut.c8) v(xdut.c8b) v(xdut.c9) v(xdut.c9b)
+ v(xdut.c10) v(xdut.c10b) v(xdut.c11) v(xdut.c11b) v(xdut.c12) v(xdut.c12b) v(xdut.c13) v(xdut.c13b) v(xdut.c14) v(xdut.c14b)
+ v(xdut.c15) v(xdut.c15b) v(xdut.c16) v(xdut.c16b) v(xdut.c17) v(xdut.c17b) v(xdut.c18) v(xdut.c18b) v(xdut.c19) v(xdut.c19b)
.endc
