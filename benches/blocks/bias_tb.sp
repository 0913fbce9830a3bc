NAKIVA bias cell block testbench

.option method=gear reltol=1e-4

* supply ramps up, as at power-on
vdd vdd 0 pwl(0 0 2u {vdd})
vidd vdd vddbias 0

* reference from outside the IP
iref vdd iref 10u
rref vdd iref 10meg

xbias vddbias 0 iref ib_s1 ib_s2 ib_s3 ib_a1 ib_a2 ib_buf nakiva_bias

* each IB pin into the receiving block's own input devices
vsense_s1 ib_s1 load_s1 0
xmd1 load_s1 load_s1 vnb1 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr1 vnb1 vnb1 0 0 sg13_hv_nmos w=24u l=11u ng=8 m=1 as=5.46p ad=4.56p ps=33.64u pd=27.04u
vsense_s2 ib_s2 load_s2 0
xmd2 load_s2 load_s2 vnb2 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr2 vnb2 vnb2 0 0 sg13_hv_nmos w=24u l=11u ng=8 m=1 as=5.46p ad=4.56p ps=33.64u pd=27.04u
vsense_s3 ib_s3 load_s3 0
xmd3 load_s3 load_s3 vnb3 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr3 vnb3 vnb3 0 0 sg13_hv_nmos w=24u l=11u ng=8 m=1 as=5.46p ad=4.56p ps=33.64u pd=27.04u

vsense_a1 ib_a1 load_a1 0
xmib11 load_a1 load_a1 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmib12 load_a1 load_a1 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmib13 load_a1 load_a1 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmib14 load_a1 load_a1 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vsense_a2 ib_a2 load_a2 0
xmib21 load_a2 load_a2 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmib22 load_a2 load_a2 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmib23 load_a2 load_a2 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmib24 load_a2 load_a2 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

vsense_buf ib_buf load_buf 0
xmref load_buf load_buf 0 0 sg13_hv_nmos w=160u l=20u ng=2 m=1 as=54.4p ad=30.4p ps=321.36u pd=160.76u

.control
set outputs = ( s1 s2 s3 a1 a2 buf )
save v(vdd) v(iref) i(vidd)
foreach out $outputs
  save v(ib_$out) i(vsense_$out)
end
foreach dev mp0 mp1 mp2 mp3 mp4 mp5 mp6
  save @n.xbias.x{$dev}.nsg13_hv_pmos[vds] @n.xbias.x{$dev}.nsg13_hv_pmos[vdss]
end
foreach dev mn0 mn1
  save @n.xbias.x{$dev}.nsg13_hv_nmos[vds] @n.xbias.x{$dev}.nsg13_hv_nmos[vdss]
end

tran 10n 20u

* settled levels over the last 5 us
* A failed meas keeps the value its name held, so every name starts at a marker that
* is reported as an error if it survives.
let iref_current = 10e-6 + (v(vdd) - v(iref))/10e6
foreach name iref_in idd_cell v_iref
  let {$name} = -1e9
end
meas tran iref_in avg iref_current from=15u to=20u
meas tran idd_cell avg i(vidd) from=15u to=20u
meas tran v_iref avg v(iref) from=15u to=20u
foreach out $outputs
  let i_{$out} = -1e9
  let v_{$out} = -1e9
  meas tran i_{$out} avg i(vsense_{$out}) from=15u to=20u
  meas tran v_{$out} avg v(ib_{$out}) from=15u to=20u
end
foreach name iref_in idd_cell v_iref i_s1 i_s2 i_s3 i_a1 i_a2 i_buf v_s1 v_s2 v_s3 v_a1 v_a2 v_buf
  let probe = {$name}
  if probe = -1e9
    echo "error: measure $name failed"
  end
end

let iref_ua = iref_in*1e6
let idd_cell_ua = idd_cell*1e6
let iref_pin_v = v_iref
print iref_ua idd_cell_ua iref_pin_v
let worst = 0
foreach out $outputs
  let value = i_{$out}*1e6
  echo "ib_{$out}_ua = $&value"
  let value = v_{$out}
  echo "pin_{$out}_v = $&value"
  let error = abs(i_{$out}/iref_in - 1)*100
  if error > worst
    let worst = error
  end
end
* largest copy error against the current that reaches IREF
let ib_error_pct = worst
print ib_error_pct

* least VDS - VDSAT over the settled window
let outside = 1e3*(time lt 15e-6)
foreach dev mp0 mp1 mp2 mp3 mp4 mp5 mp6
  let margin = -1e3
  let margin = @n.xbias.x{$dev}.nsg13_hv_pmos[vds] - @n.xbias.x{$dev}.nsg13_hv_pmos[vdss]
  let least = vecmin(margin + outside)
  if least < -100
    echo "error: no record for $dev"
  end
  echo "headroom_$dev = $&least"
end
foreach dev mn0 mn1
  let margin = -1e3
  let margin = @n.xbias.x{$dev}.nsg13_hv_nmos[vds] - @n.xbias.x{$dev}.nsg13_hv_nmos[vdss]
  let least = vecmin(margin + outside)
  if least < -100
    echo "error: no record for $dev"
  end
  echo "headroom_$dev = $&least"
end
.endc
