* nakiva_ls without VDDL: the state that the latch takes as VDD comes up with VDDL held at 0
.option method=gear reltol=1e-4
.csparam vdd_level={vdd}

* VDD rises from 0 in 5 us, VDDL stays at 0, and IN comes from a kit buffer on the same
* dead supply, as in the chain while the decoder's supply is down
vdd vdd 0 PWL(0 0 5u {vdd})
vddl vddl 0 0
vdrive vdrive 0 0
va a 0 0
xdriver in a vdrive 0 sg13g2_buf_1

xls vdd vddl 0 in out outb nakiva_ls

* the route on each output, as the chain estimates it
xw out 0 cparasitic c=15f
xwb outb 0 cparasitic c=15f

.control
save v(out) v(outb) v(xls.latch) v(xls.latchb) i(vdd)
tran 1n 20u

* A failed meas keeps the value its name held, so every name starts at a marker that is
* reported as an error if it survives.
foreach name out outb latch latchb idd
  let {$name}_at = -1e9
end
meas tran out_at find v(out) at=19u
meas tran outb_at find v(outb) at=19u
meas tran latch_at find v(xls.latch) at=19u
meas tran latchb_at find v(xls.latchb) at=19u
meas tran idd_at avg i(vdd) from=15u to=19u
foreach name out outb latch latchb idd
  let probe = {$name}_at
  if probe = -1e9
    echo "error: measure {$name}_at failed"
  end
end

* levels as distances from the rail that each node should rest at (OUT and LATCH at VSS,
* OUTB and LATCHB at VDD), and the settled current from VDD
let out_low_mv = out_at*1e3
let outb_high_mv = (vdd_level - outb_at)*1e3
let latch_low_mv = latch_at*1e3
let latchb_high_mv = (vdd_level - latchb_at)*1e3
let idd_novddl_na = -idd_at*1e9
print out_low_mv outb_high_mv latch_low_mv latchb_high_mv idd_novddl_na
.endc
