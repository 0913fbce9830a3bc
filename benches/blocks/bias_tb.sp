NAKIVA bias cell block testbench

.option method=gear reltol=1e-4
.include $ROOT/benches/blocks/bias_fixture.inc

.control
set outputs = ( s1 s2 s3 a1 a2 buf )
save v(vdd) v(iref) i(vidd)
foreach out $outputs
  save v(ib_$out) i(vsense_$out)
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
.endc
