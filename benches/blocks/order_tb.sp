* nakiva_order block testbench, loaded by the extracted stage
.include $ROOT/benches/solver.inc
.option method=gear reltol=1e-4

* supplies and bias, as the stage bench has them
vdd VDD 0 {vdd}
vddl VDDL 0 {vddl}
ist VDD IBS 10u
rst VDD IBS 10meg
iat VDD IBA 10u
rat VDD IBA 10meg

* r steps 0, 1, 2, 3 and back, one line every 60 ns
va1 A1 0 PULSE(0 {vddl} 30n 0.2n 0.2n 300n 1u)
va2 A2 0 PULSE(0 {vddl} 90n 0.2n 0.2n 180n 1u)
va3 A3 0 PULSE(0 {vddl} 150n 0.2n 0.2n 60n 1u)
vhigh HIGH 0 {vddl}

* control lines through the kit's buffers and the shifters, H high and tap 0 on
xb1 L1 A1 VDDL 0 sg13g2_buf_1
xb2 L2 A2 VDDL 0 sg13g2_buf_1
xb3 L3 A3 VDDL 0 sg13g2_buf_1
xb4 L4 HIGH VDDL 0 sg13g2_buf_1
xb5 L5 HIGH VDDL 0 sg13g2_buf_1
xb6 L6 0 VDDL 0 sg13g2_buf_1
xls1 VDD VDDL 0 L1 R1 R1B nakiva_ls
xls2 VDD VDDL 0 L2 R2 R2B nakiva_ls
xls3 VDD VDDL 0 L3 R3 R3B nakiva_ls
xls4 VDD VDDL 0 L4 H HB nakiva_ls
xls5 VDD VDDL 0 L5 T0 T0B nakiva_ls
xls6 VDD VDDL 0 L6 TOFF TON nakiva_ls

* control routes from the shifters, as the chain estimates them
xwr1 R1 0 cparasitic c=15f
xwr2 R2 0 cparasitic c=15f
xwr3 R3 0 cparasitic c=15f

xorder VDD 0 R1 R2 R3 GS1 GS2 GS3 GB1 GB2 GB3 SG1 SG2 SG3 nakiva_order

* gate routes from the order cell to the stage, as the chain estimates them
xwgs1 GS1 0 cparasitic c=10f
xwgs2 GS2 0 cparasitic c=10f
xwgs3 GS3 0 cparasitic c=10f
xwgb1 GB1 0 cparasitic c=10f
xwgb2 GB2 0 cparasitic c=10f
xwgb3 GB3 0 cparasitic c=10f
xwsg1 SG1 0 cparasitic c=10f
xwsg2 SG2 0 cparasitic c=10f
xwsg3 SG3 0 cparasitic c=10f

* The stage is meant to be the extraction, which the chain's sign-off takes from its
* layout key, so that the gate lines carry the drawn wires; benches/run_deck.py needs
* --netlist nakiva_stage=build/layout/nakiva_stage_pex.spice for the same.
vip INPS 0 1.65
vin INNS 0 1.65
rsp INPS INP 500
rsn INNS INN 500
xdut VDD 0 INP INN OUTP OUTN IBS H SG1 SG2 SG3 GS1 GS2 GS3 GB1 GB2 GB3 nakiva_stage

* next block: the attenuator at tap 0, with 1 pF on each output for the next stage's gates
xatt VDD 0 OUTP OUTN ATTP ATTN IBA T0 T0B TOFF TON TOFF TON TOFF TON nakiva_att
xcatp ATTP 0 cparasitic c=1p
xcatn ATTN 0 cparasitic c=1p

.control
set wr_singlescale
save v(vdd) v(r1) v(r1b) v(r2) v(r2b) v(r3) v(r3b)
save v(gs1) v(gs2) v(gs3) v(gb1) v(gb2) v(gb3) v(sg1) v(sg2) v(sg3) v(outp) v(outn)
* The edges hold the time step near 20 ps by themselves; a 100 ps limit lets it grow between them.
tran 20p 390n 0 100p
wrdata order_wave.txt v(vdd) v(r1) v(r1b) v(r2) v(r2b) v(r3) v(r3b) v(gs1) v(gs2) v(gs3) v(gb1) v(gb2) v(gb3) v(sg1) v(sg2) v(sg3) v(outp) v(outn)
.endc
