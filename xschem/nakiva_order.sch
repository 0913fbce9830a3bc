v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -980 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -960 0 0 {name=p3 lab=R1}
C {ipin.sym} -400 -940 0 0 {name=p4 lab=R1B}
C {ipin.sym} -400 -920 0 0 {name=p5 lab=R2}
C {ipin.sym} -400 -900 0 0 {name=p6 lab=R2B}
C {ipin.sym} -400 -880 0 0 {name=p7 lab=R3}
C {ipin.sym} -400 -860 0 0 {name=p8 lab=R3B}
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
T {GS steers group k to the output, GB to the dump, SG opens segment k; the cell sits beside the stage it drives} -400 -620 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -900 0 0 {name=MJN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -930 0 1 {name=l203 sig_type=std_logic lab=RDB_1}
C {lab_pin.sym} 280 -900 0 0 {name=l204 sig_type=std_logic lab=RD_1}
C {lab_pin.sym} 320 -870 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -900 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -800 0 0 {name=MJP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -830 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -800 0 0 {name=l208 sig_type=std_logic lab=RD_1}
C {lab_pin.sym} 320 -770 0 1 {name=l209 sig_type=std_logic lab=RDB_1}
C {lab_pin.sym} 320 -800 0 1 {name=l210 sig_type=std_logic lab=VDD}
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
C {lab_pin.sym} 770 -930 0 1 {name=l227 sig_type=std_logic lab=GB1}
C {lab_pin.sym} 730 -900 0 0 {name=l228 sig_type=std_logic lab=GS1}
C {lab_pin.sym} 770 -870 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 -900 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -800 0 0 {name=MKP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 770 -830 0 1 {name=l231 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 730 -800 0 0 {name=l232 sig_type=std_logic lab=GS1}
C {lab_pin.sym} 770 -770 0 1 {name=l233 sig_type=std_logic lab=GB1}
C {lab_pin.sym} 770 -800 0 1 {name=l234 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -900 0 0 {name=MEN1 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -930 0 1 {name=l235 sig_type=std_logic lab=SG1}
C {lab_pin.sym} 880 -900 0 0 {name=l236 sig_type=std_logic lab=R1B}
C {lab_pin.sym} 920 -870 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -900 0 1 {name=l238 sig_type=std_logic lab=VSS}
T {SG = R and RD} 930 -862 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 -900 0 0 {name=MFN1 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1070 -930 0 1 {name=l239 sig_type=std_logic lab=SG1}
C {lab_pin.sym} 1030 -900 0 0 {name=l240 sig_type=std_logic lab=RDB_1}
C {lab_pin.sym} 1070 -870 0 1 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 -900 0 1 {name=l242 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -800 0 0 {name=MEP1 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -830 0 1 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -800 0 0 {name=l244 sig_type=std_logic lab=R1B}
C {lab_pin.sym} 920 -770 0 1 {name=l245 sig_type=std_logic lab=SB_1}
C {lab_pin.sym} 920 -800 0 1 {name=l246 sig_type=std_logic lab=VDD}
T {drives the wide segment switches} 930 -762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -800 0 0 {name=MFP1 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1070 -830 0 1 {name=l247 sig_type=std_logic lab=SB_1}
C {lab_pin.sym} 1030 -800 0 0 {name=l248 sig_type=std_logic lab=RDB_1}
C {lab_pin.sym} 1070 -770 0 1 {name=l249 sig_type=std_logic lab=SG1}
C {lab_pin.sym} 1070 -800 0 1 {name=l250 sig_type=std_logic lab=VDD}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -600 0 0 {name=MJN2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -630 0 1 {name=l267 sig_type=std_logic lab=RDB_2}
C {lab_pin.sym} 280 -600 0 0 {name=l268 sig_type=std_logic lab=RD_2}
C {lab_pin.sym} 320 -570 0 1 {name=l269 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -600 0 1 {name=l270 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -500 0 0 {name=MJP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -530 0 1 {name=l271 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -500 0 0 {name=l272 sig_type=std_logic lab=RD_2}
C {lab_pin.sym} 320 -470 0 1 {name=l273 sig_type=std_logic lab=RDB_2}
C {lab_pin.sym} 320 -500 0 1 {name=l274 sig_type=std_logic lab=VDD}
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
C {lab_pin.sym} 770 -630 0 1 {name=l291 sig_type=std_logic lab=GB2}
C {lab_pin.sym} 730 -600 0 0 {name=l292 sig_type=std_logic lab=GS2}
C {lab_pin.sym} 770 -570 0 1 {name=l293 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 -600 0 1 {name=l294 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -500 0 0 {name=MKP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 770 -530 0 1 {name=l295 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 730 -500 0 0 {name=l296 sig_type=std_logic lab=GS2}
C {lab_pin.sym} 770 -470 0 1 {name=l297 sig_type=std_logic lab=GB2}
C {lab_pin.sym} 770 -500 0 1 {name=l298 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -600 0 0 {name=MEN2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -630 0 1 {name=l299 sig_type=std_logic lab=SG2}
C {lab_pin.sym} 880 -600 0 0 {name=l300 sig_type=std_logic lab=R2B}
C {lab_pin.sym} 920 -570 0 1 {name=l301 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -600 0 1 {name=l302 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 -600 0 0 {name=MFN2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1070 -630 0 1 {name=l303 sig_type=std_logic lab=SG2}
C {lab_pin.sym} 1030 -600 0 0 {name=l304 sig_type=std_logic lab=RDB_2}
C {lab_pin.sym} 1070 -570 0 1 {name=l305 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 -600 0 1 {name=l306 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -500 0 0 {name=MEP2 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -530 0 1 {name=l307 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -500 0 0 {name=l308 sig_type=std_logic lab=R2B}
C {lab_pin.sym} 920 -470 0 1 {name=l309 sig_type=std_logic lab=SB_2}
C {lab_pin.sym} 920 -500 0 1 {name=l310 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -500 0 0 {name=MFP2 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1070 -530 0 1 {name=l311 sig_type=std_logic lab=SB_2}
C {lab_pin.sym} 1030 -500 0 0 {name=l312 sig_type=std_logic lab=RDB_2}
C {lab_pin.sym} 1070 -470 0 1 {name=l313 sig_type=std_logic lab=SG2}
C {lab_pin.sym} 1070 -500 0 1 {name=l314 sig_type=std_logic lab=VDD}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -300 0 0 {name=MJN3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -330 0 1 {name=l331 sig_type=std_logic lab=RDB_3}
C {lab_pin.sym} 280 -300 0 0 {name=l332 sig_type=std_logic lab=RD_3}
C {lab_pin.sym} 320 -270 0 1 {name=l333 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -300 0 1 {name=l334 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MJP3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -230 0 1 {name=l335 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l336 sig_type=std_logic lab=RD_3}
C {lab_pin.sym} 320 -170 0 1 {name=l337 sig_type=std_logic lab=RDB_3}
C {lab_pin.sym} 320 -200 0 1 {name=l338 sig_type=std_logic lab=VDD}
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
C {lab_pin.sym} 770 -330 0 1 {name=l355 sig_type=std_logic lab=GB3}
C {lab_pin.sym} 730 -300 0 0 {name=l356 sig_type=std_logic lab=GS3}
C {lab_pin.sym} 770 -270 0 1 {name=l357 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 -300 0 1 {name=l358 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -200 0 0 {name=MKP3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 770 -230 0 1 {name=l359 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 730 -200 0 0 {name=l360 sig_type=std_logic lab=GS3}
C {lab_pin.sym} 770 -170 0 1 {name=l361 sig_type=std_logic lab=GB3}
C {lab_pin.sym} 770 -200 0 1 {name=l362 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -300 0 0 {name=MEN3 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -330 0 1 {name=l363 sig_type=std_logic lab=SG3}
C {lab_pin.sym} 880 -300 0 0 {name=l364 sig_type=std_logic lab=R3B}
C {lab_pin.sym} 920 -270 0 1 {name=l365 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -300 0 1 {name=l366 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 -300 0 0 {name=MFN3 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1070 -330 0 1 {name=l367 sig_type=std_logic lab=SG3}
C {lab_pin.sym} 1030 -300 0 0 {name=l368 sig_type=std_logic lab=RDB_3}
C {lab_pin.sym} 1070 -270 0 1 {name=l369 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 -300 0 1 {name=l370 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=MEP3 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -230 0 1 {name=l371 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -200 0 0 {name=l372 sig_type=std_logic lab=R3B}
C {lab_pin.sym} 920 -170 0 1 {name=l373 sig_type=std_logic lab=SB_3}
C {lab_pin.sym} 920 -200 0 1 {name=l374 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -200 0 0 {name=MFP3 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1070 -230 0 1 {name=l375 sig_type=std_logic lab=SB_3}
C {lab_pin.sym} 1030 -200 0 0 {name=l376 sig_type=std_logic lab=RDB_3}
C {lab_pin.sym} 1070 -170 0 1 {name=l377 sig_type=std_logic lab=SG3}
C {lab_pin.sym} 1070 -200 0 1 {name=l378 sig_type=std_logic lab=VDD}
T {estimated routes to the stage, about 100 um each} 1300 -980 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1300 -900 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 -930 0 1 {name=l900 sig_type=std_logic lab=GS1}
C {lab_pin.sym} 1300 -870 0 1 {name=l901 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 -900 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 -930 0 1 {name=l902 sig_type=std_logic lab=GS2}
C {lab_pin.sym} 1400 -870 0 1 {name=l903 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 -900 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 -930 0 1 {name=l904 sig_type=std_logic lab=GS3}
C {lab_pin.sym} 1500 -870 0 1 {name=l905 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 -900 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 -930 0 1 {name=l906 sig_type=std_logic lab=GB1}
C {lab_pin.sym} 1600 -870 0 1 {name=l907 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 -900 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 -930 0 1 {name=l908 sig_type=std_logic lab=GB2}
C {lab_pin.sym} 1700 -870 0 1 {name=l909 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 -900 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 -930 0 1 {name=l910 sig_type=std_logic lab=GB3}
C {lab_pin.sym} 1800 -870 0 1 {name=l911 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 -900 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1900 -930 0 1 {name=l912 sig_type=std_logic lab=SG1}
C {lab_pin.sym} 1900 -870 0 1 {name=l913 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 -900 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 -930 0 1 {name=l914 sig_type=std_logic lab=SG2}
C {lab_pin.sym} 2000 -870 0 1 {name=l915 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 -900 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 -930 0 1 {name=l916 sig_type=std_logic lab=SG3}
C {lab_pin.sym} 2100 -870 0 1 {name=l917 sig_type=std_logic lab=VSS}
T {restores the edges of RD} 180 -862 0 0 0.2 0.2 {}
T {RDB for SG} 330 -862 0 0 0.2 0.2 {}
T {GB = not GS, drives MX} 780 -862 0 0 0.2 0.2 {}
T {restores the edges of RD} 180 -562 0 0 0.2 0.2 {}
T {RDB for SG} 330 -562 0 0 0.2 0.2 {}
T {GB = not GS, drives MX} 780 -562 0 0 0.2 0.2 {}
T {restores the edges of RD} 180 -262 0 0 0.2 0.2 {}
T {RDB for SG} 330 -262 0 0 0.2 0.2 {}
T {GB = not GS, drives MX} 780 -262 0 0 0.2 0.2 {}
