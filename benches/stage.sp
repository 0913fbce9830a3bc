* NAKIVA stage alone at one setting (top gain by default), loaded by an attenuator
.include $ROOT/build/xschem/nakiva_order.spice
.include $ROOT/build/xschem/nakiva_ls.spice
.include $ROOT/build/xschem/nakiva_att.spice

vdd VDD 0 {vdd}
vddl VDDL 0 {vddl}

* each IB as the bias cell's mirrors give it, 10 uA with 10 MOhm beside it
ist VDD IBS 10u
rst VDD IBS 10meg
iat VDD IBA 10u
rat VDD IBA 10meg

* control lines through the kit's buffers and the shifters: the thermometer code of r, h, tap 0
.param r=3 h=1
vr1 D0 0 {r >= 1 ? vddl : 0}
vr2 D1 0 {r >= 2 ? vddl : 0}
vr3 D2 0 {r >= 3 ? vddl : 0}
vh D3 0 {h ? vddl : 0}
xb0 L0 D0 VDDL 0 sg13g2_buf_1
xb1 L1 D1 VDDL 0 sg13g2_buf_1
xb2 L2 D2 VDDL 0 sg13g2_buf_1
xb3 L3 D3 VDDL 0 sg13g2_buf_1
xb4 L4 VDDL VDDL 0 sg13g2_buf_1
xb5 L5 0 VDDL 0 sg13g2_buf_1
xls0 VDD VDDL 0 L0 R1 R1B nakiva_ls
xls1 VDD VDDL 0 L1 R2 R2B nakiva_ls
xls2 VDD VDDL 0 L2 R3 R3B nakiva_ls
xls3 VDD VDDL 0 L3 H HB nakiva_ls
xls4 VDD VDDL 0 L4 T0 T0B nakiva_ls
xls5 VDD VDDL 0 L5 TOFF TON nakiva_ls
xorder VDD 0 R1 R2 R3 GS1 GS2 GS3 GB1 GB2 GB3 SG1 SG2 SG3 nakiva_order
* the order cell's lines to the stage's gates, about 100 um each as the chain has them
xwgs1 GS1 0 cparasitic c=10f
xwgs2 GS2 0 cparasitic c=10f
xwgs3 GS3 0 cparasitic c=10f
xwgb1 GB1 0 cparasitic c=10f
xwgb2 GB2 0 cparasitic c=10f
xwgb3 GB3 0 cparasitic c=10f
xwsg1 SG1 0 cparasitic c=10f
xwsg2 SG2 0 cparasitic c=10f
xwsg3 SG3 0 cparasitic c=10f

* the chain's input: 500 Ohm a side from 1.65 V
vip SIP 0 dc 1.65 ac 0.5
vin SIN 0 dc 1.65 ac 0.5 180
rsp SIP INP 500
rsn SIN INN 500

xdut VDD 0 INP INN OUTP OUTN IBS H SG1 SG2 SG3 GS1 GS2 GS3 GB1 GB2 GB3 nakiva_stage

* next block: the attenuator at tap 0, its outputs loaded with 1 pF as the next stage's gates
xatt VDD 0 OUTP OUTN ATTP ATTN IBA T0 T0B TOFF TON TOFF TON TOFF TON nakiva_att
xcatp ATTP 0 cparasitic c=1p
xcatn ATTN 0 cparasitic c=1p

.option method=gear reltol=1e-4

.control
set wr_singlescale
op
let out_cm = (v(outp) + v(outn)) / 2
let source = (v(xdut.sp) + v(xdut.sn)) / 2
let cascode = (v(xdut.cp) + v(xdut.cn)) / 2
echo "out_cm_v = $&out_cm"
echo "tail_drain_v = $&source"
echo "cascode_source_v = $&cascode"
echo "vc_v = $&v(xdut.vc)"
echo "pb_v = $&v(xdut.pb)"
ac dec 40 10k 1g
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
wrdata stage_ac.txt gain

* every group dumped (r = 0): each group's drain against the output's level, which the
* replica should hold it at, so that steering a group in moves no charge
alter vr1 dc = 0
alter vr2 dc = 0
alter vr3 dc = 0
op
let out_dumped = (v(outp) + v(outn)) / 2
let dump1 = 1e3 * ((v(xdut.d1p) + v(xdut.d1n)) / 2 - out_dumped)
let dump2 = 1e3 * ((v(xdut.d2p) + v(xdut.d2n)) / 2 - out_dumped)
let dump3 = 1e3 * ((v(xdut.d3p) + v(xdut.d3n)) / 2 - out_dumped)
let dumps = vector(3)
let dumps[0] = dump1
let dumps[1] = dump2
let dumps[2] = dump3
let dump_worst = vecmax(abs(dumps))
echo "out_cm_dumped_v = $&out_dumped"
echo "vgx_v = $&v(xdut.vgx)"
echo "dump_d1_mv = $&dump1"
echo "dump_d2_mv = $&dump2"
echo "dump_d3_mv = $&dump3"
echo "dump_offset_mv = $&dump_worst"
.endc
