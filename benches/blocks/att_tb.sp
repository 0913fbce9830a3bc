nakiva_att block bench
.param tap=0 amp=0.94
.option method=gear reltol=1e-4

* supplies; IB comes from nakiva_bias on a supply of its own, fed with IREF as in the chain,
* so i(vdd) is the attenuator's current alone and IB is the current that the chain delivers
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbias vdd_bias 0 {vdd}
Iref vdd_bias iref 10u
Rref vdd_bias iref 10meg
Xbias vdd_bias vss iref vdd_bias vdd_bias vdd_bias ib vdd_bias vdd_bias nakiva_bias

* one-hot tap select at 3.3 V levels; tap -1 selects none, and tap -2 holds every line and
* its complement low, as the level shifters leave them while VDDL is down
Vt0 t0 0 {tap == 0 ? vdd : 0}
Vt0b t0b 0 {tap == 0 || tap == -2 ? 0 : vdd}
Vt1 t1 0 {tap == 1 ? vdd : 0}
Vt1b t1b 0 {tap == 1 || tap == -2 ? 0 : vdd}
Vt2 t2 0 {tap == 2 ? vdd : 0}
Vt2b t2b 0 {tap == 2 || tap == -2 ? 0 : vdd}
Vt3 t3 0 {tap == 3 ? vdd : 0}
Vt3b t3b 0 {tap == 3 || tap == -2 ? 0 : vdd}

* previous stage: common mode VDD - 0.8 V, 54 kOhm a side, amp is Vpp differential
Vcm cm 0 {vdd - 0.8}
Vsp sp cm dc 0 ac 0.5 sin(0 {amp / 4} 500k)
Vsn sn cm dc 0 ac 0.5 180 sin(0 {-amp / 4} 500k)
Rsp sp inp 54k
Rsn sn inn 54k

Xatt vdd vss inp inn outp outn ib t0 t0b t1 t1b t2 t2b t3 t3b nakiva_att

* next stage's gates with their Miller capacitance, an estimate (att_stage_tb.sp has the stage)
xclp outp 0 cparasitic c=1p
xcln outn 0 cparasitic c=1p

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(sp) v(xatt.gate_bias) v(xatt.replica) v(xatt.headroom) v(xatt.triode) v(xatt.mid) i(vdd) @n.xatt.xmfp.nsg13_hv_pmos[gm] @n.xatt.xmfp.nsg13_hv_pmos[ids] @n.xatt.xmfn.nsg13_hv_pmos[gm] @n.xatt.xmfn.nsg13_hv_pmos[ids] @n.xatt.xmpair.nsg13_hv_nmos[ids]

* follower operating point
op
let gmid_p = abs(@n.xatt.xmfp.nsg13_hv_pmos[gm] / @n.xatt.xmfp.nsg13_hv_pmos[ids])
let gmid_n = abs(@n.xatt.xmfn.nsg13_hv_pmos[gm] / @n.xatt.xmfn.nsg13_hv_pmos[ids])
let follower_p = abs(@n.xatt.xmfp.nsg13_hv_pmos[ids]) * 1e6
let follower_n = abs(@n.xatt.xmfn.nsg13_hv_pmos[ids]) * 1e6
let pair_replica = abs(@n.xatt.xmpair.nsg13_hv_nmos[ids]) * 1e6
echo "gmid_follower_p = $&gmid_p"
echo "gmid_follower_n = $&gmid_n"
echo "follower_p_ua = $&follower_p"
echo "follower_n_ua = $&follower_n"
echo "pair_replica_ua = $&pair_replica"

* settled levels without signal, each figure starts at -999 in case its meas fails
alterparam amp=0
reset
tran 10n 20u
let cm_level = -999
let offset = -999
let idd = -999
let gate_bias = -999
let replica = -999
let headroom = -999
let triode = -999
let out_cm = (v(outp) + v(outn)) / 2
let out_diff = (v(outp) - v(outn)) * 1000
let supply = -i(vdd) * 1e6
meas tran cm_level avg out_cm from=15u to=20u
meas tran offset avg out_diff from=15u to=20u
meas tran idd avg supply from=15u to=20u
meas tran gate_bias avg v(xatt.gate_bias) from=15u to=20u
meas tran replica avg v(xatt.replica) from=15u to=20u
meas tran headroom avg v(xatt.headroom) from=15u to=20u
meas tran triode avg v(xatt.triode) from=15u to=20u
echo "cm_out_v = $&cm_level"
echo "offset_out_mv = $&offset"
echo "idd_ua = $&idd"
echo "gate_bias_v = $&gate_bias"
echo "replica_v = $&replica"
echo "headroom_v = $&headroom"
echo "triode_v = $&triode"

* small signal, every tap
alterparam amp=0.94
foreach k 0 1 2 3
  alterparam tap=$k
  reset
  ac dec 40 100 1g
  let gain = db(v(outp) - v(outn))
  let gain_mid = -999
  let peak = -999
  let flow = -999
  let fhigh = -999
  meas ac gain_mid find gain at=500k
  meas ac peak max gain
  let edge = peak - 3
  meas ac flow when gain=$&edge cross=1
  meas ac fhigh when gain=$&edge cross=last
  let flow_khz = flow / 1e3
  let fhigh_mhz = fhigh / 1e6
  echo "gain_db_tap$k = $&gain_mid"
  echo "f_low_khz_tap$k = $&flow_khz"
  echo "f_high_mhz_tap$k = $&fhigh_mhz"
end
let step_01 = ac1.gain_mid - ac2.gain_mid
let step_12 = ac2.gain_mid - ac3.gain_mid
let step_23 = ac3.gain_mid - ac4.gain_mid
echo "step_db_01 = $&step_01"
echo "step_db_12 = $&step_12"
echo "step_db_23 = $&step_23"

* capacitance that INP presents to the previous stage at its 6 MHz pole
setplot ac1
let input_ff = imag((v(sp) - v(inp)) / 54k / v(inp)) / (2 * pi * frequency) * 1e15
let cin = -999
meas ac cin find input_ff at=6meg
echo "cin_ff = $&cin"

* HD3 by DFT over ten periods after the coupling has settled
foreach k 0 3
  alterparam tap=$k
  reset
  tran 1n 50u 30u 2n
  linearize v(outp) v(outn)
  let out = v(outp) - v(outn)
  * drop the last sample, it repeats the phase of the first
  let last = length(out) - 2
  let out = out[0,$&last]
  let t = time[0,$&last]
  let w = 2 * pi * 500e3
  let h1 = sqrt(mean(out * cos(w * t))^2 + mean(out * sin(w * t))^2)
  let h3 = sqrt(mean(out * cos(3 * w * t))^2 + mean(out * sin(3 * w * t))^2)
  let hd3 = db(h3 / h1)
  let vout = 4 * h1
  echo "hd3_dbc_tap$k = $&hd3"
  echo "vout_vpp_tap$k = $&vout"
end

* the default tap: no line selected must give the gain of tap 3
set tap3_gain = $&ac4.gain_mid
alterparam tap=-1
reset
ac dec 40 100 1g
let gain = db(v(outp) - v(outn))
let gain_mid = -999
meas ac gain_mid find gain at=500k
let notap_step = gain_mid - $tap3_gain
echo "gain_db_notap = $&gain_mid"
echo "step_db_notap_vs_tap3 = $&notap_step"

* each output's distance from the follower level with no tap selected (tap -1) and with
* every select line low (tap -2), without signal
alterparam amp=0
alterparam tap=-1
reset
tran 10n 20u
let away_p = -999
let away_n = -999
let from_mid_p = v(outp) - v(xatt.mid)
let from_mid_n = v(outn) - v(xatt.mid)
meas tran away_p avg from_mid_p from=15u to=20u
meas tran away_n avg from_mid_n from=15u to=20u
let away = max(abs(away_p), abs(away_n)) * 1000
echo "out_from_mid_mv_notap = $&away"

alterparam tap=-2
reset
tran 10n 20u
let away_p = -999
let away_n = -999
let from_mid_p = v(outp) - v(xatt.mid)
let from_mid_n = v(outn) - v(xatt.mid)
meas tran away_p avg from_mid_p from=15u to=20u
meas tran away_n avg from_mid_n from=15u to=20u
let away = max(abs(away_p), abs(away_n)) * 1000
echo "out_from_mid_mv_lines_low = $&away"
.endc
