* NAKIVA attenuator tap step, tap 0 to tap 1, loaded by the drawn stage
.include $ROOT/build/xschem/nakiva_ls.spice
.include $ROOT/build/layout/nakiva_stage_pex.spice
.include $ROOT/benches/solver.inc

vdd VDD 0 {vdd}
vddl VDDL 0 {vddl}

* IB as the bias cell's mirrors give it, 10 uA with 10 MOhm beside it
iat VDD IBA 10u
rat VDD IBA 10meg
ist VDD IBS 10u
rst VDD IBS 10meg

* tap lines through the kit's buffers and the shifters, as the decoder drives them; tap 0
vc0 D0 0 {vddl}
vc1 D1 0 0
vc2 D2 0 0
vc3 D3 0 0
xb0 L0 D0 VDDL 0 sg13g2_buf_1
xb1 L1 D1 VDDL 0 sg13g2_buf_1
xb2 L2 D2 VDDL 0 sg13g2_buf_1
xb3 L3 D3 VDDL 0 sg13g2_buf_1
xls0 VDD VDDL 0 L0 T0 T0B nakiva_ls
xls1 VDD VDDL 0 L1 T1 T1B nakiva_ls
xls2 VDD VDDL 0 L2 T2 T2B nakiva_ls
xls3 VDD VDDL 0 L3 T3 T3B nakiva_ls

* previous stage at its top gain: common mode VDD - 0.8 V, 54 kOhm a side, and the route
vcm CM 0 {vdd - 0.8}
vsp SP CM dc 0 ac 0.5
vsn SN CM dc 0 ac 0.5 180
rsp SP INP 54k
rsn SN INN 54k
xwip INP 0 cparasitic c=20f
xwin INN 0 cparasitic c=20f

xdut VDD 0 INP INN OUTP OUTN IBA T0 T0B T1 T1B T2 T2B T3 T3B nakiva_att

* next stage, extracted, at r = 3 and h = 1 (segments open, groups steered in, dumps shut),
* with the chain's routes on both sides and 1 pF for the block after it
xwop OUTP 0 cparasitic c=20f
xwon OUTN 0 cparasitic c=20f
xstage VDD 0 OUTP OUTN S2P S2N IBS VDD VDD VDD VDD 0 0 0 0 0 0 nakiva_stage
xwsp S2P 0 cparasitic c=20f
xwsn S2N 0 cparasitic c=20f
xcsp S2P 0 cparasitic c=1p
xcsn S2N 0 cparasitic c=1p

.control
set num_threads=1
save OUTP OUTN S2P S2N INP INN VDDL

op
let out_cm = (v(outp) + v(outn)) / 2
let vddl_level = v(vddl)
set high = "$&vddl_level"
echo "out_cm_v = $&out_cm"

* tap 0, then tap 1; each figure goes to a variable, since every analysis opens a new plot
foreach tap 0 1
  if $tap = 1
    alter vc0 dc = 0
    alter vc1 dc = $high
  end
  ac dec 40 10k 300meg
  let gain = db(v(outp) - v(outn))
  let gain_mid = -999
  let peak = -999
  let fhigh = -999
  meas ac gain_mid find gain at=500k
  meas ac peak max gain
  let edge = peak - 3
  meas ac fhigh when gain=$&edge cross=last
  set gain_tap$tap = "$&gain_mid"
  set fhigh_tap$tap = "$&fhigh"
end

* figures only where every measure landed, so that a miss leaves the row without its figure
let gain_tap0 = $gain_tap0
let gain_tap1 = $gain_tap1
let fhigh_tap0 = $fhigh_tap0
let fhigh_tap1 = $fhigh_tap1
let missed = 0
if gain_tap0 = -999
  let missed = missed + 1
end
if gain_tap1 = -999
  let missed = missed + 1
end
if fhigh_tap0 = -999
  let missed = missed + 1
end
if fhigh_tap1 = -999
  let missed = missed + 1
end
if missed > 0
  echo "att_step error: $&missed measures missed"
else
  let step = gain_tap0 - gain_tap1
  let step_err = abs(step - 20 * log10(2))
  let fhigh_tap0_mhz = fhigh_tap0 / 1e6
  let fhigh_tap1_mhz = fhigh_tap1 / 1e6
  echo "gain_db_tap0 = $&gain_tap0"
  echo "gain_db_tap1 = $&gain_tap1"
  echo "f_high_mhz_tap0 = $&fhigh_tap0_mhz"
  echo "f_high_mhz_tap1 = $&fhigh_tap1_mhz"
  echo "tap_step_db = $&step"
  echo "tap_step_err_db = $&step_err"
end
.endc
.end
