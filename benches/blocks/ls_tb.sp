* nakiva_ls block testbench, one shifter on each kind of line that the chain has
.include $ROOT/benches/solver.inc
.option method=gear reltol=1e-4

* The loads are not cells of the shifter's own sign-off, so they come in here: the drawn
* stage's extraction and the order cell and attenuator schematics.
.include $ROOT/build/layout/nakiva_stage_pex.spice
.include $ROOT/build/xschem/nakiva_order.spice
.include $ROOT/build/xschem/nakiva_att.spice
.csparam vdd_level={vdd}
.csparam vddl_level={vddl}

* supplies
* Each shifter has a VDD and a VDDL source of its own, and the drivers share a third VDDL,
* so every printed current is one cell's alone.
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vddh vddh 0 {vdd}
vddt vddt 0 {vdd}
vddlr vddlr 0 {vddl}
vddlh vddlh 0 {vddl}
vddlt vddlt 0 {vddl}
vdrive vdrive 0 {vddl}

* kit buffers drive every IN from one pulse
va a 0 PULSE(0 {vddl} 20n 0.2n 0.2n 199.8n 400n)
xdriver in_r a vdrive 0 sg13g2_buf_1
xdriveh in_h a vdrive 0 sg13g2_buf_1
xdrivet in_t a vdrive 0 sg13g2_buf_1

xlsr vddr vddlr 0 in_r out_r outb_r nakiva_ls
xlsh vddh vddlh 0 in_h out_h outb_h nakiva_ls
xlst vddt vddlt 0 in_t out_t outb_t nakiva_ls

* control routes, as the chain estimates them
xwr out_r 0 cparasitic c=15f
xwrb outb_r 0 cparasitic c=15f
xwh out_h 0 cparasitic c=15f
xwhb outb_h 0 cparasitic c=15f
xwt out_t 0 cparasitic c=15f
xwtb outb_t 0 cparasitic c=15f

* the gates on each line
* R: line 1 of an order cell, with lines 2 and 3 held low, so r moves between 0 and 1
* (R1B has no gate in the order cell). H: the degeneration switch of the stage that the
* order cell drives (HB has no gate in the stage). T: tap 0 of the attenuator behind that
* stage, with tap 3 held on so that its outputs never float.
xorder vdd 0 out_r 0 0 GS1 GS2 GS3 GB1 GB2 GB3 SG1 SG2 SG3 nakiva_order
ist vdd ibs 10u
rst vdd ibs 10meg
vip inps 0 1.65
vin inns 0 1.65
rsp inps inp 500
rsn inns inn 500
xstage vdd 0 inp inn outp outn ibs out_h SG1 SG2 SG3 GS1 GS2 GS3 GB1 GB2 GB3 nakiva_stage
iat vdd iba 10u
rat vdd iba 10meg
xatt vdd 0 outp outn attp attn iba out_t outb_t 0 vdd 0 vdd vdd 0 nakiva_att
xcatp attp 0 cparasitic c=1p
xcatn attn 0 cparasitic c=1p

.control
set lines = ( r h t )
save v(in_r) v(out_r) v(outb_r) v(in_h) v(out_h) v(outb_h) v(in_t) v(out_t) v(outb_t)
save i(vddr) i(vddh) i(vddt) i(vddlr) i(vddlh) i(vddlt)
tran 50p 400n

let in_half = vddl_level/2
let out_half = vdd_level/2

* A failed meas keeps the value its name held, so every name starts at a marker that is
* reported as an error if it survives.
foreach k $lines
  foreach name rise_out rise_outb fall_out fall_outb out_high outb_high out_low outb_low idd_high iddl_high idd_low iddl_low
    let {$k}_{$name} = -1e9
  end

  * edges
  meas tran {$k}_rise_out trig v(in_{$k}) val=$&in_half rise=1 targ v(out_{$k}) val=$&out_half rise=1
  meas tran {$k}_rise_outb trig v(in_{$k}) val=$&in_half rise=1 targ v(outb_{$k}) val=$&out_half fall=1
  meas tran {$k}_fall_out trig v(in_{$k}) val=$&in_half fall=1 targ v(out_{$k}) val=$&out_half fall=1
  meas tran {$k}_fall_outb trig v(in_{$k}) val=$&in_half fall=1 targ v(outb_{$k}) val=$&out_half rise=1

  * settled levels
  meas tran {$k}_out_high find v(out_{$k}) at=215n
  meas tran {$k}_outb_high find v(outb_{$k}) at=215n
  meas tran {$k}_out_low find v(out_{$k}) at=395n
  meas tran {$k}_outb_low find v(outb_{$k}) at=395n

  * idle current, IN high then IN low
  meas tran {$k}_idd_high avg i(vdd{$k}) from=120n to=215n
  meas tran {$k}_iddl_high avg i(vddl{$k}) from=120n to=215n
  meas tran {$k}_idd_low avg i(vdd{$k}) from=320n to=395n
  meas tran {$k}_iddl_low avg i(vddl{$k}) from=320n to=395n

  foreach name rise_out rise_outb fall_out fall_outb out_high outb_high out_low outb_low idd_high iddl_high idd_low iddl_low
    let probe = {$k}_{$name}
    if probe = -1e9
      echo "error: measure {$k}_{$name} failed"
    end
  end

  let {$k}_delay_out_rise_ns = {$k}_rise_out*1e9
  let {$k}_delay_outb_fall_ns = {$k}_rise_outb*1e9
  let {$k}_delay_out_fall_ns = {$k}_fall_out*1e9
  let {$k}_delay_outb_rise_ns = {$k}_fall_outb*1e9
  let {$k}_skew_in_rise_ns = ({$k}_rise_outb - {$k}_rise_out)*1e9
  let {$k}_skew_in_fall_ns = ({$k}_fall_out - {$k}_fall_outb)*1e9
  print {$k}_delay_out_rise_ns {$k}_delay_outb_fall_ns {$k}_delay_out_fall_ns {$k}_delay_outb_rise_ns
  print {$k}_skew_in_rise_ns {$k}_skew_in_fall_ns

  let {$k}_out_high_mv = (vdd_level - {$k}_out_high)*1e3
  let {$k}_outb_low_mv = {$k}_outb_high*1e3
  let {$k}_out_low_mv = {$k}_out_low*1e3
  let {$k}_outb_high_mv = (vdd_level - {$k}_outb_low)*1e3
  print {$k}_out_high_mv {$k}_outb_low_mv {$k}_out_low_mv {$k}_outb_high_mv

  let {$k}_idd_high_na = -{$k}_idd_high*1e9
  let {$k}_iddl_high_na = -{$k}_iddl_high*1e9
  let {$k}_idd_low_na = -{$k}_idd_low*1e9
  let {$k}_iddl_low_na = -{$k}_iddl_low*1e9
  print {$k}_idd_high_na {$k}_iddl_high_na {$k}_idd_low_na {$k}_iddl_low_na
end

* longest of the twelve delays; a failed measure above makes it fail the row
let delay_max_ns = 0
let failed = 0
foreach k $lines
  foreach name delay_out_rise_ns delay_outb_fall_ns delay_out_fall_ns delay_outb_rise_ns
    let probe = {$k}_{$name}
    if probe < 0
      let failed = 1
    end
    if probe > delay_max_ns
      let delay_max_ns = probe
    end
  end
end
if failed > 0
  let delay_max_ns = 1e6
end
print delay_max_ns
.endc
