* NAKIVA chain HD3 at 0.5 Vpp differential output
.include $ROOT/spice/nakiva_chain.spice
.include $ROOT/build/ctl_table.inc
.include $ROOT/benches/chain_fixture.inc
.include $ROOT/benches/ctl_levels.inc
.param code=27 amp=1m

* differential source, 500 Ohm a side; amp is the peak differential input
vip SIP 0 dc 1.65 ac 0.5 sin(1.65 {amp/2} 500k)
vin SIN 0 dc 1.65 ac 0.5 180 sin(1.65 {-amp/2} 500k)
rsp SIP INP 500
rsn SIN INN 500

.include $ROOT/benches/solver.inc
.option method=gear reltol=1e-4

.control
set wr_singlescale
ac lin 1 500k 500k
let peak = 0.25 / mag(v(outp)-v(outn))
echo "input_peak_v = $&peak"
alterparam amp = $&peak
reset

* 15 us for the coupling transients, then 5 periods
tran 4n 25u 0 4n
let out = v(outp) - v(outn)
let s1 = v(xdut.s1p) - v(xdut.s1n)
let a1 = v(xdut.a1p) - v(xdut.a1n)
let s2 = v(xdut.s2p) - v(xdut.s2n)
let a2 = v(xdut.a2p) - v(xdut.a2n)
let s3 = v(xdut.s3p) - v(xdut.s3n)
wrdata hd3_wave.txt out s1 a1 s2 a2 s3
.endc
