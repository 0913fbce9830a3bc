v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -980 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -960 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -940 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -920 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -900 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -880 0 0 {name=p7 lab=IB}
C {ipin.sym} -400 -860 0 0 {name=p8 lab=H}
C {ipin.sym} -400 -840 0 0 {name=p9 lab=SG1}
C {ipin.sym} -400 -820 0 0 {name=p10 lab=SG2}
C {ipin.sym} -400 -800 0 0 {name=p11 lab=SG3}
C {ipin.sym} -400 -780 0 0 {name=p12 lab=GS1}
C {ipin.sym} -400 -760 0 0 {name=p13 lab=GS2}
C {ipin.sym} -400 -740 0 0 {name=p14 lab=GS3}
C {ipin.sym} -400 -720 0 0 {name=p15 lab=GB1}
C {ipin.sym} -400 -700 0 0 {name=p16 lab=GB2}
C {ipin.sym} -400 -680 0 0 {name=p17 lab=GB3}
T {NAKIVA stage: degenerated NMOS pair with the switched-current load, as drawn} -400 -1080 0 0 0.4 0.4 {}
T {SG, GS and GB come from nakiva_order, which sets the switch order} -400 -640 0 0 0.25 0.25 {}
T {loads, 34 rppd units a side (w 2 um, l 12.1 um, 1.6 kOhm), tapped at 12, 17 and 24 units from the output} 0 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -1000 0 0 {name=RL3P[9:0] w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1030 0 1 {name=l1 sig_type=std_logic lab=VDD,L3P[8:0]}
C {lab_pin.sym} 0 -970 0 1 {name=l2 sig_type=std_logic lab=L3P[8:0],N3P}
T {10 units} 15 -962 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -900 0 0 {name=RL2P[6:0] w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -930 0 1 {name=l3 sig_type=std_logic lab=N3P,L2P[5:0]}
C {lab_pin.sym} 0 -870 0 1 {name=l4 sig_type=std_logic lab=L2P[5:0],N2P}
T {7 units} 15 -862 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=RL1P[4:0] w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -830 0 1 {name=l5 sig_type=std_logic lab=N2P,L1P[3:0]}
C {lab_pin.sym} 0 -770 0 1 {name=l6 sig_type=std_logic lab=L1P[3:0],N1P}
T {5 units} 15 -762 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -700 0 0 {name=RL0P[11:0] w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -730 0 1 {name=l7 sig_type=std_logic lab=N1P,L0P[10:0]}
C {lab_pin.sym} 0 -670 0 1 {name=l8 sig_type=std_logic lab=L0P[10:0],OUTP}
T {12 units, always in} 15 -662 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 -1000 0 0 {name=RL3N[9:0] w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -1030 0 1 {name=l9 sig_type=std_logic lab=VDD,L3N[8:0]}
C {lab_pin.sym} 150 -970 0 1 {name=l10 sig_type=std_logic lab=L3N[8:0],N3N}
T {10 units} 165 -962 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 -900 0 0 {name=RL2N[6:0] w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -930 0 1 {name=l11 sig_type=std_logic lab=N3N,L2N[5:0]}
C {lab_pin.sym} 150 -870 0 1 {name=l12 sig_type=std_logic lab=L2N[5:0],N2N}
T {7 units} 165 -862 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 -800 0 0 {name=RL1N[4:0] w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -830 0 1 {name=l13 sig_type=std_logic lab=N2N,L1N[3:0]}
C {lab_pin.sym} 150 -770 0 1 {name=l14 sig_type=std_logic lab=L1N[3:0],N1N}
T {5 units} 165 -762 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 -700 0 0 {name=RL0N[11:0] w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -730 0 1 {name=l15 sig_type=std_logic lab=N1N,L0N[10:0]}
C {lab_pin.sym} 150 -670 0 1 {name=l16 sig_type=std_logic lab=L0N[10:0],OUTN}
T {12 units, always in} 165 -662 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 75 -600 0 0 {name=RLD[1:0] w=2e-6 l=12.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 75 -630 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 75 -570 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {row-end dummies} 90 -562 0 0 0.2 0.2 {}
T {segment switches, 10 um fingers, Ron scaled to the current each one carries} 350 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 -1000 0 0 {name=MS3P l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 370 -1030 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 330 -1000 0 0 {name=l20 sig_type=std_logic lab=SG3}
C {lab_pin.sym} 370 -970 0 1 {name=l21 sig_type=std_logic lab=N3P}
C {lab_pin.sym} 370 -1000 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {Ron x 21 uA near 4 mV} 380 -962 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 -900 0 0 {name=MS2P l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
as=14.4p ad=11.4p ps=82.88u pd=62.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 370 -930 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 330 -900 0 0 {name=l24 sig_type=std_logic lab=SG2}
C {lab_pin.sym} 370 -870 0 1 {name=l25 sig_type=std_logic lab=N2P}
C {lab_pin.sym} 370 -900 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {Ron x 30 uA near 4 mV} 380 -862 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 -800 0 0 {name=MS1P l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
as=18.2p ad=15.2p ps=103.64u pd=83.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 370 -830 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 330 -800 0 0 {name=l28 sig_type=std_logic lab=SG1}
C {lab_pin.sym} 370 -770 0 1 {name=l29 sig_type=std_logic lab=N1P}
C {lab_pin.sym} 370 -800 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {Ron x 42 uA near 4 mV} 380 -762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 -1000 0 0 {name=MS3N l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 570 -1030 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 530 -1000 0 0 {name=l32 sig_type=std_logic lab=SG3}
C {lab_pin.sym} 570 -970 0 1 {name=l33 sig_type=std_logic lab=N3N}
C {lab_pin.sym} 570 -1000 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 -900 0 0 {name=MS2N l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
as=14.4p ad=11.4p ps=82.88u pd=62.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 570 -930 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 530 -900 0 0 {name=l36 sig_type=std_logic lab=SG2}
C {lab_pin.sym} 570 -870 0 1 {name=l37 sig_type=std_logic lab=N2N}
C {lab_pin.sym} 570 -900 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 -800 0 0 {name=MS1N l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
as=18.2p ad=15.2p ps=103.64u pd=83.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 570 -830 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 530 -800 0 0 {name=l40 sig_type=std_logic lab=SG1}
C {lab_pin.sym} 570 -770 0 1 {name=l41 sig_type=std_logic lab=N1N}
C {lab_pin.sym} 570 -800 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {PMOS array, units of w 3 um, l 8 um: the leg and the groups of 20, 14 and 10 units a side, always on and steered} 800 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -1000 0 0 {name=MPL[67:0] l=8u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -1030 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -1000 0 0 {name=l44 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 -970 0 1 {name=l45 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 -1000 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {68 units, diode, feed the groups} 830 -962 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 -1000 0 0 {name=MG1P[19:0] l=8u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 970 -1030 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 930 -1000 0 0 {name=l48 sig_type=std_logic lab=PB}
C {lab_pin.sym} 970 -970 0 1 {name=l49 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 970 -1000 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {20 units} 980 -962 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -1000 0 0 {name=MG2P[13:0] l=8u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -1030 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -1000 0 0 {name=l52 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1120 -970 0 1 {name=l53 sig_type=std_logic lab=D2P}
C {lab_pin.sym} 1120 -1000 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {14 units} 1130 -962 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 -1000 0 0 {name=MG3P[9:0] l=8u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1270 -1030 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1230 -1000 0 0 {name=l56 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1270 -970 0 1 {name=l57 sig_type=std_logic lab=D3P}
C {lab_pin.sym} 1270 -1000 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {10 units} 1280 -962 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -900 0 0 {name=MG1N[19:0] l=8u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -930 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -900 0 0 {name=l60 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 -870 0 1 {name=l61 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 820 -900 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 -900 0 0 {name=MG2N[13:0] l=8u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 970 -930 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 930 -900 0 0 {name=l64 sig_type=std_logic lab=PB}
C {lab_pin.sym} 970 -870 0 1 {name=l65 sig_type=std_logic lab=D2N}
C {lab_pin.sym} 970 -900 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -900 0 0 {name=MG3N[9:0] l=8u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -930 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -900 0 0 {name=l68 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1120 -870 0 1 {name=l69 sig_type=std_logic lab=D3N}
C {lab_pin.sym} 1120 -900 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 -900 0 0 {name=MGD[11:0] l=8u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1270 -930 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1230 -900 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 -870 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 -900 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {row-end dummies} 1280 -862 0 0 0.2 0.2 {}
T {steering to the output or to the dump} 1450 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 -1000 0 0 {name=MW1P l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1470 -1030 0 1 {name=l75 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 1430 -1000 0 0 {name=l76 sig_type=std_logic lab=GS1}
C {lab_pin.sym} 1470 -970 0 1 {name=l77 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1470 -1000 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {switch only, small for its gate charge} 1480 -962 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 -900 0 0 {name=MW2P l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1470 -930 0 1 {name=l79 sig_type=std_logic lab=D2P}
C {lab_pin.sym} 1430 -900 0 0 {name=l80 sig_type=std_logic lab=GS2}
C {lab_pin.sym} 1470 -870 0 1 {name=l81 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1470 -900 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 -800 0 0 {name=MW3P l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1470 -830 0 1 {name=l83 sig_type=std_logic lab=D3P}
C {lab_pin.sym} 1430 -800 0 0 {name=l84 sig_type=std_logic lab=GS3}
C {lab_pin.sym} 1470 -770 0 1 {name=l85 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1470 -800 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -1000 0 0 {name=MW1N l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -1030 0 1 {name=l87 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 1580 -1000 0 0 {name=l88 sig_type=std_logic lab=GS1}
C {lab_pin.sym} 1620 -970 0 1 {name=l89 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1620 -1000 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -900 0 0 {name=MW2N l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -930 0 1 {name=l91 sig_type=std_logic lab=D2N}
C {lab_pin.sym} 1580 -900 0 0 {name=l92 sig_type=std_logic lab=GS2}
C {lab_pin.sym} 1620 -870 0 1 {name=l93 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1620 -900 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -800 0 0 {name=MW3N l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -830 0 1 {name=l95 sig_type=std_logic lab=D3N}
C {lab_pin.sym} 1580 -800 0 0 {name=l96 sig_type=std_logic lab=GS3}
C {lab_pin.sym} 1620 -770 0 1 {name=l97 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1620 -800 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 -1000 0 0 {name=MX1P l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.85p ad=0.85p ps=5.68u pd=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1770 -1030 0 1 {name=l2001 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 1730 -1000 0 0 {name=l2002 sig_type=std_logic lab=VGX}
C {lab_pin.sym} 1770 -970 0 1 {name=l2003 sig_type=std_logic lab=E1P}
C {lab_pin.sym} 1770 -1000 0 1 {name=l2004 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1825 -1000 0 0 {name=MN1P l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1845 -1030 0 1 {name=l2005 sig_type=std_logic lab=E1P}
C {lab_pin.sym} 1805 -1000 0 0 {name=l2006 sig_type=std_logic lab=GB1}
C {lab_pin.sym} 1845 -970 0 1 {name=l2007 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1845 -1000 0 1 {name=l2008 sig_type=std_logic lab=VSS}
T {dump: MX holds D at the replica level, MN switches it} 1780 -962 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 -900 0 0 {name=MX2P l=0.5u w=1.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.595p ad=0.595p ps=4.18u pd=4.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1770 -930 0 1 {name=l2009 sig_type=std_logic lab=D2P}
C {lab_pin.sym} 1730 -900 0 0 {name=l2010 sig_type=std_logic lab=VGX}
C {lab_pin.sym} 1770 -870 0 1 {name=l2011 sig_type=std_logic lab=E2P}
C {lab_pin.sym} 1770 -900 0 1 {name=l2012 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1825 -900 0 0 {name=MN2P l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1845 -930 0 1 {name=l2013 sig_type=std_logic lab=E2P}
C {lab_pin.sym} 1805 -900 0 0 {name=l2014 sig_type=std_logic lab=GB2}
C {lab_pin.sym} 1845 -870 0 1 {name=l2015 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1845 -900 0 1 {name=l2016 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 -800 0 0 {name=MX3P l=0.5u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.425p ad=0.425p ps=3.18u pd=3.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1770 -830 0 1 {name=l2017 sig_type=std_logic lab=D3P}
C {lab_pin.sym} 1730 -800 0 0 {name=l2018 sig_type=std_logic lab=VGX}
C {lab_pin.sym} 1770 -770 0 1 {name=l2019 sig_type=std_logic lab=E3P}
C {lab_pin.sym} 1770 -800 0 1 {name=l2020 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1825 -800 0 0 {name=MN3P l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1845 -830 0 1 {name=l2021 sig_type=std_logic lab=E3P}
C {lab_pin.sym} 1805 -800 0 0 {name=l2022 sig_type=std_logic lab=GB3}
C {lab_pin.sym} 1845 -770 0 1 {name=l2023 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1845 -800 0 1 {name=l2024 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -1000 0 0 {name=MX1N l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.85p ad=0.85p ps=5.68u pd=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 -1030 0 1 {name=l2025 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 1880 -1000 0 0 {name=l2026 sig_type=std_logic lab=VGX}
C {lab_pin.sym} 1920 -970 0 1 {name=l2027 sig_type=std_logic lab=E1N}
C {lab_pin.sym} 1920 -1000 0 1 {name=l2028 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1975 -1000 0 0 {name=MN1N l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1995 -1030 0 1 {name=l2029 sig_type=std_logic lab=E1N}
C {lab_pin.sym} 1955 -1000 0 0 {name=l2030 sig_type=std_logic lab=GB1}
C {lab_pin.sym} 1995 -970 0 1 {name=l2031 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1995 -1000 0 1 {name=l2032 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -900 0 0 {name=MX2N l=0.5u w=1.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.595p ad=0.595p ps=4.18u pd=4.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 -930 0 1 {name=l2033 sig_type=std_logic lab=D2N}
C {lab_pin.sym} 1880 -900 0 0 {name=l2034 sig_type=std_logic lab=VGX}
C {lab_pin.sym} 1920 -870 0 1 {name=l2035 sig_type=std_logic lab=E2N}
C {lab_pin.sym} 1920 -900 0 1 {name=l2036 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1975 -900 0 0 {name=MN2N l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1995 -930 0 1 {name=l2037 sig_type=std_logic lab=E2N}
C {lab_pin.sym} 1955 -900 0 0 {name=l2038 sig_type=std_logic lab=GB2}
C {lab_pin.sym} 1995 -870 0 1 {name=l2039 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1995 -900 0 1 {name=l2040 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -800 0 0 {name=MX3N l=0.5u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.425p ad=0.425p ps=3.18u pd=3.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1920 -830 0 1 {name=l2041 sig_type=std_logic lab=D3N}
C {lab_pin.sym} 1880 -800 0 0 {name=l2042 sig_type=std_logic lab=VGX}
C {lab_pin.sym} 1920 -770 0 1 {name=l2043 sig_type=std_logic lab=E3N}
C {lab_pin.sym} 1920 -800 0 1 {name=l2044 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1975 -800 0 0 {name=MN3N l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1995 -830 0 1 {name=l2045 sig_type=std_logic lab=E3N}
C {lab_pin.sym} 1955 -800 0 0 {name=l2046 sig_type=std_logic lab=GB3}
C {lab_pin.sym} 1995 -770 0 1 {name=l2047 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1995 -800 0 1 {name=l2048 sig_type=std_logic lab=VSS}
T {input pair, four units of two 30 um fingers a side, interdigitated, and the cascodes} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -480 0 0 {name=MC1 l=0.6u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
as=15.9p ad=11.4p ps=92.12u pd=61.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -510 0 1 {name=l123 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 -480 0 0 {name=l124 sig_type=std_logic lab=VC}
C {lab_pin.sym} 20 -450 0 1 {name=l125 sig_type=std_logic lab=CN}
C {lab_pin.sym} 20 -480 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {keeps RD from the pair's ro} 30 -442 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -480 0 0 {name=MC2 l=0.6u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
as=15.9p ad=11.4p ps=92.12u pd=61.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -510 0 1 {name=l127 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 180 -480 0 0 {name=l128 sig_type=std_logic lab=VC}
C {lab_pin.sym} 220 -450 0 1 {name=l129 sig_type=std_logic lab=CP}
C {lab_pin.sym} 220 -480 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -380 0 0 {name=M1[3:0] l=1u w=60u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=20.4p ad=11.4p ps=121.36u pd=60.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -410 0 1 {name=l131 sig_type=std_logic lab=CN}
C {lab_pin.sym} -20 -380 0 0 {name=l132 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -350 0 1 {name=l133 sig_type=std_logic lab=SP}
C {lab_pin.sym} 20 -380 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {gm/ID near 17 at 42.5 uA} 30 -342 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -380 0 0 {name=M2[3:0] l=1u w=60u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=20.4p ad=11.4p ps=121.36u pd=60.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -410 0 1 {name=l135 sig_type=std_logic lab=CP}
C {lab_pin.sym} 180 -380 0 0 {name=l136 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 -350 0 1 {name=l137 sig_type=std_logic lab=SN}
C {lab_pin.sym} 220 -380 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -380 0 0 {name=MPD[1:0] l=1u w=60u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=20.4p ad=11.4p ps=121.36u pd=60.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -410 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -380 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -350 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -380 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {row-end dummies} 430 -342 0 0 0.2 0.2 {}
T {degeneration from one rppd unit (w 1 um, l 8.5 um), carries no DC} 600 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 600 -450 0 0 {name=RB1[6:0] w=1e-6 l=8.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -480 0 1 {name=l143 sig_type=std_logic lab=SP,RB1N[5:0]}
C {lab_pin.sym} 600 -420 0 1 {name=l144 sig_type=std_logic lab=RB1N[5:0],MB}
T {RS_big half, 7 units in series, sets the h = 0 gain} 615 -412 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -350 0 0 {name=RB2[6:0] w=1e-6 l=8.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -380 0 1 {name=l145 sig_type=std_logic lab=MB,RB2N[5:0]}
C {lab_pin.sym} 600 -320 0 1 {name=l146 sig_type=std_logic lab=RB2N[5:0],SN}
C {sg13g2_pr/rppd.sym} 850 -450 0 0 {name=RS1[1:0] w=1e-6 l=8.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 -480 0 1 {name=l147 sig_type=std_logic lab=SP}
C {lab_pin.sym} 850 -420 0 1 {name=l148 sig_type=std_logic lab=X1}
T {RS_small half, 2 units in parallel, sets the 18 dB step} 865 -412 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 850 -350 0 0 {name=RS2[1:0] w=1e-6 l=8.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 -380 0 1 {name=l149 sig_type=std_logic lab=X2}
C {lab_pin.sym} 850 -320 0 1 {name=l150 sig_type=std_logic lab=SN}
C {sg13g2_pr/rppd.sym} 1100 -450 0 0 {name=RSD[1:0] w=1e-6 l=8.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -480 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 -420 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {row-end dummies} 1115 -412 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -350 0 0 {name=MH l=0.6u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
as=10.6p ad=7.6p ps=62.12u pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -380 0 1 {name=l153 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1080 -350 0 0 {name=l154 sig_type=std_logic lab=HS}
C {sg13g2_pr/rhigh.sym} 1250 -350 0 0 {name=RH[2:0] w=0.5e-6 l=150e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 -380 0 1 {name=l2057 sig_type=std_logic lab=H,HS[1:0]}
C {lab_pin.sym} 1250 -320 0 1 {name=l2058 sig_type=std_logic lab=HS[1:0],HS}
T {slows MH so that its channel charge leaves the sources slowly} 1265 -312 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -320 0 1 {name=l155 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1120 -350 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {at the AC ground of RS_small} 1130 -312 0 0 0.2 0.2 {}
T {NMOS array, units of w 3 um, l 11 um at 1.25 uA: tails, reference, leg and cascode bias} 0 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -160 0 0 {name=MT1[33:0] l=11u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -190 0 1 {name=l157 sig_type=std_logic lab=SP}
C {lab_pin.sym} -20 -160 0 0 {name=l158 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 20 -130 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -160 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {34 units} 30 -122 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -160 0 0 {name=MT2[33:0] l=11u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 170 -190 0 1 {name=l161 sig_type=std_logic lab=SN}
C {lab_pin.sym} 130 -160 0 0 {name=l162 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 170 -130 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 -160 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {34 units} 180 -122 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -160 0 0 {name=MR[7:0] l=11u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -190 0 1 {name=l165 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 280 -160 0 0 {name=l166 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 320 -130 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -160 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {8 units take IB} 330 -122 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -160 0 0 {name=MNL[33:0] l=11u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 470 -190 0 1 {name=l169 sig_type=std_logic lab=NL}
C {lab_pin.sym} 430 -160 0 0 {name=l170 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 470 -130 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 -160 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {leg, as large as a tail} 480 -122 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -160 0 0 {name=MCB[3:0] l=11u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -190 0 1 {name=l173 sig_type=std_logic lab=VGX}
C {lab_pin.sym} 580 -160 0 0 {name=l174 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 620 -130 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -160 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {4 units, the replica current} 630 -122 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 -160 0 0 {name=MTD[11:0] l=11u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 770 -190 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 730 -160 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 -130 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 -160 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {row-end dummies} 780 -122 0 0 0.2 0.2 {}
T {bias} 950 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 -160 0 0 {name=MD l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 970 -190 0 1 {name=l181 sig_type=std_logic lab=IB}
C {lab_pin.sym} 930 -160 0 0 {name=l182 sig_type=std_logic lab=IB}
C {lab_pin.sym} 970 -130 0 1 {name=l183 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 970 -160 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {lifts IB to bias MC} 980 -122 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -160 0 0 {name=MC l=2u w=17u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=5.78p ad=3.23p ps=35.36u pd=17.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -190 0 1 {name=l185 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1080 -160 0 0 {name=l186 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1120 -130 0 1 {name=l187 sig_type=std_logic lab=NL}
C {lab_pin.sym} 1120 -160 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {holds NL near the tail drains} 1130 -122 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 -160 0 0 {name=RRA[14:0] w=2e-6 l=48.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 -190 0 1 {name=l2049 sig_type=std_logic lab=VDD,RRA[13:0]}
C {lab_pin.sym} 1250 -130 0 1 {name=l2050 sig_type=std_logic lab=RRA[13:0],VC}
C {sg13g2_pr/rppd.sym} 1350 -160 0 0 {name=RRB[10:0] w=2e-6 l=48.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 -190 0 1 {name=l2051 sig_type=std_logic lab=VC,RRB[9:0]}
C {lab_pin.sym} 1350 -130 0 1 {name=l2052 sig_type=std_logic lab=RRB[9:0],VREP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -160 0 0 {name=MXR l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -190 0 1 {name=l2053 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 1480 -160 0 0 {name=l2054 sig_type=std_logic lab=VGX}
C {lab_pin.sym} 1520 -130 0 1 {name=l2055 sig_type=std_logic lab=VGX}
C {lab_pin.sym} 1520 -160 0 1 {name=l2056 sig_type=std_logic lab=VDD}
T {replica of the 408-unit drop from long units, VC tapped at 15 of 26, VREP at the end} 1265 -122 0 0 0.2 0.2 {}
