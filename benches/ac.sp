* NAKIVA chain AC at every code
.include $ROOT/spice/nakiva_chain.spice
.include $ROOT/build/ctl_table.inc
.include $ROOT/benches/chain_fixture.inc
.include $ROOT/benches/ctl_levels.inc
.param code=27 incm=1.65

* differential source, 500 Ohm a side
vip SIP 0 dc {incm} ac 0.5
vin SIN 0 dc {incm} ac 0.5 180
rsp SIP INP 500
rsn SIN INN 500

.include $ROOT/benches/solver.inc
* Every AC analysis starts from nothing, where direct Newton does not converge, so it goes
* straight to gmin stepping.
.option method=gear reltol=1e-4 noopiter gminfactor=5

.control
set wr_singlescale
save v(outp) v(outn)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27
  alter vcodev dc = $c
  ac dec 40 1k 100meg
  let gain = db(v(outp)-v(outn))
  wrdata ac_{$c}.txt gain
  destroy all
end
.endc
