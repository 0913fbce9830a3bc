v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -960 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -920 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -880 0 0 {name=p4 lab=INN}
C {opin.sym} -300 -840 0 0 {name=p5 lab=OUTP}
C {opin.sym} -300 -800 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -300 -760 0 0 {name=p7 lab=IB}
T {side P} 0 -1000 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -700 0 0 {name=MUPP1 l=0.45u w=24u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X as=5.16p ad=4.56p ps=33.16u pd=28.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -730 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -670 0 1 {name=l3 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 -700 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -450 0 0 {name=MDOWNP1 l=0.4u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X as=22p ad=19p ps=124.4u pd=103.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -480 0 1 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 -450 0 0 {name=l6 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 -420 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -450 0 1 {name=l8 sig_type=std_logic lab=OUTP}
T {pull-up follower, 24/0.45 in twelve fingers, 5.0 uA and gm/ID 14.6 a finger at tt
two fingers more than the PMOS: NMOS width buys the most gain per fF of input, and keeps the gain above -2 dB at ss_hot
L below 0.6 um is allowed here because no gate sees more than 3.0 V to any terminal (ff_cold, peak)} 0 -850 0 0 0.25 0.25 {}
T {pull-down follower, 100/0.4 in ten fingers, n-well on OUT so there is no body effect
they carry most of the gain, so they get the width left in the input budget (gm/ID 13)} 0 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -700 0 0 {name=CCOUPLEP model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -730 3 0 {name=l81 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1500 -670 1 0 {name=l82 sig_type=std_logic lab=gate_p}
T {5.95 pF, 63 x 63 um, top plate on the input} 1500 -850 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1500 -450 0 0 {name=RBIASP1 w=0.5e-6 l=175e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -480 3 0 {name=l85 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1500 -420 1 0 {name=l86 sig_type=std_logic lab=bias_p1}
C {sg13g2_pr/rhigh.sym} 1640 -450 0 0 {name=RBIASP2 w=0.5e-6 l=175e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 -480 3 0 {name=l87 sig_type=std_logic lab=bias_p1}
C {lab_pin.sym} 1640 -420 1 0 {name=l88 sig_type=std_logic lab=bias_p2}
C {sg13g2_pr/rhigh.sym} 1780 -450 0 0 {name=RBIASP3 w=0.5e-6 l=175e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1780 -480 3 0 {name=l89 sig_type=std_logic lab=bias_p2}
C {lab_pin.sym} 1780 -420 1 0 {name=l90 sig_type=std_logic lab=bias_p3}
C {sg13g2_pr/rhigh.sym} 1920 -450 0 0 {name=RBIASP4 w=0.5e-6 l=175e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -480 3 0 {name=l91 sig_type=std_logic lab=bias_p3}
C {lab_pin.sym} 1920 -420 1 0 {name=l92 sig_type=std_logic lab=replica_gate}
T {4 x 175/0.5 rhigh, 2.1 MOhm at tt, gate corner 11.5 kHz (tt) to 19.5 kHz (ff_hot)
split in four so the resistor's substrate capacitance is spread along it as on silicon} 1500 -370 0 0 0.25 0.25 {}
T {side N} 2500 -1000 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -700 0 0 {name=MUPN1 l=0.45u w=24u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X as=5.16p ad=4.56p ps=33.16u pd=28.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 -730 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2480 -700 0 0 {name=l100 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2520 -670 0 1 {name=l101 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2520 -700 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -450 0 0 {name=MDOWNN1 l=0.4u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X as=22p ad=19p ps=124.4u pd=103.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 -480 0 1 {name=l103 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2480 -450 0 0 {name=l104 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 2520 -420 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 -450 0 1 {name=l106 sig_type=std_logic lab=OUTN}
T {pull-up follower, 24/0.45 in twelve fingers, 5.0 uA and gm/ID 14.6 a finger at tt
two fingers more than the PMOS: NMOS width buys the most gain per fF of input, and keeps the gain above -2 dB at ss_hot
L below 0.6 um is allowed here because no gate sees more than 3.0 V to any terminal (ff_cold, peak)} 2500 -850 0 0 0.25 0.25 {}
T {pull-down follower, 100/0.4 in ten fingers, n-well on OUT so there is no body effect
they carry most of the gain, so they get the width left in the input budget (gm/ID 13)} 2500 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4000 -700 0 0 {name=CCOUPLEN model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 -730 3 0 {name=l179 sig_type=std_logic lab=INN}
C {lab_pin.sym} 4000 -670 1 0 {name=l180 sig_type=std_logic lab=gate_n}
T {5.95 pF, 63 x 63 um, top plate on the input} 4000 -850 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 4000 -450 0 0 {name=RBIASN1 w=0.5e-6 l=175e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 -480 3 0 {name=l183 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 4000 -420 1 0 {name=l184 sig_type=std_logic lab=bias_n1}
C {sg13g2_pr/rhigh.sym} 4140 -450 0 0 {name=RBIASN2 w=0.5e-6 l=175e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4140 -480 3 0 {name=l185 sig_type=std_logic lab=bias_n1}
C {lab_pin.sym} 4140 -420 1 0 {name=l186 sig_type=std_logic lab=bias_n2}
C {sg13g2_pr/rhigh.sym} 4280 -450 0 0 {name=RBIASN3 w=0.5e-6 l=175e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4280 -480 3 0 {name=l187 sig_type=std_logic lab=bias_n2}
C {lab_pin.sym} 4280 -420 1 0 {name=l188 sig_type=std_logic lab=bias_n3}
C {sg13g2_pr/rhigh.sym} 4420 -450 0 0 {name=RBIASN4 w=0.5e-6 l=175e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4420 -480 3 0 {name=l189 sig_type=std_logic lab=bias_n3}
C {lab_pin.sym} 4420 -420 1 0 {name=l190 sig_type=std_logic lab=replica_gate}
T {4 x 175/0.5 rhigh, 2.1 MOhm at tt, gate corner 11.5 kHz (tt) to 19.5 kHz (ff_hot)
split in four so the resistor's substrate capacitance is spread along it as on silicon} 4000 -370 0 0 0.25 0.25 {}
T {replica and bias} 5000 -1000 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 -700 0 0 {name=MUPR1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5020 -730 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4980 -700 0 0 {name=l198 sig_type=std_logic lab=replica_in}
C {lab_pin.sym} 5020 -670 0 1 {name=l199 sig_type=std_logic lab=replica_out}
C {lab_pin.sym} 5020 -700 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -450 0 0 {name=MDOWNR1 l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5020 -480 0 1 {name=l201 sig_type=std_logic lab=replica_out}
C {lab_pin.sym} 4980 -450 0 0 {name=l202 sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 5020 -420 0 1 {name=l203 sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 5020 -450 0 1 {name=l204 sig_type=std_logic lab=replica_out}
T {one finger of each follower at 5 uA
sets the quiescent current against 12 NMOS and 10 PMOS fingers a side} 4980 -850 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 -200 0 0 {name=MREF1 l=20u w=160u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=54.4p ad=30.4p ps=321.36u pd=160.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5020 -230 0 1 {name=l207 sig_type=std_logic lab=IB}
C {lab_pin.sym} 4980 -200 0 0 {name=l208 sig_type=std_logic lab=IB}
C {lab_pin.sym} 5020 -170 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5020 -200 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5340 -200 0 0 {name=MDROP1 l=20u w=160u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=54.4p ad=30.4p ps=321.36u pd=160.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5360 -230 0 1 {name=l215 sig_type=std_logic lab=replica_in}
C {lab_pin.sym} 5320 -200 0 0 {name=l216 sig_type=std_logic lab=IB}
C {lab_pin.sym} 5360 -170 0 1 {name=l217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5360 -200 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5680 -200 0 0 {name=MGATE1 l=20u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=27.2p ad=27.2p ps=160.68u pd=160.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5700 -230 0 1 {name=l223 sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 5660 -200 0 0 {name=l224 sig_type=std_logic lab=IB}
C {lab_pin.sym} 5700 -170 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5700 -200 0 1 {name=l226 sig_type=std_logic lab=VSS}
T {IB diode of two 80/20 units, 80/20 units at 5 uA each
L = 20 holds the load-drop copy within 1 % up to a 2.9 V drain,
and the low VDSAT keeps MGATE1 saturated at 0.33 V (ss_cold)} 4980 -110 0 0 0.25 0.25 {}
T {load-drop replica} 0 0 0 0 0.5 0.5 {}
T {51 of the stage's load units (rppd 2/12.1 um, one instance each) at 8 current units (10 uA)
make the stage's 408 units of drop at every r, heads included, so replica_in follows its output common mode} 0 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 20 200 0 0 {name=RLOAD1 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 170 3 0 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 230 1 0 {name=l228 sig_type=std_logic lab=replica_mid1}
C {sg13g2_pr/rppd.sym} 160 200 0 0 {name=RLOAD2 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 170 3 0 {name=l229 sig_type=std_logic lab=replica_mid1}
C {lab_pin.sym} 160 230 1 0 {name=l230 sig_type=std_logic lab=replica_mid2}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=RLOAD3 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 3 0 {name=l231 sig_type=std_logic lab=replica_mid2}
C {lab_pin.sym} 300 230 1 0 {name=l232 sig_type=std_logic lab=replica_mid3}
C {sg13g2_pr/rppd.sym} 440 200 0 0 {name=RLOAD4 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 170 3 0 {name=l233 sig_type=std_logic lab=replica_mid3}
C {lab_pin.sym} 440 230 1 0 {name=l234 sig_type=std_logic lab=replica_mid4}
C {sg13g2_pr/rppd.sym} 580 200 0 0 {name=RLOAD5 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 170 3 0 {name=l235 sig_type=std_logic lab=replica_mid4}
C {lab_pin.sym} 580 230 1 0 {name=l236 sig_type=std_logic lab=replica_mid5}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=RLOAD6 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 170 3 0 {name=l237 sig_type=std_logic lab=replica_mid5}
C {lab_pin.sym} 720 230 1 0 {name=l238 sig_type=std_logic lab=replica_mid6}
C {sg13g2_pr/rppd.sym} 860 200 0 0 {name=RLOAD7 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 170 3 0 {name=l239 sig_type=std_logic lab=replica_mid6}
C {lab_pin.sym} 860 230 1 0 {name=l240 sig_type=std_logic lab=replica_mid7}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=RLOAD8 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 3 0 {name=l241 sig_type=std_logic lab=replica_mid7}
C {lab_pin.sym} 1000 230 1 0 {name=l242 sig_type=std_logic lab=replica_mid8}
C {sg13g2_pr/rppd.sym} 1140 200 0 0 {name=RLOAD9 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 170 3 0 {name=l243 sig_type=std_logic lab=replica_mid8}
C {lab_pin.sym} 1140 230 1 0 {name=l244 sig_type=std_logic lab=replica_mid9}
C {sg13g2_pr/rppd.sym} 1280 200 0 0 {name=RLOAD10 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 170 3 0 {name=l245 sig_type=std_logic lab=replica_mid9}
C {lab_pin.sym} 1280 230 1 0 {name=l246 sig_type=std_logic lab=replica_mid10}
C {sg13g2_pr/rppd.sym} 1420 200 0 0 {name=RLOAD11 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 170 3 0 {name=l247 sig_type=std_logic lab=replica_mid10}
C {lab_pin.sym} 1420 230 1 0 {name=l248 sig_type=std_logic lab=replica_mid11}
C {sg13g2_pr/rppd.sym} 1560 200 0 0 {name=RLOAD12 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 170 3 0 {name=l249 sig_type=std_logic lab=replica_mid11}
C {lab_pin.sym} 1560 230 1 0 {name=l250 sig_type=std_logic lab=replica_mid12}
C {sg13g2_pr/rppd.sym} 1700 200 0 0 {name=RLOAD13 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 170 3 0 {name=l251 sig_type=std_logic lab=replica_mid12}
C {lab_pin.sym} 1700 230 1 0 {name=l252 sig_type=std_logic lab=replica_mid13}
C {sg13g2_pr/rppd.sym} 1840 200 0 0 {name=RLOAD14 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 170 3 0 {name=l253 sig_type=std_logic lab=replica_mid13}
C {lab_pin.sym} 1840 230 1 0 {name=l254 sig_type=std_logic lab=replica_mid14}
C {sg13g2_pr/rppd.sym} 1980 200 0 0 {name=RLOAD15 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 170 3 0 {name=l255 sig_type=std_logic lab=replica_mid14}
C {lab_pin.sym} 1980 230 1 0 {name=l256 sig_type=std_logic lab=replica_mid15}
C {sg13g2_pr/rppd.sym} 2120 200 0 0 {name=RLOAD16 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 170 3 0 {name=l257 sig_type=std_logic lab=replica_mid15}
C {lab_pin.sym} 2120 230 1 0 {name=l258 sig_type=std_logic lab=replica_mid16}
C {sg13g2_pr/rppd.sym} 2260 200 0 0 {name=RLOAD17 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2260 170 3 0 {name=l259 sig_type=std_logic lab=replica_mid16}
C {lab_pin.sym} 2260 230 1 0 {name=l260 sig_type=std_logic lab=replica_mid17}
C {sg13g2_pr/rppd.sym} 20 400 0 0 {name=RLOAD18 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 370 3 0 {name=l261 sig_type=std_logic lab=replica_mid17}
C {lab_pin.sym} 20 430 1 0 {name=l262 sig_type=std_logic lab=replica_mid18}
C {sg13g2_pr/rppd.sym} 160 400 0 0 {name=RLOAD19 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 370 3 0 {name=l263 sig_type=std_logic lab=replica_mid18}
C {lab_pin.sym} 160 430 1 0 {name=l264 sig_type=std_logic lab=replica_mid19}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=RLOAD20 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 3 0 {name=l265 sig_type=std_logic lab=replica_mid19}
C {lab_pin.sym} 300 430 1 0 {name=l266 sig_type=std_logic lab=replica_mid20}
C {sg13g2_pr/rppd.sym} 440 400 0 0 {name=RLOAD21 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 370 3 0 {name=l267 sig_type=std_logic lab=replica_mid20}
C {lab_pin.sym} 440 430 1 0 {name=l268 sig_type=std_logic lab=replica_mid21}
C {sg13g2_pr/rppd.sym} 580 400 0 0 {name=RLOAD22 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 370 3 0 {name=l269 sig_type=std_logic lab=replica_mid21}
C {lab_pin.sym} 580 430 1 0 {name=l270 sig_type=std_logic lab=replica_mid22}
C {sg13g2_pr/rppd.sym} 720 400 0 0 {name=RLOAD23 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 370 3 0 {name=l271 sig_type=std_logic lab=replica_mid22}
C {lab_pin.sym} 720 430 1 0 {name=l272 sig_type=std_logic lab=replica_mid23}
C {sg13g2_pr/rppd.sym} 860 400 0 0 {name=RLOAD24 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 370 3 0 {name=l273 sig_type=std_logic lab=replica_mid23}
C {lab_pin.sym} 860 430 1 0 {name=l274 sig_type=std_logic lab=replica_mid24}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=RLOAD25 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 3 0 {name=l275 sig_type=std_logic lab=replica_mid24}
C {lab_pin.sym} 1000 430 1 0 {name=l276 sig_type=std_logic lab=replica_mid25}
C {sg13g2_pr/rppd.sym} 1140 400 0 0 {name=RLOAD26 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 370 3 0 {name=l277 sig_type=std_logic lab=replica_mid25}
C {lab_pin.sym} 1140 430 1 0 {name=l278 sig_type=std_logic lab=replica_mid26}
C {sg13g2_pr/rppd.sym} 1280 400 0 0 {name=RLOAD27 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 370 3 0 {name=l279 sig_type=std_logic lab=replica_mid26}
C {lab_pin.sym} 1280 430 1 0 {name=l280 sig_type=std_logic lab=replica_mid27}
C {sg13g2_pr/rppd.sym} 1420 400 0 0 {name=RLOAD28 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 370 3 0 {name=l281 sig_type=std_logic lab=replica_mid27}
C {lab_pin.sym} 1420 430 1 0 {name=l282 sig_type=std_logic lab=replica_mid28}
C {sg13g2_pr/rppd.sym} 1560 400 0 0 {name=RLOAD29 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 370 3 0 {name=l283 sig_type=std_logic lab=replica_mid28}
C {lab_pin.sym} 1560 430 1 0 {name=l284 sig_type=std_logic lab=replica_mid29}
C {sg13g2_pr/rppd.sym} 1700 400 0 0 {name=RLOAD30 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 370 3 0 {name=l285 sig_type=std_logic lab=replica_mid29}
C {lab_pin.sym} 1700 430 1 0 {name=l286 sig_type=std_logic lab=replica_mid30}
C {sg13g2_pr/rppd.sym} 1840 400 0 0 {name=RLOAD31 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 370 3 0 {name=l287 sig_type=std_logic lab=replica_mid30}
C {lab_pin.sym} 1840 430 1 0 {name=l288 sig_type=std_logic lab=replica_mid31}
C {sg13g2_pr/rppd.sym} 1980 400 0 0 {name=RLOAD32 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 370 3 0 {name=l289 sig_type=std_logic lab=replica_mid31}
C {lab_pin.sym} 1980 430 1 0 {name=l290 sig_type=std_logic lab=replica_mid32}
C {sg13g2_pr/rppd.sym} 2120 400 0 0 {name=RLOAD33 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 370 3 0 {name=l291 sig_type=std_logic lab=replica_mid32}
C {lab_pin.sym} 2120 430 1 0 {name=l292 sig_type=std_logic lab=replica_mid33}
C {sg13g2_pr/rppd.sym} 2260 400 0 0 {name=RLOAD34 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2260 370 3 0 {name=l293 sig_type=std_logic lab=replica_mid33}
C {lab_pin.sym} 2260 430 1 0 {name=l294 sig_type=std_logic lab=replica_mid34}
C {sg13g2_pr/rppd.sym} 20 600 0 0 {name=RLOAD35 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 570 3 0 {name=l295 sig_type=std_logic lab=replica_mid34}
C {lab_pin.sym} 20 630 1 0 {name=l296 sig_type=std_logic lab=replica_mid35}
C {sg13g2_pr/rppd.sym} 160 600 0 0 {name=RLOAD36 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 570 3 0 {name=l297 sig_type=std_logic lab=replica_mid35}
C {lab_pin.sym} 160 630 1 0 {name=l298 sig_type=std_logic lab=replica_mid36}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=RLOAD37 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 3 0 {name=l299 sig_type=std_logic lab=replica_mid36}
C {lab_pin.sym} 300 630 1 0 {name=l300 sig_type=std_logic lab=replica_mid37}
C {sg13g2_pr/rppd.sym} 440 600 0 0 {name=RLOAD38 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 570 3 0 {name=l301 sig_type=std_logic lab=replica_mid37}
C {lab_pin.sym} 440 630 1 0 {name=l302 sig_type=std_logic lab=replica_mid38}
C {sg13g2_pr/rppd.sym} 580 600 0 0 {name=RLOAD39 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 570 3 0 {name=l303 sig_type=std_logic lab=replica_mid38}
C {lab_pin.sym} 580 630 1 0 {name=l304 sig_type=std_logic lab=replica_mid39}
C {sg13g2_pr/rppd.sym} 720 600 0 0 {name=RLOAD40 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 570 3 0 {name=l305 sig_type=std_logic lab=replica_mid39}
C {lab_pin.sym} 720 630 1 0 {name=l306 sig_type=std_logic lab=replica_mid40}
C {sg13g2_pr/rppd.sym} 860 600 0 0 {name=RLOAD41 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 570 3 0 {name=l307 sig_type=std_logic lab=replica_mid40}
C {lab_pin.sym} 860 630 1 0 {name=l308 sig_type=std_logic lab=replica_mid41}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RLOAD42 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 3 0 {name=l309 sig_type=std_logic lab=replica_mid41}
C {lab_pin.sym} 1000 630 1 0 {name=l310 sig_type=std_logic lab=replica_mid42}
C {sg13g2_pr/rppd.sym} 1140 600 0 0 {name=RLOAD43 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 570 3 0 {name=l311 sig_type=std_logic lab=replica_mid42}
C {lab_pin.sym} 1140 630 1 0 {name=l312 sig_type=std_logic lab=replica_mid43}
C {sg13g2_pr/rppd.sym} 1280 600 0 0 {name=RLOAD44 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 570 3 0 {name=l313 sig_type=std_logic lab=replica_mid43}
C {lab_pin.sym} 1280 630 1 0 {name=l314 sig_type=std_logic lab=replica_mid44}
C {sg13g2_pr/rppd.sym} 1420 600 0 0 {name=RLOAD45 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 570 3 0 {name=l315 sig_type=std_logic lab=replica_mid44}
C {lab_pin.sym} 1420 630 1 0 {name=l316 sig_type=std_logic lab=replica_mid45}
C {sg13g2_pr/rppd.sym} 1560 600 0 0 {name=RLOAD46 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 570 3 0 {name=l317 sig_type=std_logic lab=replica_mid45}
C {lab_pin.sym} 1560 630 1 0 {name=l318 sig_type=std_logic lab=replica_mid46}
C {sg13g2_pr/rppd.sym} 1700 600 0 0 {name=RLOAD47 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 570 3 0 {name=l319 sig_type=std_logic lab=replica_mid46}
C {lab_pin.sym} 1700 630 1 0 {name=l320 sig_type=std_logic lab=replica_mid47}
C {sg13g2_pr/rppd.sym} 1840 600 0 0 {name=RLOAD48 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 570 3 0 {name=l321 sig_type=std_logic lab=replica_mid47}
C {lab_pin.sym} 1840 630 1 0 {name=l322 sig_type=std_logic lab=replica_mid48}
C {sg13g2_pr/rppd.sym} 1980 600 0 0 {name=RLOAD49 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 570 3 0 {name=l323 sig_type=std_logic lab=replica_mid48}
C {lab_pin.sym} 1980 630 1 0 {name=l324 sig_type=std_logic lab=replica_mid49}
C {sg13g2_pr/rppd.sym} 2120 600 0 0 {name=RLOAD50 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 570 3 0 {name=l325 sig_type=std_logic lab=replica_mid49}
C {lab_pin.sym} 2120 630 1 0 {name=l326 sig_type=std_logic lab=replica_mid50}
C {sg13g2_pr/rppd.sym} 2260 600 0 0 {name=RLOAD51 w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2260 570 3 0 {name=l327 sig_type=std_logic lab=replica_mid50}
C {lab_pin.sym} 2260 630 1 0 {name=l328 sig_type=std_logic lab=replica_in}
