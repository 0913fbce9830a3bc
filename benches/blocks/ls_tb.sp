* nakiva_ls block testbench
.option method=gear reltol=1e-4
.csparam vdd_level={vdd}
.csparam vddl_level={vddl}

* supplies
* The driver has a VDDL source of its own, so i(vddl) is the cell's current alone.
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
VDRIVE vdrive 0 {vddl}

* kit buffer drives IN
VA a 0 PULSE(0 {vddl} 20n 0.2n 0.2n 199.8n 400n)
XDRIVE in a vdrive 0 sg13g2_buf_1

XLS vdd vddl 0 in out outb nakiva_ls

* switch gates of one stage or attenuator
COUT out 0 0.5p
COUTB outb 0 0.5p

.control
save v(in) v(out) v(outb) i(vdd) i(vddl)
tran 10p 400n

let in_half = vddl_level/2
let out_half = vdd_level/2

* edges
meas tran delay_out_rise trig v(in) val=$&in_half rise=1 targ v(out) val=$&out_half rise=1
meas tran delay_outb_fall trig v(in) val=$&in_half rise=1 targ v(outb) val=$&out_half fall=1
meas tran delay_out_fall trig v(in) val=$&in_half fall=1 targ v(out) val=$&out_half fall=1
meas tran delay_outb_rise trig v(in) val=$&in_half fall=1 targ v(outb) val=$&out_half rise=1
let delay_out_rise_ns = delay_out_rise*1e9
let delay_outb_fall_ns = delay_outb_fall*1e9
let delay_out_fall_ns = delay_out_fall*1e9
let delay_outb_rise_ns = delay_outb_rise*1e9
let skew_in_rise_ns = (delay_outb_fall - delay_out_rise)*1e9
let skew_in_fall_ns = (delay_out_fall - delay_outb_rise)*1e9
print delay_out_rise_ns delay_outb_fall_ns delay_out_fall_ns delay_outb_rise_ns
print skew_in_rise_ns skew_in_fall_ns

* settled levels
meas tran out_at_high find v(out) at=215n
meas tran outb_at_high find v(outb) at=215n
meas tran out_at_low find v(out) at=395n
meas tran outb_at_low find v(outb) at=395n
let out_high_mv = (vdd_level - out_at_high)*1e3
let outb_low_mv = outb_at_high*1e3
let out_low_mv = out_at_low*1e3
let outb_high_mv = (vdd_level - outb_at_low)*1e3
print out_high_mv outb_low_mv out_low_mv outb_high_mv

* idle current, IN high then IN low
meas tran idd_high avg i(vdd) from=120n to=215n
meas tran iddl_high avg i(vddl) from=120n to=215n
meas tran idd_low avg i(vdd) from=320n to=395n
meas tran iddl_low avg i(vddl) from=320n to=395n
let idd_high_na = -idd_high*1e9
let iddl_high_na = -iddl_high*1e9
let idd_low_na = -idd_low*1e9
let iddl_low_na = -iddl_low*1e9
print idd_high_na iddl_high_na idd_low_na iddl_low_na
.endc
