* NAKIVA code ramp through all 28 codes with the decoder acting
.include $ROOT/spice/nakiva_chain.spice
.include $ROOT/benches/chain_fixture.inc
.param dwell=5u clock=500n

* clock, reset and code at 1.2 V, 1 ns edges; the code counts up once a dwell, on a falling
* clock edge, and CTL follows on the second rising edge, 1.5 clock periods later. The clock
* runs in bursts, two rising edges at the start of each dwell and the falling edge at its end,
* because every clock edge cuts the time step while the chain sees the clock only through CTL.
vclk CLK 0 pwl(0 0 {clock/2} 0 {clock/2+1n} {vddl} {clock} {vddl} {clock+1n} 0
+ {1.5*clock} 0 {1.5*clock+1n} {vddl} {dwell-1n} {vddl} {dwell} 0
+ {dwell+clock/2} 0 {dwell+clock/2+1n} {vddl} {dwell+clock} {vddl} {dwell+clock+1n} 0
+ {dwell+1.5*clock} 0 {dwell+1.5*clock+1n} {vddl} {2*dwell-1n} {vddl} {2*dwell} 0 r={dwell})
vrst RSTN 0 pwl(0 0 300n 0 301n {vddl})
vcode0 CODE0 0 pulse(0 {vddl} {dwell} 1n 1n {dwell-1n} {2*dwell})
vcode1 CODE1 0 pulse(0 {vddl} {2*dwell} 1n 1n {2*dwell-1n} {4*dwell})
vcode2 CODE2 0 pulse(0 {vddl} {4*dwell} 1n 1n {4*dwell-1n} {8*dwell})
vcode3 CODE3 0 pulse(0 {vddl} {8*dwell} 1n 1n {8*dwell-1n} {16*dwell})
vcode4 CODE4 0 pulse(0 {vddl} {16*dwell} 1n 1n {16*dwell-1n} {32*dwell})

* decoder in Icarus
abridge [CLK RSTN CODE4 CODE3 CODE2 CODE1 CODE0] [dclk drst dc4 dc3 dc2 dc1 dc0] tologic
* One threshold for both levels: with a band between them the bridge passes X on every clock
* edge, Icarus takes 0 to X and X to 1 as two rising edges, and CTL followed CODE on the first
* rising edge instead of the second.
.model tologic adc_bridge(in_low={0.5*vddl} in_high={0.5*vddl})
adec [dclk drst dc4 dc3 dc2 dc1 dc0]
+ [q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] decoder
.model decoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nakiva_dec.vvp"]

* register outputs, with the edges of a small flop, into the kit's buffers
aout [q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [D19 D18 D17 D16 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vddl} out_undef=0 t_rise=0.5n t_fall=0.5n)

* 500 kHz tone whose level steps down 3 dB a code, so the output stays near 0.5 Vpp;
* the steps fall on the tone's zero crossings
bip SIP 0 v = 1.65 + 0.125*pwr(10, (6 - 3*min(27, floor(time/dwell)))/20) * sin(2*pi*500k*time)
bin SIN 0 v = 1.65 - 0.125*pwr(10, (6 - 3*min(27, floor(time/dwell)))/20) * sin(2*pi*500k*time)
rsp SIP INP 500
rsn SIN INN 500

.include $ROOT/benches/solver.inc
.option method=gear reltol=1e-3
.tran 5n {28*dwell} 0 40n

* the timing that ramp_post.py reads from the log
.csparam ramp_dwell={dwell}
.csparam ramp_switch={1.5*clock}

.control
set wr_singlescale
echo "ramp_timing $&ramp_dwell $&ramp_switch"
save v(outp) v(outn) v(sip) v(sin) i(vdd)
run
let vout = v(outp) - v(outn)
let vin = v(sip) - v(sin)
let cm = (v(outp) + v(outn)) / 2
let idd = -i(vdd)
wrdata ramp_wave.txt vout vin cm idd
.endc
