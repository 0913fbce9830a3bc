v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -1170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -1140 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -1110 0 0 {name=p4 lab=INN}
C {opin.sym} -300 -1080 0 0 {name=p5 lab=OUTP}
C {opin.sym} -300 -1050 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -1020 0 0 {name=p7 lab=IB}
C {ipin.sym} -400 -990 0 0 {name=p8 lab=T0}
C {ipin.sym} -400 -960 0 0 {name=p9 lab=T0B}
C {ipin.sym} -400 -930 0 0 {name=p10 lab=T1}
C {ipin.sym} -400 -900 0 0 {name=p11 lab=T1B}
C {ipin.sym} -400 -870 0 0 {name=p12 lab=T2}
C {ipin.sym} -400 -840 0 0 {name=p13 lab=T2B}
C {ipin.sym} -400 -810 0 0 {name=p14 lab=T3}
C {ipin.sym} -400 -780 0 0 {name=p15 lab=T3B}
T {Bias and common-mode replica} -400 -650 0 0 0.2 0.2 {}
T {Followers} -400 -60 0 0 0.2 0.2 {}
T {String, 8 units a half} -400 470 0 0 0.2 0.2 {}
T {Tap switches, one-hot} -400 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -500 0 0 {name=MIB1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 -530 2 0 {name=l1 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} -420 -500 0 0 {name=l2 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} -380 -470 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 -500 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {2.5 uA units, gm/ID near 8, lower half of the IB diode} -400 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 -500 0 0 {name=MIB2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -230 -530 2 0 {name=l5 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} -270 -500 0 0 {name=l6 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} -230 -470 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -230 -500 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -500 0 0 {name=MIB3 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 -530 2 0 {name=l9 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} -120 -500 0 0 {name=l10 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} -80 -470 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -500 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 50 -500 0 0 {name=MIB4 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 70 -530 2 0 {name=l13 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} 30 -500 0 0 {name=l14 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} 70 -470 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 70 -500 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -500 0 0 {name=MREF l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -530 2 0 {name=l17 sig_type=std_logic lab=ref_cas}
C {lab_pin.sym} 480 -500 0 0 {name=l18 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} 520 -470 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -500 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {one unit, PMOS reference current, cascoded by MREFC} 560 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -500 0 0 {name=MSINK l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -530 2 0 {name=l21 sig_type=std_logic lab=gate_bias}
C {lab_pin.sym} 980 -500 0 0 {name=l22 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} 1020 -470 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -500 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {one unit, level-shift current} 1060 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -350 0 0 {name=MPREF l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -380 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -350 0 0 {name=l26 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 520 -320 2 0 {name=l27 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 520 -350 2 0 {name=l28 sig_type=std_logic lab=VDD}
T {2.5 uA unit, L 4 for output resistance} 560 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -350 0 0 {name=MPREP l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=6.8p ad=6.8p ps=40.68u pd=40.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -380 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -350 0 0 {name=l30 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1020 -320 2 0 {name=l31 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1020 -350 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {two units, 5 uA into the replica} 1060 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -350 0 0 {name=MPAIR l=1u w=14.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=5.015p ad=5.015p ps=30.18u pd=30.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -380 2 0 {name=l33 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1480 -350 0 0 {name=l34 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1520 -320 2 0 {name=l35 sig_type=std_logic lab=headroom}
C {lab_pin.sym} 1520 -350 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {next stage's input pair at its 0.18 uA per square, L 1, body on VSS} 1560 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -350 0 0 {name=MSHIFT l=1u w=1.86u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.6324p ad=0.6324p ps=4.4u pd=4.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -380 2 0 {name=l37 sig_type=std_logic lab=replica}
C {lab_pin.sym} 2080 -350 0 0 {name=l38 sig_type=std_logic lab=gate_bias}
C {lab_pin.sym} 2120 -320 2 0 {name=l39 sig_type=std_logic lab=gate_bias}
C {lab_pin.sym} 2120 -350 2 0 {name=l40 sig_type=std_logic lab=replica}
T {follower's current density, takes one VSG off the replica} 2160 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -200 0 0 {name=RH1 w=0.5e-6 l=134.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -230 2 0 {name=l41 sig_type=std_logic lab=headroom}
C {lab_pin.sym} 1500 -170 2 0 {name=l42 sig_type=std_logic lab=headroom1}
T {tail headroom from 2.5 uA in rppd, length sets 1.65 V at tt} 2100 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1650 -200 0 0 {name=RH2 w=0.5e-6 l=134.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 -230 2 0 {name=l43 sig_type=std_logic lab=headroom1}
C {lab_pin.sym} 1650 -170 2 0 {name=l44 sig_type=std_logic lab=headroom2}
C {sg13g2_pr/rppd.sym} 1800 -200 0 0 {name=RH3 w=0.5e-6 l=134.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -230 2 0 {name=l45 sig_type=std_logic lab=headroom2}
C {lab_pin.sym} 1800 -170 2 0 {name=l46 sig_type=std_logic lab=headroom3}
C {sg13g2_pr/rppd.sym} 1950 -200 0 0 {name=RH4 w=0.5e-6 l=134.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 -230 2 0 {name=l47 sig_type=std_logic lab=headroom3}
C {lab_pin.sym} 1950 -170 2 0 {name=l48 sig_type=std_logic lab=triode}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -80 0 0 {name=MTRIODE l=2.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -110 2 0 {name=l49 sig_type=std_logic lab=triode}
C {lab_pin.sym} 1480 -80 0 0 {name=l50 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1520 -50 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -80 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {triode, its drop rises with temperature and flattens the replica's drift} 1560 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 0 0 0 {name=CCP1 model=cap_cmim w=15.88e-6 l=15.88e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -300 0 0 0 {name=CCP2 model=cap_cmim w=15.88e-6 l=15.88e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -30 2 0 {name=lccp1a sig_type=std_logic lab=INP}
C {lab_pin.sym} -300 30 2 0 {name=lccp1b sig_type=std_logic lab=gate_p}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=CCP3 model=cap_cmim w=15.88e-6 l=15.88e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -30 2 0 {name=lccp2a sig_type=std_logic lab=INP}
C {lab_pin.sym} -200 30 2 0 {name=lccp2b sig_type=std_logic lab=gate_p}
C {sg13g2_pr/cap_cmim.sym} -100 0 0 0 {name=CCP4 model=cap_cmim w=15.88e-6 l=15.88e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -30 2 0 {name=lccp3a sig_type=std_logic lab=INP}
C {lab_pin.sym} -100 30 2 0 {name=lccp3b sig_type=std_logic lab=gate_p}
C {lab_pin.sym} -400 -30 2 0 {name=l55 sig_type=std_logic lab=INP}
C {lab_pin.sym} -400 30 2 0 {name=l56 sig_type=std_logic lab=gate_p}
T {1.52 pF as four 15.88 um units, top plate on the input} 20 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -400 150 0 0 {name=RBP1 w=0.5e-6 l=203e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 120 2 0 {name=l61 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} -400 180 2 0 {name=l62 sig_type=std_logic lab=gate_p1}
T {4 x 680 kOhm, 38 kHz at tt and 63 kHz at ff_hot with 1.52 pF; high so that it hardly loads the stage} 200 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -250 150 0 0 {name=RBP2 w=0.5e-6 l=203e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -250 120 2 0 {name=l63 sig_type=std_logic lab=gate_p1}
C {lab_pin.sym} -250 180 2 0 {name=l64 sig_type=std_logic lab=gate_p2}
C {sg13g2_pr/rhigh.sym} -100 150 0 0 {name=RBP3 w=0.5e-6 l=203e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 120 2 0 {name=l65 sig_type=std_logic lab=gate_p2}
C {lab_pin.sym} -100 180 2 0 {name=l66 sig_type=std_logic lab=gate_p3}
C {sg13g2_pr/rhigh.sym} 50 150 0 0 {name=RBP4 w=0.5e-6 l=203e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 50 120 2 0 {name=l67 sig_type=std_logic lab=gate_p3}
C {lab_pin.sym} 50 180 2 0 {name=l68 sig_type=std_logic lab=gate_bias}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 320 0 0 {name=MFP l=1u w=26u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=8.84p ad=8.84p ps=52.68u pd=52.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 290 2 0 {name=l69 sig_type=std_logic lab=tap0_p}
C {lab_pin.sym} -420 320 0 0 {name=l70 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} -380 350 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 320 2 0 {name=l72 sig_type=std_logic lab=tap0_p}
T {35 uA at gm/ID 6.3 (7.3 at ff_cold) for HD3, n-well on the source} -340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 320 0 0 {name=MSP l=4u w=134.1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=45.59p ad=45.59p ps=268.9u pd=268.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 290 2 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 320 0 0 {name=l74 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 120 350 2 0 {name=l75 sig_type=std_logic lab=tap0_p}
C {lab_pin.sym} 120 320 2 0 {name=l76 sig_type=std_logic lab=VDD}
T {35 uA, 13.4 units because its VSD is 0.7 V above the reference} 160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CCN1 model=cap_cmim w=15.88e-6 l=15.88e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CCN2 model=cap_cmim w=15.88e-6 l=15.88e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 2 0 {name=lccn1a sig_type=std_logic lab=INN}
C {lab_pin.sym} 1400 30 2 0 {name=lccn1b sig_type=std_logic lab=gate_n}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CCN3 model=cap_cmim w=15.88e-6 l=15.88e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 2 0 {name=lccn2a sig_type=std_logic lab=INN}
C {lab_pin.sym} 1500 30 2 0 {name=lccn2b sig_type=std_logic lab=gate_n}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CCN4 model=cap_cmim w=15.88e-6 l=15.88e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 2 0 {name=lccn3a sig_type=std_logic lab=INN}
C {lab_pin.sym} 1600 30 2 0 {name=lccn3b sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1300 -30 2 0 {name=l81 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1300 30 2 0 {name=l82 sig_type=std_logic lab=gate_n}
T {1.52 pF as four 15.88 um units, top plate on the input} 1720 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 150 0 0 {name=RBN1 w=0.5e-6 l=203e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 120 2 0 {name=l87 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1300 180 2 0 {name=l88 sig_type=std_logic lab=gate_n1}
T {4 x 680 kOhm, 38 kHz at tt and 63 kHz at ff_hot with 1.52 pF; high so that it hardly loads the stage} 1900 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1450 150 0 0 {name=RBN2 w=0.5e-6 l=203e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 120 2 0 {name=l89 sig_type=std_logic lab=gate_n1}
C {lab_pin.sym} 1450 180 2 0 {name=l90 sig_type=std_logic lab=gate_n2}
C {sg13g2_pr/rhigh.sym} 1600 150 0 0 {name=RBN3 w=0.5e-6 l=203e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 120 2 0 {name=l91 sig_type=std_logic lab=gate_n2}
C {lab_pin.sym} 1600 180 2 0 {name=l92 sig_type=std_logic lab=gate_n3}
C {sg13g2_pr/rhigh.sym} 1750 150 0 0 {name=RBN4 w=0.5e-6 l=203e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 120 2 0 {name=l93 sig_type=std_logic lab=gate_n3}
C {lab_pin.sym} 1750 180 2 0 {name=l94 sig_type=std_logic lab=gate_bias}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 320 0 0 {name=MFN l=1u w=26u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=8.84p ad=8.84p ps=52.68u pd=52.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 290 2 0 {name=l95 sig_type=std_logic lab=tap0_n}
C {lab_pin.sym} 1280 320 0 0 {name=l96 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1320 350 2 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 320 2 0 {name=l98 sig_type=std_logic lab=tap0_n}
T {35 uA at gm/ID 6.3 (7.3 at ff_cold) for HD3, n-well on the source} 1360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 320 0 0 {name=MSN l=4u w=134.1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=45.59p ad=45.59p ps=268.9u pd=268.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 290 2 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 320 0 0 {name=l100 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1820 350 2 0 {name=l101 sig_type=std_logic lab=tap0_n}
C {lab_pin.sym} 1820 320 2 0 {name=l102 sig_type=std_logic lab=VDD}
T {35 uA, 13.4 units because its VSD is 0.7 V above the reference} 1860 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 550 0 0 {name=RP1 w=2e-6 l=35.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 520 2 0 {name=l107 sig_type=std_logic lab=tap0_p}
C {lab_pin.sym} -400 580 2 0 {name=l108 sig_type=std_logic lab=string_p1}
T {4.6 kOhm unit, sets the -1.5 dB at tap 0 against the tap-1 bandwidth} 900 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 700 0 0 {name=RN1 w=2e-6 l=35.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 670 2 0 {name=l109 sig_type=std_logic lab=tap0_n}
C {lab_pin.sym} -400 730 2 0 {name=l110 sig_type=std_logic lab=string_n1}
C {sg13g2_pr/rppd.sym} -250 550 0 0 {name=RP2 w=2e-6 l=35.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -250 520 2 0 {name=l111 sig_type=std_logic lab=string_p1}
C {lab_pin.sym} -250 580 2 0 {name=l112 sig_type=std_logic lab=string_p2}
C {sg13g2_pr/rppd.sym} -250 700 0 0 {name=RN2 w=2e-6 l=35.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -250 670 2 0 {name=l113 sig_type=std_logic lab=string_n1}
C {lab_pin.sym} -250 730 2 0 {name=l114 sig_type=std_logic lab=string_n2}
C {sg13g2_pr/rppd.sym} -100 550 0 0 {name=RP3 w=2e-6 l=35.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 520 2 0 {name=l115 sig_type=std_logic lab=string_p2}
C {lab_pin.sym} -100 580 2 0 {name=l116 sig_type=std_logic lab=string_p3}
C {sg13g2_pr/rppd.sym} -100 700 0 0 {name=RN3 w=2e-6 l=35.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 670 2 0 {name=l117 sig_type=std_logic lab=string_n2}
C {lab_pin.sym} -100 730 2 0 {name=l118 sig_type=std_logic lab=string_n3}
C {sg13g2_pr/rppd.sym} 50 550 0 0 {name=RP4 w=2e-6 l=35.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 50 520 2 0 {name=l119 sig_type=std_logic lab=string_p3}
C {lab_pin.sym} 50 580 2 0 {name=l120 sig_type=std_logic lab=tap1_p}
C {sg13g2_pr/rppd.sym} 50 700 0 0 {name=RN4 w=2e-6 l=35.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 50 670 2 0 {name=l121 sig_type=std_logic lab=string_n3}
C {lab_pin.sym} 50 730 2 0 {name=l122 sig_type=std_logic lab=tap1_n}
C {sg13g2_pr/rppd.sym} 200 550 0 0 {name=RP5 w=2e-6 l=35.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 520 2 0 {name=l123 sig_type=std_logic lab=tap1_p}
C {lab_pin.sym} 200 580 2 0 {name=l124 sig_type=std_logic lab=string_p4}
C {sg13g2_pr/rppd.sym} 200 700 0 0 {name=RN5 w=2e-6 l=35.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 670 2 0 {name=l125 sig_type=std_logic lab=tap1_n}
C {lab_pin.sym} 200 730 2 0 {name=l126 sig_type=std_logic lab=string_n4}
C {sg13g2_pr/rppd.sym} 350 550 0 0 {name=RP6 w=2e-6 l=35.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 520 2 0 {name=l127 sig_type=std_logic lab=string_p4}
C {lab_pin.sym} 350 580 2 0 {name=l128 sig_type=std_logic lab=tap2_p}
C {sg13g2_pr/rppd.sym} 350 700 0 0 {name=RN6 w=2e-6 l=35.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 670 2 0 {name=l129 sig_type=std_logic lab=string_n4}
C {lab_pin.sym} 350 730 2 0 {name=l130 sig_type=std_logic lab=tap2_n}
C {sg13g2_pr/rppd.sym} 500 550 0 0 {name=RP7 w=2e-6 l=35.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 520 2 0 {name=l131 sig_type=std_logic lab=tap2_p}
C {lab_pin.sym} 500 580 2 0 {name=l132 sig_type=std_logic lab=tap3_p}
C {sg13g2_pr/rppd.sym} 500 700 0 0 {name=RN7 w=2e-6 l=35.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 670 2 0 {name=l133 sig_type=std_logic lab=tap2_n}
C {lab_pin.sym} 500 730 2 0 {name=l134 sig_type=std_logic lab=tap3_n}
C {sg13g2_pr/rppd.sym} 650 550 0 0 {name=RP8 w=2e-6 l=35.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 650 520 2 0 {name=l135 sig_type=std_logic lab=tap3_p}
C {lab_pin.sym} 650 580 2 0 {name=l136 sig_type=std_logic lab=mid}
C {sg13g2_pr/rppd.sym} 650 700 0 0 {name=RN8 w=2e-6 l=35.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 650 670 2 0 {name=l137 sig_type=std_logic lab=tap3_n}
C {lab_pin.sym} 650 730 2 0 {name=l138 sig_type=std_logic lab=mid}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 900 0 0 {name=MT0NP l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 870 2 0 {name=l139 sig_type=std_logic lab=tap0_p}
C {lab_pin.sym} -420 900 0 0 {name=l140 sig_type=std_logic lab=T0}
C {lab_pin.sym} -380 930 2 0 {name=l141 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -380 900 2 0 {name=l142 sig_type=std_logic lab=VSS}
T {gate at full supply, L 0.6} -400 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 1050 0 0 {name=MT0PP l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 1020 2 0 {name=l143 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -420 1050 0 0 {name=l144 sig_type=std_logic lab=T0B}
C {lab_pin.sym} -380 1080 2 0 {name=l145 sig_type=std_logic lab=tap0_p}
C {lab_pin.sym} -380 1050 2 0 {name=l146 sig_type=std_logic lab=VDD}
T {gate at full supply, L 0.5} -400 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 900 0 0 {name=MT0NN l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -130 870 2 0 {name=l147 sig_type=std_logic lab=tap0_n}
C {lab_pin.sym} -170 900 0 0 {name=l148 sig_type=std_logic lab=T0}
C {lab_pin.sym} -130 930 2 0 {name=l149 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -130 900 2 0 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 1050 0 0 {name=MT0PN l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -130 1020 2 0 {name=l151 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -170 1050 0 0 {name=l152 sig_type=std_logic lab=T0B}
C {lab_pin.sym} -130 1080 2 0 {name=l153 sig_type=std_logic lab=tap0_n}
C {lab_pin.sym} -130 1050 2 0 {name=l154 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 900 0 0 {name=MT1NP l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 870 2 0 {name=l155 sig_type=std_logic lab=tap1_p}
C {lab_pin.sym} 80 900 0 0 {name=l156 sig_type=std_logic lab=T1}
C {lab_pin.sym} 120 930 2 0 {name=l157 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 120 900 2 0 {name=l158 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1050 0 0 {name=MT1PP l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 1020 2 0 {name=l159 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 80 1050 0 0 {name=l160 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 120 1080 2 0 {name=l161 sig_type=std_logic lab=tap1_p}
C {lab_pin.sym} 120 1050 2 0 {name=l162 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 900 0 0 {name=MT1NN l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 370 870 2 0 {name=l163 sig_type=std_logic lab=tap1_n}
C {lab_pin.sym} 330 900 0 0 {name=l164 sig_type=std_logic lab=T1}
C {lab_pin.sym} 370 930 2 0 {name=l165 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 370 900 2 0 {name=l166 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 1050 0 0 {name=MT1PN l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 370 1020 2 0 {name=l167 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 330 1050 0 0 {name=l168 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 370 1080 2 0 {name=l169 sig_type=std_logic lab=tap1_n}
C {lab_pin.sym} 370 1050 2 0 {name=l170 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 900 0 0 {name=MT2NP l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 870 2 0 {name=l171 sig_type=std_logic lab=tap2_p}
C {lab_pin.sym} 580 900 0 0 {name=l172 sig_type=std_logic lab=T2}
C {lab_pin.sym} 620 930 2 0 {name=l173 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 900 2 0 {name=l174 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1050 0 0 {name=MT2PP l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1020 2 0 {name=l175 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 580 1050 0 0 {name=l176 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 620 1080 2 0 {name=l177 sig_type=std_logic lab=tap2_p}
C {lab_pin.sym} 620 1050 2 0 {name=l178 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 900 0 0 {name=MT2NN l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 870 870 2 0 {name=l179 sig_type=std_logic lab=tap2_n}
C {lab_pin.sym} 830 900 0 0 {name=l180 sig_type=std_logic lab=T2}
C {lab_pin.sym} 870 930 2 0 {name=l181 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 870 900 2 0 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 1050 0 0 {name=MT2PN l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 870 1020 2 0 {name=l183 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 830 1050 0 0 {name=l184 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 870 1080 2 0 {name=l185 sig_type=std_logic lab=tap2_n}
C {lab_pin.sym} 870 1050 2 0 {name=l186 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 900 0 0 {name=MT3NP l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 870 2 0 {name=l187 sig_type=std_logic lab=tap3_p}
C {lab_pin.sym} 1080 900 0 0 {name=l188 sig_type=std_logic lab=tap3_sel}
C {lab_pin.sym} 1120 930 2 0 {name=l189 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1120 900 2 0 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1050 0 0 {name=MT3PP l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 1020 2 0 {name=l191 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1080 1050 0 0 {name=l192 sig_type=std_logic lab=tap3_selb}
C {lab_pin.sym} 1120 1080 2 0 {name=l193 sig_type=std_logic lab=tap3_p}
C {lab_pin.sym} 1120 1050 2 0 {name=l194 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 900 0 0 {name=MT3NN l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1370 870 2 0 {name=l195 sig_type=std_logic lab=tap3_n}
C {lab_pin.sym} 1330 900 0 0 {name=l196 sig_type=std_logic lab=tap3_sel}
C {lab_pin.sym} 1370 930 2 0 {name=l197 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1370 900 2 0 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 1050 0 0 {name=MT3PN l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1370 1020 2 0 {name=l199 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1330 1050 0 0 {name=l200 sig_type=std_logic lab=tap3_selb}
C {lab_pin.sym} 1370 1080 2 0 {name=l201 sig_type=std_logic lab=tap3_n}
C {lab_pin.sym} 1370 1050 2 0 {name=l202 sig_type=std_logic lab=VDD}
T {Default tap 3 while no other tap is selected} -400 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 1600 0 0 {name=MSEL1P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 1570 2 0 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 1600 0 0 {name=l220 sig_type=std_logic lab=T3B}
C {lab_pin.sym} -380 1630 2 0 {name=l221 sig_type=std_logic lab=tap3_sel}
C {lab_pin.sym} -380 1600 2 0 {name=l222 sig_type=std_logic lab=VDD}
T {T3 selects tap 3 outright} -340 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 1600 0 0 {name=MSEL2P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 1570 2 0 {name=l223 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 1600 0 0 {name=l224 sig_type=std_logic lab=T0}
C {lab_pin.sym} -80 1630 2 0 {name=l225 sig_type=std_logic lab=sel_p1}
C {lab_pin.sym} -80 1600 2 0 {name=l226 sig_type=std_logic lab=VDD}
T {no other tap: pulls up through the stack} -40 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1600 0 0 {name=MSEL3P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1570 2 0 {name=l227 sig_type=std_logic lab=sel_p1}
C {lab_pin.sym} 180 1600 0 0 {name=l228 sig_type=std_logic lab=T1}
C {lab_pin.sym} 220 1630 2 0 {name=l229 sig_type=std_logic lab=sel_p2}
C {lab_pin.sym} 220 1600 2 0 {name=l230 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1600 0 0 {name=MSEL4P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 1570 2 0 {name=l231 sig_type=std_logic lab=sel_p2}
C {lab_pin.sym} 480 1600 0 0 {name=l232 sig_type=std_logic lab=T2}
C {lab_pin.sym} 520 1630 2 0 {name=l233 sig_type=std_logic lab=tap3_sel}
C {lab_pin.sym} 520 1600 2 0 {name=l234 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 1800 0 0 {name=MSEL1N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -380 1770 2 0 {name=l235 sig_type=std_logic lab=tap3_sel}
C {lab_pin.sym} -420 1800 0 0 {name=l236 sig_type=std_logic lab=T3B}
C {lab_pin.sym} -380 1830 2 0 {name=l237 sig_type=std_logic lab=sel_n}
C {lab_pin.sym} -380 1800 2 0 {name=l238 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 1800 0 0 {name=MSEL2N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 1770 2 0 {name=l239 sig_type=std_logic lab=sel_n}
C {lab_pin.sym} -120 1800 0 0 {name=l240 sig_type=std_logic lab=T0}
C {lab_pin.sym} -80 1830 2 0 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 1800 2 0 {name=l242 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1800 0 0 {name=MSEL3N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1770 2 0 {name=l243 sig_type=std_logic lab=sel_n}
C {lab_pin.sym} 180 1800 0 0 {name=l244 sig_type=std_logic lab=T1}
C {lab_pin.sym} 220 1830 2 0 {name=l245 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1800 2 0 {name=l246 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1800 0 0 {name=MSEL4N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 1770 2 0 {name=l247 sig_type=std_logic lab=sel_n}
C {lab_pin.sym} 480 1800 0 0 {name=l248 sig_type=std_logic lab=T2}
C {lab_pin.sym} 520 1830 2 0 {name=l249 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1800 2 0 {name=l250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1600 0 0 {name=MSELB1P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 1570 2 0 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 1600 0 0 {name=l252 sig_type=std_logic lab=T3}
C {lab_pin.sym} 920 1630 2 0 {name=l253 sig_type=std_logic lab=selb_p}
C {lab_pin.sym} 920 1600 2 0 {name=l254 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1600 0 0 {name=MSELB2P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1570 2 0 {name=l255 sig_type=std_logic lab=selb_p}
C {lab_pin.sym} 1180 1600 0 0 {name=l256 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 1220 1630 2 0 {name=l257 sig_type=std_logic lab=tap3_selb}
C {lab_pin.sym} 1220 1600 2 0 {name=l258 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1600 0 0 {name=MSELB3P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 1570 2 0 {name=l259 sig_type=std_logic lab=selb_p}
C {lab_pin.sym} 1480 1600 0 0 {name=l260 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 1520 1630 2 0 {name=l261 sig_type=std_logic lab=tap3_selb}
C {lab_pin.sym} 1520 1600 2 0 {name=l262 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1600 0 0 {name=MSELB4P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1570 2 0 {name=l263 sig_type=std_logic lab=selb_p}
C {lab_pin.sym} 1780 1600 0 0 {name=l264 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 1820 1630 2 0 {name=l265 sig_type=std_logic lab=tap3_selb}
C {lab_pin.sym} 1820 1600 2 0 {name=l266 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1800 0 0 {name=MSELB1N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 1770 2 0 {name=l267 sig_type=std_logic lab=tap3_selb}
C {lab_pin.sym} 880 1800 0 0 {name=l268 sig_type=std_logic lab=T3}
C {lab_pin.sym} 920 1830 2 0 {name=l269 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1800 2 0 {name=l270 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=MSELB2N l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1770 2 0 {name=l271 sig_type=std_logic lab=tap3_selb}
C {lab_pin.sym} 1180 1800 0 0 {name=l272 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 1220 1830 2 0 {name=l273 sig_type=std_logic lab=selb_n1}
C {lab_pin.sym} 1220 1800 2 0 {name=l274 sig_type=std_logic lab=VSS}
T {no other tap: pulls down through the stack} 1260 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1800 0 0 {name=MSELB3N l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 1770 2 0 {name=l275 sig_type=std_logic lab=selb_n1}
C {lab_pin.sym} 1480 1800 0 0 {name=l276 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 1520 1830 2 0 {name=l277 sig_type=std_logic lab=selb_n2}
C {lab_pin.sym} 1520 1800 2 0 {name=l278 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1800 0 0 {name=MSELB4N l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1770 2 0 {name=l279 sig_type=std_logic lab=selb_n2}
C {lab_pin.sym} 1780 1800 0 0 {name=l280 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 1820 1830 2 0 {name=l281 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1800 2 0 {name=l282 sig_type=std_logic lab=VSS}
T {upper half of the IB diode, one unit each, gate of the cascode} 100 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -700 0 0 {name=MIBC1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 -730 2 0 {name=l300 sig_type=std_logic lab=IB}
C {lab_pin.sym} 80 -700 0 0 {name=l301 sig_type=std_logic lab=IB}
C {lab_pin.sym} 120 -670 2 0 {name=l302 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} 120 -700 2 0 {name=l303 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 -700 0 0 {name=MIBC2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 270 -730 2 0 {name=l304 sig_type=std_logic lab=IB}
C {lab_pin.sym} 230 -700 0 0 {name=l305 sig_type=std_logic lab=IB}
C {lab_pin.sym} 270 -670 2 0 {name=l306 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} 270 -700 2 0 {name=l307 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -700 0 0 {name=MIBC3 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -730 2 0 {name=l308 sig_type=std_logic lab=IB}
C {lab_pin.sym} 380 -700 0 0 {name=l309 sig_type=std_logic lab=IB}
C {lab_pin.sym} 420 -670 2 0 {name=l310 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} 420 -700 2 0 {name=l311 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 -700 0 0 {name=MIBC4 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 570 -730 2 0 {name=l312 sig_type=std_logic lab=IB}
C {lab_pin.sym} 530 -700 0 0 {name=l313 sig_type=std_logic lab=IB}
C {lab_pin.sym} 570 -670 2 0 {name=l314 sig_type=std_logic lab=ib_low}
C {lab_pin.sym} 570 -700 2 0 {name=l315 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -700 0 0 {name=MREFC l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -730 2 0 {name=l316 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 780 -700 0 0 {name=l317 sig_type=std_logic lab=IB}
C {lab_pin.sym} 820 -670 2 0 {name=l318 sig_type=std_logic lab=ref_cas}
C {lab_pin.sym} 820 -700 2 0 {name=l319 sig_type=std_logic lab=VSS}
T {holds MREF at the diode voltage, so the PMOS currents do not follow VDD} 860 -720 0 0 0.2 0.2 {}
