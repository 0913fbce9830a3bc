NAKIVA output buffer block testbench

.option method=gear reltol=1e-4
.param ampl=0.15

* source and common-mode offset, moved by --param in side runs
.param rsource=54.4k cm_offset=0

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vidd vdd vddbuf 0
ibias vdd ib 10u
rbias vdd ib 10meg

* third stage stand-in
* The stage's load at r = 3, 34 of its rppd units carrying 12 current units (15 uA),
* so the input common mode follows the resistor corner and temperature as the stage's
* does. The current copies IB with the 10 MOhm share, since the stage is fed that way.
vstage stage 0 {vdd}
xload1 stage load1 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload2 load1 load2 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload3 load2 load3 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload4 load3 load4 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload5 load4 load5 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload6 load5 load6 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload7 load6 load7 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload8 load7 load8 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload9 load8 load9 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload10 load9 load10 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload11 load10 load11 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload12 load11 load12 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload13 load12 load13 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload14 load13 load14 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload15 load14 load15 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload16 load15 load16 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload17 load16 load17 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload18 load17 load18 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload19 load18 load19 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload20 load19 load20 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload21 load20 load21 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload22 load21 load22 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload23 load22 load23 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload24 load23 load24 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload25 load24 load25 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload26 load25 load26 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload27 load26 load27 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload28 load27 load28 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload29 load28 load29 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload30 load29 load30 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload31 load30 load31 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload32 load31 load32 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload33 load32 load33 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xload34 load33 unit vss rppd w=2e-6 l=12.1e-6 m=1 b=0
iunit unit 0 15u
gunit unit 0 vdd ib 0.15u
ecm cm 0 unit 0 1
vinp sp cm dc {cm_offset} ac 0.5 sin({cm_offset} {ampl} 500k 5u)
vinn sn cm dc {cm_offset} ac 0.5 180 sin({cm_offset} {-ampl} 500k 5u)
rsp sp inp {rsource}
rsn sn inn {rsource}

xbuf vddbuf vss inp inn outp outn ib nakiva_buf

* chain load
cload outp outn 2p
rload outp outn 10k

.control
set nmos = ( upp1 upn1 upr1 ref1 drop1 gate1 )
set pmos = ( downp1 downn1 downr1 )
save v(sp) v(sn) v(inp) v(inn) v(outp) v(outn) v(ib) v(vdd) i(vidd)
save v(xbuf.gate_p) v(xbuf.replica_in) v(xbuf.replica_gate)
foreach dev $nmos
  save @n.xbuf.xm{$dev}.nsg13_hv_nmos[vds] @n.xbuf.xm{$dev}.nsg13_hv_nmos[vdss]
end
foreach dev $pmos
  save @n.xbuf.xm{$dev}.nsg13_hv_pmos[vds] @n.xbuf.xm{$dev}.nsg13_hv_pmos[vdss]
end

* small signal
ac dec 40 1k 200meg
let gain = db(v(outp,outn)/v(inp,inn))
let source_gain = db(v(outp,outn)/v(sp,sn))
let coupling = db(v(xbuf.gate_p)/v(inp))
let cin = imag((v(sp) - v(inp))/@rsp[resistance]/v(inp))/(2*pi*frequency)
* A failed meas keeps the value its name held, so every name starts at a
* marker that is reported as an error if it survives.
foreach name g500 g150 s500 c500 cin1m fhigh fgate
  let $name = -1e9
end
meas ac g500 find gain at=500e3
meas ac g150 find gain at=150e3
meas ac s500 find source_gain at=500e3
meas ac c500 find coupling at=500e3
meas ac cin1m find cin at=1e6
let edge = s500 - 3
meas ac fhigh when source_gain=$&edge fall=last
let edge = c500 - 3
meas ac fgate when coupling=$&edge rise=1
foreach name g500 g150 s500 c500 cin1m fhigh fgate
  let probe = $name
  if probe = -1e9
    echo "error: measure $name failed"
  end
end
let gain_500k_db = g500
let gain_step_150k_db = g150 - g500
let source_gain_500k_db = s500
let f_high_mhz = fhigh/1e6
let gate_corner_khz = fgate/1e3
let cin_ff = cin1m*1e15
print gain_500k_db gain_step_150k_db source_gain_500k_db f_high_mhz gate_corner_khz cin_ff

* large signal, sized for 0.5 Vpp differential out
let amplitude = 0.125/10^(s500/20)
alterparam ampl = $&amplitude
reset
tran 2n 45u 0 2n

* quiescent point before the tone starts at 5 us
let ib_current = 10e-6 + (v(vdd) - v(ib))/10e6
let out_cm = (v(outp) + v(outn))/2
let in_cm = (v(inp) + v(inn))/2
foreach name ipin ibq isig ocm icm rin rgate
  let $name = -1e9
end
meas tran ipin avg i(vidd) from=3u to=5u
meas tran ibq avg ib_current from=3u to=5u
meas tran isig avg i(vidd) from=25u to=45u
meas tran ocm avg out_cm from=3u to=5u
meas tran icm avg in_cm from=3u to=5u
meas tran rin avg v(xbuf.replica_in) from=3u to=5u
meas tran rgate avg v(xbuf.replica_gate) from=3u to=5u
foreach name ipin ibq isig ocm icm rin rgate
  let probe = $name
  if probe = -1e9
    echo "error: measure $name failed"
  end
end
let idd_pin_ua = ipin*1e6
let idd_q_ua = (ipin + ibq)*1e6
let idd_signal_ua = (isig + ibq)*1e6
let out_cm_v = ocm
let in_cm_v = icm
let replica_in_v = rin
let replica_gate_v = rgate
print idd_pin_ua idd_q_ua idd_signal_ua out_cm_v in_cm_v replica_in_v replica_gate_v

* least VDS - VDSAT over the record
let outside = 1e3*(time lt 25e-6)
* A device missing from the record would leave the last margin in place, so
* each margin starts at -1000 V and a missing one reads as an error.
foreach dev $nmos
  let margin = -1e3
  let margin = @n.xbuf.xm{$dev}.nsg13_hv_nmos[vds] - @n.xbuf.xm{$dev}.nsg13_hv_nmos[vdss]
  let least = vecmin(margin + outside)
  if least < -100
    echo "error: no record for $dev"
  end
  echo "headroom_$dev = $&least"
end
foreach dev $pmos
  let margin = -1e3
  let margin = @n.xbuf.xm{$dev}.nsg13_hv_pmos[vds] - @n.xbuf.xm{$dev}.nsg13_hv_pmos[vdss]
  let least = vecmin(margin + outside)
  if least < -100
    echo "error: no record for $dev"
  end
  echo "headroom_$dev = $&least"
end
let gate_low_v = vecmin(v(xbuf.gate_p) + outside)
print gate_low_v

* harmonics over ten periods, Hann weighted
let vout = v(outp) - v(outn)
linearize vout
let t = time
let window = (t ge 25e-6)*(t lt 45e-6)*(1 - cos(2*pi*(t - 25e-6)/20e-6))
let w = 2*pi*500e3
let h1 = sqrt(mean(window*vout*cos(w*t))^2 + mean(window*vout*sin(w*t))^2)
let h2 = sqrt(mean(window*vout*cos(2*w*t))^2 + mean(window*vout*sin(2*w*t))^2)
let h3 = sqrt(mean(window*vout*cos(3*w*t))^2 + mean(window*vout*sin(3*w*t))^2)
let hd2_dbc = 20*log10(h2/h1)
let hd3_dbc = 20*log10(h3/h1)
let outside = 1e3*((t lt 25e-6) + (t ge 45e-6))
let vout_vpp = -vecmin(-vout + outside) - vecmin(vout + outside)
print hd3_dbc hd2_dbc vout_vpp
.endc
