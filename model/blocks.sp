* NAKIVA model: the blocks' levels, the stage's swing and every block's gain and band
.include $ROOT/model/blocks.inc
.include $ROOT/benches/solver.inc
* Every analysis starts from nothing, where direct Newton does not converge, so it goes
* straight to gmin stepping. With keepopinfo each AC analysis leaves its operating point as a
* plot, which gives the levels without an operating point of their own.
.option method=gear reltol=1e-4 noopiter gminfactor=5 keepopinfo

* lines at each setting: 0 to 7 are the stage's 4 h + r at tap 0, 8 to 11 the taps with the
* stage at h = 1, r = 3
.csparam line_level={vddl}
.control
set wr_singlescale
set num_threads=1
save v(sxp) v(sxn) v(xp) v(xn) v(yp) v(yn) v(zp) v(zn) v(outp) v(outn)
compose r1 values 0 1 1 1 0 1 1 1 1 1 1 1
compose r2 values 0 0 1 1 0 0 1 1 1 1 1 1
compose r3 values 0 0 0 1 0 0 0 1 1 1 1 1
compose hh values 0 0 0 0 1 1 1 1 1 1 1 1
compose t0 values 1 1 1 1 1 1 1 1 1 0 0 0
compose t1 values 0 0 0 0 0 0 0 0 0 1 0 0
compose t2 values 0 0 0 0 0 0 0 0 0 0 1 0
compose t3 values 0 0 0 0 0 0 0 0 0 0 0 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  setplot const
  let level = line_level * r1[$k]
  alter vr1 dc = $&level
  let level = line_level * r2[$k]
  alter vr2 dc = $&level
  let level = line_level * r3[$k]
  alter vr3 dc = $&level
  let level = line_level * hh[$k]
  alter vh dc = $&level
  let level = line_level * t0[$k]
  alter vt0 dc = $&level
  let level = line_level * t1[$k]
  alter vt1 dc = $&level
  let level = line_level * t2[$k]
  alter vt2 dc = $&level
  let level = line_level * t3[$k]
  alter vt3 dc = $&level

  ac dec 10 1k 1g
  let stage_db = db((v(xp) - v(xn)) / (v(sxp) - v(sxn)))
  let att_db = db((v(yp) - v(yn)) / (v(xp) - v(xn)))
  let buf_db = db((v(outp) - v(outn)) / (v(zp) - v(zn)))
  let stage_to_out = mag((v(outp) - v(outn)) / (v(sxp) - v(sxn)))
  let att_to_out = mag((v(outp) - v(outn)) / (v(xp) - v(xn)))
  let buf_to_out = mag((v(outp) - v(outn)) / (v(zp) - v(zn)))
  wrdata ac_{$k}.txt stage_db att_db buf_db stage_to_out att_to_out buf_to_out

  * levels at the AC analysis's own operating point
  setplot previous
  echo "levels $k $&v(xp) $&v(xn) $&v(yp) $&v(yn) $&v(zp) $&v(zn) $&v(outp) $&v(outn)"
  destroy all

  * The stage's transfer, for its swing limit. From 100 mV steps Newton often missed the
  * next point in the high-gain middle, where ngspice then starts over with gmin stepping.
  if $k < 8
    dc vip 0.65 2.65 0.05
    let stage_in = v(sxp) - v(sxn)
    let stage_out = v(xp) - v(xn)
    wrdata dc_{$k}.txt stage_in stage_out
    destroy all
  end
end
.endc
