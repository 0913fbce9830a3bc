v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -980 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -960 0 0 {name=p3 lab=R1}
C {ipin.sym} -400 -920 0 0 {name=p5 lab=R2}
C {ipin.sym} -400 -880 0 0 {name=p7 lab=R3}
C {opin.sym} -400 -840 0 0 {name=p9 lab=GS1}
C {opin.sym} -400 -820 0 0 {name=p10 lab=GS2}
C {opin.sym} -400 -800 0 0 {name=p11 lab=GS3}
C {opin.sym} -400 -780 0 0 {name=p12 lab=GB1}
C {opin.sym} -400 -760 0 0 {name=p13 lab=GB2}
C {opin.sym} -400 -740 0 0 {name=p14 lab=GB3}
C {opin.sym} -400 -720 0 0 {name=p15 lab=SG1}
C {opin.sym} -400 -700 0 0 {name=p16 lab=SG2}
C {opin.sym} -400 -680 0 0 {name=p17 lab=SG3}
T {NAKIVA stage switch order: one set of gates for each load line of a stage} -400 -1080 0 0 0.4 0.4 {}
T {GS lets group k onto the output, GB high dumps it, SG opens segment k; the cell sits beside the stage it drives} -400 -620 0 0 0.25 0.25 {}
T {switch order for R1: group to the output before the segment opens, segment shorted before the group leaves} 0 -980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -900 0 0 {name=MDN1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -930 0 1 {name=l187 sig_type=std_logic lab=RD1_1}
C {lab_pin.sym} -20 -900 0 0 {name=l188 sig_type=std_logic lab=R1}
C {lab_pin.sym} 20 -870 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -900 0 1 {name=l190 sig_type=std_logic lab=VSS}
T {starved, sets the 1 ns lead} 30 -862 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -800 0 0 {name=MDP1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -830 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -800 0 0 {name=l192 sig_type=std_logic lab=R1}
C {lab_pin.sym} 20 -770 0 1 {name=l193 sig_type=std_logic lab=RD1_1}
C {lab_pin.sym} 20 -800 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -900 0 0 {name=MIN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 170 -930 0 1 {name=l195 sig_type=std_logic lab=RD_1}
C {lab_pin.sym} 130 -900 0 0 {name=l196 sig_type=std_logic lab=RD1_1}
C {lab_pin.sym} 170 -870 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 -900 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -800 0 0 {name=MIP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 170 -830 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 130 -800 0 0 {name=l200 sig_type=std_logic lab=RD1_1}
C {lab_pin.sym} 170 -770 0 1 {name=l201 sig_type=std_logic lab=RD_1}
C {lab_pin.sym} 170 -800 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -900 0 0 {name=MAN1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 470 -930 0 1 {name=l211 sig_type=std_logic lab=GS1}
C {lab_pin.sym} 430 -900 0 0 {name=l212 sig_type=std_logic lab=R1}
C {lab_pin.sym} 470 -870 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 -900 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {GS = R nor RD} 480 -862 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -900 0 0 {name=MBN1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -930 0 1 {name=l215 sig_type=std_logic lab=GS1}
C {lab_pin.sym} 580 -900 0 0 {name=l216 sig_type=std_logic lab=RD_1}
C {lab_pin.sym} 620 -870 0 1 {name=l217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -900 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -800 0 0 {name=MAP1 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 470 -830 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 430 -800 0 0 {name=l220 sig_type=std_logic lab=R1}
C {lab_pin.sym} 470 -770 0 1 {name=l221 sig_type=std_logic lab=GA_1}
C {lab_pin.sym} 470 -800 0 1 {name=l222 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -800 0 0 {name=MBP1 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -830 0 1 {name=l223 sig_type=std_logic lab=GA_1}
C {lab_pin.sym} 580 -800 0 0 {name=l224 sig_type=std_logic lab=RD_1}
C {lab_pin.sym} 620 -770 0 1 {name=l225 sig_type=std_logic lab=GS1}
C {lab_pin.sym} 620 -800 0 1 {name=l226 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 -900 0 0 {name=MKN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 770 -930 0 1 {name=l1001 sig_type=std_logic lab=GBX_1}
C {lab_pin.sym} 730 -900 0 0 {name=l1002 sig_type=std_logic lab=SGB_1}
C {lab_pin.sym} 770 -870 0 1 {name=l1003 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 -900 0 1 {name=l1004 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 825 -900 0 0 {name=MLN1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 845 -930 0 1 {name=l1005 sig_type=std_logic lab=GB1}
C {lab_pin.sym} 805 -900 0 0 {name=l1006 sig_type=std_logic lab=GBX_1}
C {lab_pin.sym} 845 -870 0 1 {name=l1007 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 845 -900 0 1 {name=l1008 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -800 0 0 {name=MKP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 770 -830 0 1 {name=l1009 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 730 -800 0 0 {name=l1010 sig_type=std_logic lab=SGB_1}
C {lab_pin.sym} 770 -770 0 1 {name=l1011 sig_type=std_logic lab=GBX_1}
C {lab_pin.sym} 770 -800 0 1 {name=l1012 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 825 -800 0 0 {name=MLP1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 845 -830 0 1 {name=l1013 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 805 -800 0 0 {name=l1014 sig_type=std_logic lab=GBX_1}
C {lab_pin.sym} 845 -770 0 1 {name=l1015 sig_type=std_logic lab=GB1}
C {lab_pin.sym} 845 -800 0 1 {name=l1016 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -900 0 0 {name=MNA1 l=0.6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -930 0 1 {name=l1017 sig_type=std_logic lab=SGB_1}
C {lab_pin.sym} 880 -900 0 0 {name=l1018 sig_type=std_logic lab=R1}
C {lab_pin.sym} 920 -870 0 1 {name=l1019 sig_type=std_logic lab=NX_1}
C {lab_pin.sym} 920 -900 0 1 {name=l1020 sig_type=std_logic lab=VSS}
T {SG = not SGB} 930 -862 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 -900 0 0 {name=MNB1 l=0.6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1070 -930 0 1 {name=l1025 sig_type=std_logic lab=NX_1}
C {lab_pin.sym} 1030 -900 0 0 {name=l1026 sig_type=std_logic lab=RD_1}
C {lab_pin.sym} 1070 -870 0 1 {name=l1027 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 -900 0 1 {name=l1028 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -900 0 0 {name=MSN1 l=0.6u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -930 0 1 {name=l1029 sig_type=std_logic lab=SG1}
C {lab_pin.sym} 1180 -900 0 0 {name=l1030 sig_type=std_logic lab=SGB_1}
C {lab_pin.sym} 1220 -870 0 1 {name=l1031 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -900 0 1 {name=l1032 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -800 0 0 {name=MPA1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -830 0 1 {name=l1033 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -800 0 0 {name=l1034 sig_type=std_logic lab=R1}
C {lab_pin.sym} 920 -770 0 1 {name=l1035 sig_type=std_logic lab=SGB_1}
C {lab_pin.sym} 920 -800 0 1 {name=l1036 sig_type=std_logic lab=VDD}
T {SG drives the wide segment switches} 930 -762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -800 0 0 {name=MPB1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1070 -830 0 1 {name=l1037 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1030 -800 0 0 {name=l1038 sig_type=std_logic lab=RD_1}
C {lab_pin.sym} 1070 -770 0 1 {name=l1039 sig_type=std_logic lab=SGB_1}
C {lab_pin.sym} 1070 -800 0 1 {name=l1040 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -800 0 0 {name=MSP1 l=0.5u w=30u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
as=7.95p ad=5.7p ps=47.12u pd=31.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -830 0 1 {name=l1041 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -800 0 0 {name=l1042 sig_type=std_logic lab=SGB_1}
C {lab_pin.sym} 1220 -770 0 1 {name=l1043 sig_type=std_logic lab=SG1}
C {lab_pin.sym} 1220 -800 0 1 {name=l1044 sig_type=std_logic lab=VDD}
T {switch order for R2: group to the output before the segment opens, segment shorted before the group leaves} 0 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -600 0 0 {name=MDN2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -630 0 1 {name=l251 sig_type=std_logic lab=RD1_2}
C {lab_pin.sym} -20 -600 0 0 {name=l252 sig_type=std_logic lab=R2}
C {lab_pin.sym} 20 -570 0 1 {name=l253 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -600 0 1 {name=l254 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MDP2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -530 0 1 {name=l255 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l256 sig_type=std_logic lab=R2}
C {lab_pin.sym} 20 -470 0 1 {name=l257 sig_type=std_logic lab=RD1_2}
C {lab_pin.sym} 20 -500 0 1 {name=l258 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -600 0 0 {name=MIN2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 170 -630 0 1 {name=l259 sig_type=std_logic lab=RD_2}
C {lab_pin.sym} 130 -600 0 0 {name=l260 sig_type=std_logic lab=RD1_2}
C {lab_pin.sym} 170 -570 0 1 {name=l261 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 -600 0 1 {name=l262 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -500 0 0 {name=MIP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 170 -530 0 1 {name=l263 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 130 -500 0 0 {name=l264 sig_type=std_logic lab=RD1_2}
C {lab_pin.sym} 170 -470 0 1 {name=l265 sig_type=std_logic lab=RD_2}
C {lab_pin.sym} 170 -500 0 1 {name=l266 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -600 0 0 {name=MAN2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 470 -630 0 1 {name=l275 sig_type=std_logic lab=GS2}
C {lab_pin.sym} 430 -600 0 0 {name=l276 sig_type=std_logic lab=R2}
C {lab_pin.sym} 470 -570 0 1 {name=l277 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 -600 0 1 {name=l278 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -600 0 0 {name=MBN2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -630 0 1 {name=l279 sig_type=std_logic lab=GS2}
C {lab_pin.sym} 580 -600 0 0 {name=l280 sig_type=std_logic lab=RD_2}
C {lab_pin.sym} 620 -570 0 1 {name=l281 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -600 0 1 {name=l282 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -500 0 0 {name=MAP2 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 470 -530 0 1 {name=l283 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 430 -500 0 0 {name=l284 sig_type=std_logic lab=R2}
C {lab_pin.sym} 470 -470 0 1 {name=l285 sig_type=std_logic lab=GA_2}
C {lab_pin.sym} 470 -500 0 1 {name=l286 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -500 0 0 {name=MBP2 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -530 0 1 {name=l287 sig_type=std_logic lab=GA_2}
C {lab_pin.sym} 580 -500 0 0 {name=l288 sig_type=std_logic lab=RD_2}
C {lab_pin.sym} 620 -470 0 1 {name=l289 sig_type=std_logic lab=GS2}
C {lab_pin.sym} 620 -500 0 1 {name=l290 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 -600 0 0 {name=MKN2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 770 -630 0 1 {name=l1045 sig_type=std_logic lab=GBX_2}
C {lab_pin.sym} 730 -600 0 0 {name=l1046 sig_type=std_logic lab=SGB_2}
C {lab_pin.sym} 770 -570 0 1 {name=l1047 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 -600 0 1 {name=l1048 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 825 -600 0 0 {name=MLN2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 845 -630 0 1 {name=l1049 sig_type=std_logic lab=GB2}
C {lab_pin.sym} 805 -600 0 0 {name=l1050 sig_type=std_logic lab=GBX_2}
C {lab_pin.sym} 845 -570 0 1 {name=l1051 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 845 -600 0 1 {name=l1052 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -500 0 0 {name=MKP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 770 -530 0 1 {name=l1053 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 730 -500 0 0 {name=l1054 sig_type=std_logic lab=SGB_2}
C {lab_pin.sym} 770 -470 0 1 {name=l1055 sig_type=std_logic lab=GBX_2}
C {lab_pin.sym} 770 -500 0 1 {name=l1056 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 825 -500 0 0 {name=MLP2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 845 -530 0 1 {name=l1057 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 805 -500 0 0 {name=l1058 sig_type=std_logic lab=GBX_2}
C {lab_pin.sym} 845 -470 0 1 {name=l1059 sig_type=std_logic lab=GB2}
C {lab_pin.sym} 845 -500 0 1 {name=l1060 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -600 0 0 {name=MNA2 l=0.6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -630 0 1 {name=l1061 sig_type=std_logic lab=SGB_2}
C {lab_pin.sym} 880 -600 0 0 {name=l1062 sig_type=std_logic lab=R2}
C {lab_pin.sym} 920 -570 0 1 {name=l1063 sig_type=std_logic lab=NX_2}
C {lab_pin.sym} 920 -600 0 1 {name=l1064 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 -600 0 0 {name=MNB2 l=0.6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1070 -630 0 1 {name=l1069 sig_type=std_logic lab=NX_2}
C {lab_pin.sym} 1030 -600 0 0 {name=l1070 sig_type=std_logic lab=RD_2}
C {lab_pin.sym} 1070 -570 0 1 {name=l1071 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 -600 0 1 {name=l1072 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -600 0 0 {name=MSN2 l=0.6u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -630 0 1 {name=l1073 sig_type=std_logic lab=SG2}
C {lab_pin.sym} 1180 -600 0 0 {name=l1074 sig_type=std_logic lab=SGB_2}
C {lab_pin.sym} 1220 -570 0 1 {name=l1075 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -600 0 1 {name=l1076 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -500 0 0 {name=MPA2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -530 0 1 {name=l1077 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -500 0 0 {name=l1078 sig_type=std_logic lab=R2}
C {lab_pin.sym} 920 -470 0 1 {name=l1079 sig_type=std_logic lab=SGB_2}
C {lab_pin.sym} 920 -500 0 1 {name=l1080 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -500 0 0 {name=MPB2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1070 -530 0 1 {name=l1081 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1030 -500 0 0 {name=l1082 sig_type=std_logic lab=RD_2}
C {lab_pin.sym} 1070 -470 0 1 {name=l1083 sig_type=std_logic lab=SGB_2}
C {lab_pin.sym} 1070 -500 0 1 {name=l1084 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -500 0 0 {name=MSP2 l=0.5u w=30u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
as=7.95p ad=5.7p ps=47.12u pd=31.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -530 0 1 {name=l1085 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -500 0 0 {name=l1086 sig_type=std_logic lab=SGB_2}
C {lab_pin.sym} 1220 -470 0 1 {name=l1087 sig_type=std_logic lab=SG2}
C {lab_pin.sym} 1220 -500 0 1 {name=l1088 sig_type=std_logic lab=VDD}
T {switch order for R3: group to the output before the segment opens, segment shorted before the group leaves} 0 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MDN3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -330 0 1 {name=l315 sig_type=std_logic lab=RD1_3}
C {lab_pin.sym} -20 -300 0 0 {name=l316 sig_type=std_logic lab=R3}
C {lab_pin.sym} 20 -270 0 1 {name=l317 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l318 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MDP3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -230 0 1 {name=l319 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l320 sig_type=std_logic lab=R3}
C {lab_pin.sym} 20 -170 0 1 {name=l321 sig_type=std_logic lab=RD1_3}
C {lab_pin.sym} 20 -200 0 1 {name=l322 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -300 0 0 {name=MIN3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 170 -330 0 1 {name=l323 sig_type=std_logic lab=RD_3}
C {lab_pin.sym} 130 -300 0 0 {name=l324 sig_type=std_logic lab=RD1_3}
C {lab_pin.sym} 170 -270 0 1 {name=l325 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 -300 0 1 {name=l326 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -200 0 0 {name=MIP3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 170 -230 0 1 {name=l327 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 130 -200 0 0 {name=l328 sig_type=std_logic lab=RD1_3}
C {lab_pin.sym} 170 -170 0 1 {name=l329 sig_type=std_logic lab=RD_3}
C {lab_pin.sym} 170 -200 0 1 {name=l330 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -300 0 0 {name=MAN3 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 470 -330 0 1 {name=l339 sig_type=std_logic lab=GS3}
C {lab_pin.sym} 430 -300 0 0 {name=l340 sig_type=std_logic lab=R3}
C {lab_pin.sym} 470 -270 0 1 {name=l341 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 -300 0 1 {name=l342 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -300 0 0 {name=MBN3 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -330 0 1 {name=l343 sig_type=std_logic lab=GS3}
C {lab_pin.sym} 580 -300 0 0 {name=l344 sig_type=std_logic lab=RD_3}
C {lab_pin.sym} 620 -270 0 1 {name=l345 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -300 0 1 {name=l346 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -200 0 0 {name=MAP3 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 470 -230 0 1 {name=l347 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 430 -200 0 0 {name=l348 sig_type=std_logic lab=R3}
C {lab_pin.sym} 470 -170 0 1 {name=l349 sig_type=std_logic lab=GA_3}
C {lab_pin.sym} 470 -200 0 1 {name=l350 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MBP3 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=2.72p ad=2.72p ps=16.68u pd=16.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -230 0 1 {name=l351 sig_type=std_logic lab=GA_3}
C {lab_pin.sym} 580 -200 0 0 {name=l352 sig_type=std_logic lab=RD_3}
C {lab_pin.sym} 620 -170 0 1 {name=l353 sig_type=std_logic lab=GS3}
C {lab_pin.sym} 620 -200 0 1 {name=l354 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 -300 0 0 {name=MKN3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 770 -330 0 1 {name=l1089 sig_type=std_logic lab=GBX_3}
C {lab_pin.sym} 730 -300 0 0 {name=l1090 sig_type=std_logic lab=SGB_3}
C {lab_pin.sym} 770 -270 0 1 {name=l1091 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 -300 0 1 {name=l1092 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 825 -300 0 0 {name=MLN3 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 845 -330 0 1 {name=l1093 sig_type=std_logic lab=GB3}
C {lab_pin.sym} 805 -300 0 0 {name=l1094 sig_type=std_logic lab=GBX_3}
C {lab_pin.sym} 845 -270 0 1 {name=l1095 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 845 -300 0 1 {name=l1096 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -200 0 0 {name=MKP3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 770 -230 0 1 {name=l1097 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 730 -200 0 0 {name=l1098 sig_type=std_logic lab=SGB_3}
C {lab_pin.sym} 770 -170 0 1 {name=l1099 sig_type=std_logic lab=GBX_3}
C {lab_pin.sym} 770 -200 0 1 {name=l1100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 825 -200 0 0 {name=MLP3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 845 -230 0 1 {name=l1101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 805 -200 0 0 {name=l1102 sig_type=std_logic lab=GBX_3}
C {lab_pin.sym} 845 -170 0 1 {name=l1103 sig_type=std_logic lab=GB3}
C {lab_pin.sym} 845 -200 0 1 {name=l1104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -300 0 0 {name=MNA3 l=0.6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -330 0 1 {name=l1105 sig_type=std_logic lab=SGB_3}
C {lab_pin.sym} 880 -300 0 0 {name=l1106 sig_type=std_logic lab=R3}
C {lab_pin.sym} 920 -270 0 1 {name=l1107 sig_type=std_logic lab=NX_3}
C {lab_pin.sym} 920 -300 0 1 {name=l1108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 -300 0 0 {name=MNB3 l=0.6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1070 -330 0 1 {name=l1113 sig_type=std_logic lab=NX_3}
C {lab_pin.sym} 1030 -300 0 0 {name=l1114 sig_type=std_logic lab=RD_3}
C {lab_pin.sym} 1070 -270 0 1 {name=l1115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 -300 0 1 {name=l1116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -300 0 0 {name=MSN3 l=0.6u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -330 0 1 {name=l1117 sig_type=std_logic lab=SG3}
C {lab_pin.sym} 1180 -300 0 0 {name=l1118 sig_type=std_logic lab=SGB_3}
C {lab_pin.sym} 1220 -270 0 1 {name=l1119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -300 0 1 {name=l1120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=MPA3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -230 0 1 {name=l1121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -200 0 0 {name=l1122 sig_type=std_logic lab=R3}
C {lab_pin.sym} 920 -170 0 1 {name=l1123 sig_type=std_logic lab=SGB_3}
C {lab_pin.sym} 920 -200 0 1 {name=l1124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -200 0 0 {name=MPB3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1070 -230 0 1 {name=l1125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1030 -200 0 0 {name=l1126 sig_type=std_logic lab=RD_3}
C {lab_pin.sym} 1070 -170 0 1 {name=l1127 sig_type=std_logic lab=SGB_3}
C {lab_pin.sym} 1070 -200 0 1 {name=l1128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MSP3 l=0.5u w=30u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
as=7.95p ad=5.7p ps=47.12u pd=31.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -230 0 1 {name=l1129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l1130 sig_type=std_logic lab=SGB_3}
C {lab_pin.sym} 1220 -170 0 1 {name=l1131 sig_type=std_logic lab=SG3}
C {lab_pin.sym} 1220 -200 0 1 {name=l1132 sig_type=std_logic lab=VDD}
T {restores the edges of RD} 180 -862 0 0 0.2 0.2 {}
T {SGB = R nand RD} 330 -862 0 0 0.2 0.2 {}
T {GB follows SGB, drives MN} 780 -862 0 0 0.2 0.2 {}
T {restores the edges of RD} 180 -562 0 0 0.2 0.2 {}
T {SGB = R nand RD} 330 -562 0 0 0.2 0.2 {}
T {GB follows SGB, drives MN} 780 -562 0 0 0.2 0.2 {}
T {restores the edges of RD} 180 -262 0 0 0.2 0.2 {}
T {SGB = R nand RD} 330 -262 0 0 0.2 0.2 {}
T {GB follows SGB, drives MN} 780 -262 0 0 0.2 0.2 {}
