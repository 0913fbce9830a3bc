* NAKIVA model bench: the transistor chain's gain at 500 kHz at every code
.include $ROOT/spice/nakiva_chain.spice
.include $ROOT/build/ctl_table.inc
.include $ROOT/benches/chain_fixture.inc
.include $ROOT/benches/ctl_levels.inc
.param code=27

vip SIP 0 dc 1.65 ac 0.5
vin SIN 0 dc 1.65 ac 0.5 180
rsp SIP INP 500
rsn SIN INN 500

.include $ROOT/benches/solver.inc
* Every AC analysis starts from nothing, where direct Newton does not converge, so it goes
* straight to gmin stepping. With keepopinfo it leaves its operating point as a plot.
.option method=gear reltol=1e-4 noopiter gminfactor=5 keepopinfo

.control
set wr_singlescale
set num_threads=1
save v(outp) v(outn)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26
  alter vcodev dc = $c
  ac lin 1 500k 500k
  let gain = db(v(outp) - v(outn))
  echo "chain_gain $c $&gain"
  destroy all
end

* code 27: the gain, the output level at the same operating point, and the band
alter vcodev dc = 27
ac lin 1 500k 500k
let gain = db(v(outp) - v(outn))
echo "chain_gain 27 $&gain"
setplot previous
echo "chain_out_cm $&v(outp) $&v(outn)"
destroy all
ac dec 20 1k 100meg
let gain = db(v(outp) - v(outn))
wrdata chain_sweep.txt gain
.endc
