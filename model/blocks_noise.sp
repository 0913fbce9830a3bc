* NAKIVA model: each block's own noise at every setting
* KLU breaks .noise, so this deck keeps the sparse solver. Without the node shunt
* each operating point here took about 25 s of gmin stepping at tt; with it, about 5 s. The
* shunt is a conductance on the matrix diagonal, not a device, so it adds no noise source.
.include $ROOT/model/blocks.inc
.option method=gear reltol=1e-4 rshunt=1e12

* lines at each setting: 0 to 7 are the stage's 4 h + r at tap 0, 8 to 11 the taps with the
* stage at h = 1, r = 3
.csparam line_level={vddl}
.control
set wr_singlescale
set num_threads=1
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

  * each device's noise at the output over a 20 kHz band around the IF
  noise v(outp,outn) vip lin 3 490k 510k 1
  setplot noise2
  print all > noise_{$k}.txt
  destroy all
end
.endc
