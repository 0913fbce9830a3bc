* NAKIVA chain common mode at every code
.include $ROOT/spice/nakiva_chain.spice
.include $ROOT/build/ctl_table.inc
.include $ROOT/benches/chain_fixture.inc
.include $ROOT/benches/ctl_levels.inc
.param code=27 incm=1.65

* the input held at its common mode through 500 Ohm a side
vcm SI 0 {incm}
rsp SI INP 500
rsn SI INN 500

* resistor current of each stage at r = 3 (code 27): the drop across its 34 load units over
* the resistance of 34 units, from one unit of the same shape with 24 mV across it in the bench
vunit UNIT 0 24m
xunit UNIT 0 0 rppd w=2e-6 l=12.1e-6 m=1 b=0

.include $ROOT/benches/solver.inc
.option method=gear reltol=1e-4

.control
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27
  alter vcodev dc = $c
  op
  let s1 = (v(xdut.s1p) + v(xdut.s1n)) / 2
  let s2 = (v(xdut.s2p) + v(xdut.s2n)) / 2
  let s3 = (v(xdut.s3p) + v(xdut.s3n)) / 2
  let out = (v(outp) + v(outn)) / 2
  echo "cmrow $c $&s1 $&s2 $&s3 $&out $&v(vdd)"
  echo "lsrow $c $&v(xdut.c0) $&v(xdut.c0b) $&v(xdut.c1) $&v(xdut.c1b) $&v(xdut.c2) $&v(xdut.c2b) $&v(xdut.c3) $&v(xdut.c3b) $&v(xdut.c4) $&v(xdut.c4b) $&v(xdut.c5) $&v(xdut.c5b) $&v(xdut.c6) $&v(xdut.c6b) $&v(xdut.c7) $&v(xdut.c7b) $&v(xdut.c8) $&v(xdut.c8b) $&v(xdut.c9) $&v(xdut.c9b) $&v(xdut.c10) $&v(xdut.c10b) $&v(xdut.c11) $&v(xdut.c11b) $&v(xdut.c12) $&v(xdut.c12b) $&v(xdut.c13) $&v(xdut.c13b) $&v(xdut.c14) $&v(xdut.c14b) $&v(xdut.c15) $&v(xdut.c15b) $&v(xdut.c16) $&v(xdut.c16b) $&v(xdut.c17) $&v(xdut.c17b) $&v(xdut.c18) $&v(xdut.c18b) $&v(xdut.c19) $&v(xdut.c19b)"
  destroy all
end

alter vcodev dc = 27
op
let runits = 34 * 24m / abs(i(vunit))
let ir1 = 1e6 * (v(vdd) - (v(xdut.s1p) + v(xdut.s1n)) / 2) / runits
let ir2 = 1e6 * (v(vdd) - (v(xdut.s2p) + v(xdut.s2n)) / 2) / runits
let ir3 = 1e6 * (v(vdd) - (v(xdut.s3p) + v(xdut.s3n)) / 2) / runits
echo "ir_s1_ua = $&ir1"
echo "ir_s2_ua = $&ir2"
echo "ir_s3_ua = $&ir3"
.endc
