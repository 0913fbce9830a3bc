* NAKIVA chain HD3 at 0.5 Vpp differential output
.include $ROOT/spice/nakiva_chain.spice
.include $ROOT/build/ctl_table.inc
.include $ROOT/benches/chain_fixture.inc
.include $ROOT/benches/ctl_levels.inc
.param code=27 amp=1m incm=1.65

* differential source, 500 Ohm a side; amp is the peak differential input
vip SIP 0 dc {incm} ac 0.5 sin({incm} {amp/2} 500k)
vin SIN 0 dc {incm} ac 0.5 180 sin({incm} {-amp/2} 500k)
rsp SIP INP 500
rsn SIN INN 500

.include $ROOT/benches/solver.inc
* Each of the three analyses starts from nothing, where direct Newton does not converge, so it
* goes straight to gmin stepping.
.option method=gear reltol=1e-4 noopiter gminfactor=5

* The trim transient only has to hold the output's fundamental, so it runs on a coarser
* step and stops two periods after the couplings have settled.
.param trim_step=20n trim_start=8u trim_periods=2
.csparam trim_step={trim_step}
.csparam trim_start={trim_start}
.csparam trim_stop={trim_start + trim_periods / 500k}

.control
set wr_singlescale
save outp outn xdut.s1p xdut.s1n xdut.a1p xdut.a1n xdut.s2p xdut.s2n xdut.a2p xdut.a2n xdut.s3p xdut.s3n

* first guess from the small-signal gain
ac lin 1 500k 500k
let guess = 0.25 / mag(v(outp) - v(outn))
set amp_guess = "$&guess"
echo "input_guess_v = $amp_guess"
alterparam amp = $amp_guess
reset

* Trim: the fundamental at the output over whole periods of an evenly resampled record,
* and the input scaled once to 0.25 V peak out. An empty window divides by zero, which
* stops the run instead of leaving an old value.
tran $&trim_step $&trim_stop 0 $&trim_step
let trim_out = v(outp) - v(outn)
linearize trim_out
let window = (time gt trim_start - trim_step / 2) and (time lt trim_stop - trim_step / 2)
let in_phase = 2 * mean(window * trim_out * cos(2 * pi * 500k * time)) / mean(window)
let quadrature = 2 * mean(window * trim_out * sin(2 * pi * 500k * time)) / mean(window)
let trim_peak = sqrt(in_phase * in_phase + quadrature * quadrature)
let trim_vpp = 2 * trim_peak
let amp_trimmed = $amp_guess * 0.25 / trim_peak
echo "trim_vout_vpp = $&trim_vpp"
echo "input_peak_v = $&amp_trimmed"
alterparam amp = $&amp_trimmed
reset

* 15 us for the coupling transients, then 5 periods; an 8 ns step gives the figures of a 4 ns one
tran 8n 25u 0 8n
let out = v(outp) - v(outn)
let s1 = v(xdut.s1p) - v(xdut.s1n)
let a1 = v(xdut.a1p) - v(xdut.a1n)
let s2 = v(xdut.s2p) - v(xdut.s2n)
let a2 = v(xdut.a2p) - v(xdut.a2n)
let s3 = v(xdut.s3p) - v(xdut.s3n)
wrdata hd3_wave.txt out s1 a1 s2 a2 s3
.endc
