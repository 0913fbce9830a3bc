* NAKIVA model: the blocks' fixture
* A stage into an attenuator, the attenuator into a second stage, and that stage into the
* buffer with the specification's load. Every gain is taken between a block's own pins, so
* the next block's input loads it as in the chain. The decks set the lines with alter.

vdd VDD 0 {vdd}
vddl VDDL 0 {vddl}
iref VDD IREF 10u
rref VDD IREF 10meg
xbias VDD 0 IREF IB_S1 IB_S2 IB_S3 IB_A1 IB_A2 IB_BUF nakiva_bias

* lines of the stage and attenuator under test, then the second stage's, all high
vr1 D0 0 {vddl}
vr2 D1 0 {vddl}
vr3 D2 0 {vddl}
vh D3 0 {vddl}
vt0 D4 0 {vddl}
vt1 D5 0 0
vt2 D6 0 0
vt3 D7 0 0
xb0 L0 D0 VDDL 0 sg13g2_buf_1
xb1 L1 D1 VDDL 0 sg13g2_buf_1
xb2 L2 D2 VDDL 0 sg13g2_buf_1
xb3 L3 D3 VDDL 0 sg13g2_buf_1
xb4 L4 D4 VDDL 0 sg13g2_buf_1
xb5 L5 D5 VDDL 0 sg13g2_buf_1
xb6 L6 D6 VDDL 0 sg13g2_buf_1
xb7 L7 D7 VDDL 0 sg13g2_buf_1
xb8 L8 VDDL VDDL 0 sg13g2_buf_1
xls0 VDD VDDL 0 L0 R1 R1B nakiva_ls
xls1 VDD VDDL 0 L1 R2 R2B nakiva_ls
xls2 VDD VDDL 0 L2 R3 R3B nakiva_ls
xls3 VDD VDDL 0 L3 H HB nakiva_ls
xls4 VDD VDDL 0 L4 T0 T0B nakiva_ls
xls5 VDD VDDL 0 L5 T1 T1B nakiva_ls
xls6 VDD VDDL 0 L6 T2 T2B nakiva_ls
xls7 VDD VDDL 0 L7 T3 T3B nakiva_ls
xls8 VDD VDDL 0 L8 HI LO nakiva_ls

* source: 500 Ohm a side around 1.65 V; the B-source mirrors the DC sweep and the AC
vip SIP 0 dc 1.65 ac 0.5
bin SIN 0 v = 3.3 - v(sip)
rsp SIP SXP 500 noisy=0
rsn SIN SXN 500 noisy=0

* blocks
xox VDD 0 R1 R2 R3 XGS1 XGS2 XGS3 XGB1 XGB2 XGB3 XSG1 XSG2 XSG3 nakiva_order
xsx VDD 0 SXP SXN XP XN IB_S1 H XSG1 XSG2 XSG3 XGS1 XGS2 XGS3 XGB1 XGB2 XGB3 nakiva_stage
xay VDD 0 XP XN YP YN IB_A1 T0 T0B T1 T1B T2 T2B T3 T3B nakiva_att
xoz VDD 0 HI HI HI ZGS1 ZGS2 ZGS3 ZGB1 ZGB2 ZGB3 ZSG1 ZSG2 ZSG3 nakiva_order
xsz VDD 0 YP YN ZP ZN IB_S2 HI ZSG1 ZSG2 ZSG3 ZGS1 ZGS2 ZGS3 ZGB1 ZGB2 ZGB3 nakiva_stage
xbuf VDD 0 ZP ZN OUTP OUTN IB_BUF nakiva_buf
rload OUTP OUTN 10k
cload OUTP OUTN 2p

* the chain's estimated wire loads between blocks
xwxp XP 0 cparasitic c=20f
xwxn XN 0 cparasitic c=20f
xwyp YP 0 cparasitic c=20f
xwyn YN 0 cparasitic c=20f
xwzp ZP 0 cparasitic c=20f
xwzn ZN 0 cparasitic c=20f
xwop OUTP 0 cparasitic c=20f
xwon OUTN 0 cparasitic c=20f

* the bias routes and the order cells' lines to their stage's gates, as the chain has them
xwi1 IB_S1 0 cparasitic c=20f
xwi2 IB_S2 0 cparasitic c=20f
xwi3 IB_A1 0 cparasitic c=20f
xwi4 IB_BUF 0 cparasitic c=20f
xwoxgs1 XGS1 0 cparasitic c=10f
xwoxgs2 XGS2 0 cparasitic c=10f
xwoxgs3 XGS3 0 cparasitic c=10f
xwoxgb1 XGB1 0 cparasitic c=10f
xwoxgb2 XGB2 0 cparasitic c=10f
xwoxgb3 XGB3 0 cparasitic c=10f
xwoxsg1 XSG1 0 cparasitic c=10f
xwoxsg2 XSG2 0 cparasitic c=10f
xwoxsg3 XSG3 0 cparasitic c=10f
xwozgs1 ZGS1 0 cparasitic c=10f
xwozgs2 ZGS2 0 cparasitic c=10f
xwozgs3 ZGS3 0 cparasitic c=10f
xwozgb1 ZGB1 0 cparasitic c=10f
xwozgb2 ZGB2 0 cparasitic c=10f
xwozgb3 ZGB3 0 cparasitic c=10f
xwozsg1 ZSG1 0 cparasitic c=10f
xwozsg2 ZSG2 0 cparasitic c=10f
xwozsg3 ZSG3 0 cparasitic c=10f
