* NAKIVA chain input-referred noise at code 27
.include $ROOT/spice/nakiva_chain.spice
.include $ROOT/build/ctl_table.inc
.include $ROOT/benches/chain_fixture.inc
.include $ROOT/benches/ctl_levels.inc
.param code=27 incm=1.65

* The node shunt of the other chain decks, on the sparse solver because KLU breaks .noise.
* Without it the operating point at ss_hot ends in the transient fallback. The shunt is a
* conductance on the matrix diagonal, not a device, so it adds no noise source.
.option rshunt=1e12

* differential source, 500 Ohm a side, noiseless as the specification asks
vip SIP 0 dc {incm} ac 0.5
vin SIN 0 dc {incm} ac 0.5 180
rsp SIP INP 500 noisy=0
rsn SIN INN 500 noisy=0

.control
set wr_singlescale
ac lin 1 500k 500k
let gain = mag(v(outp)-v(outn))
wrdata noise_gain.txt gain

* a 20 kHz band around the IF gives each device's density at 500 kHz
noise v(outp,outn) vip lin 5 490k 510k 1
setplot noise1
wrdata noise_out.txt onoise_spectrum
wrdata noise_in.txt inoise_spectrum
setplot noise2
print all > noise_parts.txt
.endc
