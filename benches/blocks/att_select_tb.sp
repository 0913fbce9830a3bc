nakiva_att tap-3 select timing with the tap lines from level shifters
.option method=gear reltol=1e-4
.csparam vdd_level={vdd}

* supplies, IB from the bias block's mirror
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vss vss 0 0
Vbias vdd_bias 0 {vdd}
Iib vdd_bias ib 10u
Rib vdd_bias ib 10meg

* decoder lines: tap 2 until 100 ns, tap 3 until 200 ns, no tap until 300 ns, then tap 0
Vd0 d0 0 pwl(0 0 300n 0 300.2n {vddl})
Vd1 d1 0 0
Vd2 d2 0 pwl(0 {vddl} 100n {vddl} 100.2n 0)
Vd3 d3 0 pwl(0 0 100n 0 100.2n {vddl} 200n {vddl} 200.2n 0)
xb0 in0 d0 vddl 0 sg13g2_buf_1
xb1 in1 d1 vddl 0 sg13g2_buf_1
xb2 in2 d2 vddl 0 sg13g2_buf_1
xb3 in3 d3 vddl 0 sg13g2_buf_1
xls0 vdd vddl vss in0 t0 t0b nakiva_ls
xls1 vdd vddl vss in1 t1 t1b nakiva_ls
xls2 vdd vddl vss in2 t2 t2b nakiva_ls
xls3 vdd vddl vss in3 t3 t3b nakiva_ls

* control routes, about 150 um each as in the chain
xw0 t0 vss cparasitic c=15f
xw1 t1 vss cparasitic c=15f
xw2 t2 vss cparasitic c=15f
xw3 t3 vss cparasitic c=15f
xwb0 t0b vss cparasitic c=15f
xwb1 t1b vss cparasitic c=15f
xwb2 t2b vss cparasitic c=15f
xwb3 t3b vss cparasitic c=15f

* previous stage at its common mode, 54 kOhm a side, no signal
Vcm cm 0 {vdd - 0.8}
Rsp cm inp 54k
Rsn cm inn 54k

Xatt vdd vss inp inn outp outn ib t0 t0b t1 t1b t2 t2b t3 t3b nakiva_att

* next stage's gates with their Miller capacitance, an estimate until the stage is drawn
xclp outp 0 cparasitic c=1p
xcln outn 0 cparasitic c=1p

.control
set num_threads=1
save v(t0) v(t0b) v(t3) v(t3b) v(xatt.tap3_sel) v(xatt.tap3_selb)
tran 0.05n 400n
let half = vdd_level / 2

* tap 2 to tap 3: the decoded select against the plain T3 line
meas tran t3_on when v(t3)=half rise=1 from=100n
meas tran t3b_on when v(t3b)=half fall=1 from=100n
meas tran sel_on when v(xatt.tap3_sel)=half rise=1 from=100n
meas tran selb_on when v(xatt.tap3_selb)=half fall=1 from=100n
let sel_on_lag_ns = (sel_on - t3_on) * 1e9
let selb_on_lag_ns = (selb_on - t3b_on) * 1e9
echo "sel_on_lag_ns = $&sel_on_lag_ns"
echo "selb_on_lag_ns = $&selb_on_lag_ns"

* tap 3 to no tap: tap 3 must stay selected
meas tran sel_hold min v(xatt.tap3_sel) from=210n to=300n
meas tran selb_hold max v(xatt.tap3_selb) from=210n to=300n
let sel_dip_mv = (vdd_level - sel_hold) * 1000
let selb_rise_mv = selb_hold * 1000
echo "sel_dip_mv = $&sel_dip_mv"
echo "selb_rise_mv = $&selb_rise_mv"

* no tap to tap 0: tap 3 lets go after T0 has taken over
meas tran t0_on when v(t0)=half rise=1 from=300n
meas tran t0b_on when v(t0b)=half fall=1 from=300n
meas tran sel_off when v(xatt.tap3_sel)=half fall=1 from=300n
meas tran selb_off when v(xatt.tap3_selb)=half rise=1 from=300n
let sel_off_lag_ns = (sel_off - t0_on) * 1e9
let selb_off_lag_ns = (selb_off - t0b_on) * 1e9
echo "sel_off_lag_ns = $&sel_off_lag_ns"
echo "selb_off_lag_ns = $&selb_off_lag_ns"
.endc
