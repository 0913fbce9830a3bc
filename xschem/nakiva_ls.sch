v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=VSS}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=IN}
C {opin.sym} -180 -280 0 0 {name=p5 lab=OUT}
C {opin.sym} -180 -250 0 0 {name=p6 lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MLP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -170 0 1 {name=l3 sig_type=std_logic lab=INB}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MLN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -90 0 1 {name=l5 sig_type=std_logic lab=INB}
C {lab_pin.sym} -20 -60 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -60 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MP1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -230 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l10 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 320 -170 0 1 {name=l11 sig_type=std_logic lab=LATCHB}
C {lab_pin.sym} 320 -200 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -60 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -90 0 1 {name=l13 sig_type=std_logic lab=LATCHB}
C {lab_pin.sym} 280 -60 0 0 {name=l14 sig_type=std_logic lab=IN}
C {lab_pin.sym} 320 -30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -60 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 -200 0 0 {name=MP2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 570 -230 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 530 -200 0 0 {name=l18 sig_type=std_logic lab=LATCHB}
C {lab_pin.sym} 570 -170 0 1 {name=l19 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 570 -200 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 -60 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 570 -90 0 1 {name=l21 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 530 -60 0 0 {name=l22 sig_type=std_logic lab=INB}
C {lab_pin.sym} 570 -30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 570 -60 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 -200 0 0 {name=MP3 l=0.5u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 870 -230 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 830 -200 0 0 {name=l26 sig_type=std_logic lab=LATCHB}
C {lab_pin.sym} 870 -170 0 1 {name=l27 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 870 -200 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 -60 0 0 {name=MN3 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 870 -90 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 830 -60 0 0 {name=l30 sig_type=std_logic lab=LATCHB}
C {lab_pin.sym} 870 -30 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 -60 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -200 0 0 {name=MP4 l=0.5u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -230 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -200 0 0 {name=l34 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 1120 -170 0 1 {name=l35 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1120 -200 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -60 0 0 {name=MN4 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -90 0 1 {name=l37 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1080 -60 0 0 {name=l38 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 1120 -30 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -60 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 -60 0 0 {name=MN5 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1370 -90 0 1 {name=l41 sig_type=std_logic lab=LATCHB}
C {lab_pin.sym} 1330 -60 0 0 {name=l42 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 1370 -30 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 -60 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -60 0 0 {name=MN6 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -90 0 1 {name=l45 sig_type=std_logic lab=LATCH}
C {lab_pin.sym} 1580 -60 0 0 {name=l46 sig_type=std_logic lab=LATCHB}
C {lab_pin.sym} 1620 -30 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -60 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {LV inverter at VDDL
makes INB for MN2} -60 30 0 0 0.2 0.2 {}
T {MP1, MP2 narrow and long, so the
pull-down wins 3:1 at ss and sf,
-40 C, VDD 3.6 V, VDDL 1.08 V
(2:1 needed). The gates swing
to VDD, so L of 0.5u at least} 260 30 0 0 0.2 0.2 {}
T {MN1, MN2 gates see only VDDL,
so minimum L. W sets the 3:1
win over the PMOS it fights} 510 -340 0 0 0.2 0.2 {}
T {Output inverters drive the gates
of their line (up to MH, 40/0.6u).
The rising output leads by one
latch transition, so the PMOS is
narrow (0.8u) and the NMOS wide (3u):
that delays the rising edge and
speeds the falling one (skew 0.93 ns
at tt on the h line). L at the
gate-rating minimums, 0.6u NMOS
and 0.5u PMOS} 810 30 0 0 0.2 0.2 {}
T {MN5, MN6 make the latch whole, so
without VDDL it rests at its rails
and draws no current. Small, so they
add little gate load to the latch
nodes; MN6 has 2.8 times MN5's W/L,
so the latch comes up with LATCH low
(OUT low). Gates swing to VDD, so
L of 0.6u at least} 1310 30 0 0 0.2 0.2 {}
