nakiva_att loaded by nakiva_stage
.param tap=0
.option method=gear reltol=1e-4

* supplies; every IB comes from nakiva_bias fed with IREF as in the chain
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbias vdd_bias 0 {vdd}
Iref vdd_bias iref 10u
Rref vdd_bias iref 10meg
Xbias vdd_bias vss iref vdd_bias ib2 vdd_bias ib1 ib3 vdd_bias nakiva_bias

* tap select of the attenuator under test, the load attenuator stays on tap 0
Vt0 t0 0 {tap == 0 ? vdd : 0}
Vt0b t0b 0 {tap == 0 ? 0 : vdd}
Vt1 t1 0 {tap == 1 ? vdd : 0}
Vt1b t1b 0 {tap == 1 ? 0 : vdd}
Vt2 t2 0 {tap == 2 ? vdd : 0}
Vt2b t2b 0 {tap == 2 ? 0 : vdd}
Vt3 t3 0 {tap == 3 ? vdd : 0}
Vt3b t3b 0 {tap == 3 ? 0 : vdd}
Vhi hi 0 {vdd}

* previous stage: common mode VDD - 0.8 V, 54 kOhm a side
Vcm cm 0 {vdd - 0.8}
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac 0.5 180
Rsp sp inp 54k
Rsn sn inn 54k

Xatt vdd vss inp inn outp outn ib1 t0 t0b t1 t1b t2 t2b t3 t3b nakiva_att

* next stage at its top gain (r = 3, h = 1: segments open, groups steered in), driving the
* following attenuator; pass --netlist nakiva_stage=build/extracted/nakiva_stage.spice to the
* runner for the drawn stage
Xstage vdd vss outp outn stage_p stage_n ib2 hi hi hi hi 0 0 0 hi hi hi nakiva_stage
Xload vdd vss stage_p stage_n load_p load_n ib3 hi 0 0 hi 0 hi 0 hi nakiva_att
xclp load_p 0 cparasitic c=1p
xcln load_n 0 cparasitic c=1p

.control
set num_threads=1
save v(outp) v(outn) v(stage_p) v(stage_n) v(xstage.sp) v(xstage.sn)

* settled levels
tran 10n 20u
let out_cm = (v(outp) + v(outn)) / 2
let stage_cm = (v(stage_p) + v(stage_n)) / 2
let cm_level = -999
let stage_level = -999
let source_level = -999
meas tran cm_level avg out_cm from=15u to=20u
meas tran stage_level avg stage_cm from=15u to=20u
meas tran source_level avg v(xstage.sp) from=15u to=20u
echo "cm_out_v = $&cm_level"
echo "stage_out_cm_v = $&stage_level"
echo "stage_source_v = $&source_level"

* small signal at the attenuator's outputs and through the stage
foreach k 0 1 2 3
  alterparam tap=$k
  reset
  ac dec 40 100 1g
  let gain = db(v(outp) - v(outn))
  let stage_gain = db(v(stage_p) - v(stage_n)) - gain
  let gain_mid = -999
  let peak = -999
  let fhigh = -999
  let stage_mid = -999
  meas ac gain_mid find gain at=500k
  meas ac stage_mid find stage_gain at=500k
  meas ac peak max gain
  let edge = peak - 3
  meas ac fhigh when gain=$&edge cross=last
  let fhigh_mhz = fhigh / 1e6
  echo "gain_db_tap$k = $&gain_mid"
  echo "f_high_mhz_tap$k = $&fhigh_mhz"
  echo "stage_gain_db_tap$k = $&stage_mid"
end
.endc
