NAKIVA output buffer sign-off testbench

.option method=gear reltol=1e-4
* iac gives about 0.5 V a side at tt, unloaded; the run sets iamp for 0.5 Vpp out
.param iac=9.19u iamp=2.8u
.csparam iac={iac}

* supplies and bias, IB as the bias cell gives it
vdd vdd 0 {vdd}
vss vss 0 0
vidd vdd vddbuf 0
ibias vdd ib 10u
rbias vdd ib 10meg

* third stage stand-in, one a side
* Each is the stage's load at r = 3, 34 of its rppd units from VDD, carrying the 12 current
* units (15 uA) with the signal current on top, so the input level and the source impedance
* follow the resistor corner and temperature as the stage's do. The stage's tail also
* carries 1.5 times the 10 MOhm share of its IB. That share is drawn as 6.4 MOhm from the
* string's lower end to VSS, which follows VDD as the stage's IB pin does and draws the
* same 0.3 to 0.45 uA within 3 % at tt, ss_cold and ff_hot.
* The 0 V sources measure the current into each input.
xloadp1 vdd loadp1 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp2 loadp1 loadp2 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp3 loadp2 loadp3 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp4 loadp3 loadp4 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp5 loadp4 loadp5 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp6 loadp5 loadp6 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp7 loadp6 loadp7 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp8 loadp7 loadp8 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp9 loadp8 loadp9 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp10 loadp9 loadp10 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp11 loadp10 loadp11 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp12 loadp11 loadp12 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp13 loadp12 loadp13 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp14 loadp13 loadp14 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp15 loadp14 loadp15 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp16 loadp15 loadp16 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp17 loadp16 loadp17 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp18 loadp17 loadp18 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp19 loadp18 loadp19 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp20 loadp19 loadp20 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp21 loadp20 loadp21 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp22 loadp21 loadp22 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp23 loadp22 loadp23 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp24 loadp23 loadp24 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp25 loadp24 loadp25 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp26 loadp25 loadp26 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp27 loadp26 loadp27 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp28 loadp27 loadp28 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp29 loadp28 loadp29 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp30 loadp29 loadp30 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp31 loadp30 loadp31 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp32 loadp31 loadp32 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp33 loadp32 loadp33 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadp34 loadp33 sp vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn1 vdd loadn1 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn2 loadn1 loadn2 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn3 loadn2 loadn3 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn4 loadn3 loadn4 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn5 loadn4 loadn5 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn6 loadn5 loadn6 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn7 loadn6 loadn7 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn8 loadn7 loadn8 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn9 loadn8 loadn9 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn10 loadn9 loadn10 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn11 loadn10 loadn11 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn12 loadn11 loadn12 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn13 loadn12 loadn13 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn14 loadn13 loadn14 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn15 loadn14 loadn15 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn16 loadn15 loadn16 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn17 loadn16 loadn17 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn18 loadn17 loadn18 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn19 loadn18 loadn19 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn20 loadn19 loadn20 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn21 loadn20 loadn21 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn22 loadn21 loadn22 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn23 loadn22 loadn23 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn24 loadn23 loadn24 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn25 loadn24 loadn25 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn26 loadn25 loadn26 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn27 loadn26 loadn27 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn28 loadn27 loadn28 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn29 loadn28 loadn29 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn30 loadn29 loadn30 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn31 loadn30 loadn31 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn32 loadn31 loadn32 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn33 loadn32 loadn33 vss rppd w=2e-6 l=12.1e-6 m=1 b=0
xloadn34 loadn33 sn vss rppd w=2e-6 l=12.1e-6 m=1 b=0
iunitp sp 0 dc 15u ac {iac} sin(15u {iamp} 500k 5u)
iunitn sn 0 dc 15u ac {iac} 180 sin(15u {-iamp} 500k 5u)
rsharep sp 0 6.4meg
rsharen sn 0 6.4meg
vcinp sp inp 0
vcinn sn inn 0

xdut vddbuf vss inp inn outp outn ib nakiva_buf

* chain load
cload outp outn 2p
rload outp outn 10k

.control
save v(sp) v(sn) v(inp) v(inn) v(outp) v(outn) v(ib) v(vdd) i(vidd) i(vcinp) i(vcinn)
save v(xdut.gate_p) v(xdut.replica_in) v(xdut.replica_gate)

* small signal
ac dec 40 1k 200meg
let gain = db(v(outp,outn)/v(inp,inn))
* The source voltage is the stand-in's own, unloaded, found from the current that each
* input takes: the string alone would carry the source current, not that less the input's.
let open_p = v(sp)*iac/(iac + i(vcinp))
let open_n = v(sn)*iac/(iac - i(vcinn))
let source_gain = db(v(outp,outn)/(open_p - open_n))
let open_mag = mag(open_p)
let coupling = db(v(xdut.gate_p)/v(inp))
let cin = imag(i(vcinp)/v(inp))/(2*pi*frequency)
* A failed meas keeps the value its name held, so every name starts at a
* marker that is reported as an error if it survives.
foreach name g500 g150 s500 o500 c500 cin1m fhigh fgate
  let $name = -1e9
end
meas ac g500 find gain at=500e3
meas ac g150 find gain at=150e3
meas ac s500 find source_gain at=500e3
meas ac o500 find open_mag at=500e3
meas ac c500 find coupling at=500e3
meas ac cin1m find cin at=1e6
let edge = s500 - 3
meas ac fhigh when source_gain=$&edge fall=last
let edge = c500 - 3
meas ac fgate when coupling=$&edge rise=1
foreach name g500 g150 s500 o500 c500 cin1m fhigh fgate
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
let amplitude = iac*0.125/10^(s500/20)/o500
alterparam iamp = $&amplitude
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
meas tran rin avg v(xdut.replica_in) from=3u to=5u
meas tran rgate avg v(xdut.replica_gate) from=3u to=5u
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

let outside = 1e3*(time lt 25e-6)
let gate_low_v = vecmin(v(xdut.gate_p) + outside)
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
