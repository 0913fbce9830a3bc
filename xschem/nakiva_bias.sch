v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -980 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -960 0 0 {name=p3 lab=IREF}
C {opin.sym} -400 -940 0 0 {name=p4 lab=IB_S1}
C {opin.sym} -400 -920 0 0 {name=p5 lab=IB_S2}
C {opin.sym} -400 -900 0 0 {name=p6 lab=IB_S3}
C {opin.sym} -400 -880 0 0 {name=p7 lab=IB_A1}
C {opin.sym} -400 -860 0 0 {name=p8 lab=IB_A2}
C {opin.sym} -400 -840 0 0 {name=p9 lab=IB_BUF}
T {NAKIVA bias: IREF in, 10 uA into each block} -400 -1080 0 0 0.4 0.4 {}
T {reference and turn-around, gm/ID near 6} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=MN0 l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {diode takes IREF} 30 -362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -400 0 0 {name=MN1 l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -430 0 1 {name=l5 sig_type=std_logic lab=PG}
C {lab_pin.sym} 180 -400 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 220 -370 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -400 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {1:1} 230 -362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MP0 l=4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
as=6.36p ad=4.56p ps=38.12u pd=25.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -430 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l10 sig_type=std_logic lab=PG}
C {lab_pin.sym} 420 -370 0 1 {name=l11 sig_type=std_logic lab=PG}
C {lab_pin.sym} 420 -400 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {PMOS diode, 10 uA} 430 -362 0 0 0.2 0.2 {}
T {one output a block, 1:1 with MP0, long L for output resistance} 0 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1 l=4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
as=6.36p ad=4.56p ps=38.12u pd=25.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -230 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l14 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 -170 0 1 {name=l15 sig_type=std_logic lab=IB_S1}
C {lab_pin.sym} 20 -200 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MP2 l=4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
as=6.36p ad=4.56p ps=38.12u pd=25.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -230 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l18 sig_type=std_logic lab=PG}
C {lab_pin.sym} 220 -170 0 1 {name=l19 sig_type=std_logic lab=IB_S2}
C {lab_pin.sym} 220 -200 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP3 l=4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
as=6.36p ad=4.56p ps=38.12u pd=25.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -230 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l22 sig_type=std_logic lab=PG}
C {lab_pin.sym} 420 -170 0 1 {name=l23 sig_type=std_logic lab=IB_S3}
C {lab_pin.sym} 420 -200 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MP4 l=4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
as=6.36p ad=4.56p ps=38.12u pd=25.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -230 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l26 sig_type=std_logic lab=PG}
C {lab_pin.sym} 620 -170 0 1 {name=l27 sig_type=std_logic lab=IB_A1}
C {lab_pin.sym} 620 -200 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MP5 l=4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
as=6.36p ad=4.56p ps=38.12u pd=25.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -230 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l30 sig_type=std_logic lab=PG}
C {lab_pin.sym} 820 -170 0 1 {name=l31 sig_type=std_logic lab=IB_A2}
C {lab_pin.sym} 820 -200 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MP6 l=4u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
as=6.36p ad=4.56p ps=38.12u pd=25.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -230 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l34 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1020 -170 0 1 {name=l35 sig_type=std_logic lab=IB_BUF}
C {lab_pin.sym} 1020 -200 0 1 {name=l36 sig_type=std_logic lab=VDD}
