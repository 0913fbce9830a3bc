NAKIVA buffer bench measurement check

* Known answers for the windowed minimum and the harmonic lines of buf_tb.sp,
* repeated here as they stand there. Tone a has HD3 -60 and HD2 -80 dBc, tone b
* the other way round, and both carry a decaying offset like the gate coupling's.
ba a 0 v=0.25*sin(2*pi*500e3*time) + 0.25e-3*sin(3*2*pi*500e3*time + 0.7) + 0.25e-4*sin(2*2*pi*500e3*time + 0.3) + 2e-3*exp(-time/8e-6)
bb b 0 v=0.25*sin(2*pi*500e3*time) + 0.25e-4*sin(3*2*pi*500e3*time + 0.7) + 0.25e-3*sin(2*2*pi*500e3*time + 0.3) + 2e-3*exp(-time/8e-6)
ra a 0 1k
rb b 0 1k

* headroom: deeper dip before the record in c, inside it in d
bc c 0 v=0.5 - 0.4*exp(-((time - 10e-6)/1e-6)^2) - 0.2*exp(-((time - 30e-6)/1e-6)^2)
bd d 0 v=0.5 - 0.2*exp(-((time - 10e-6)/1e-6)^2) - 0.4*exp(-((time - 30e-6)/1e-6)^2)
rc c 0 1k
rd d 0 1k

.control
tran 2n 45u 0 2n

let outside = 1e3*(time lt 25e-6)
let least_c = vecmin(v(c) + outside)
let least_d = vecmin(v(d) + outside)
print least_c least_d

foreach tone a b
  let vout = v($tone)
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
  echo "hd3_dbc_$tone = $&hd3_dbc"
  echo "hd2_dbc_$tone = $&hd2_dbc"
  echo "vout_vpp_$tone = $&vout_vpp"
  setplot tran1
end
.endc
