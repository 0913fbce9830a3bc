* decoder table, written by tb/ctl_table.sv from rtl/nakiva_dec.sv
.param ctlmask0 = 268435454
.param ctlmask1 = 268435452
.param ctlmask2 = 268435448
.param ctlmask3 = 268434944
.param ctlmask4 = 268434928
.param ctlmask5 = 268433824
.param ctlmask6 = 268259584
.param ctlmask7 = 268435455
.param ctlmask8 = 267911168
.param ctlmask9 = 267386880
.param ctlmask10 = 178257920
.param ctlmask11 = 268435455
.param ctlmask12 = 268304384
.param ctlmask13 = 98304
.param ctlmask14 = 25024
.param ctlmask15 = 7743
.param ctlmask16 = 201326592
.param ctlmask17 = 50331648
.param ctlmask18 = 12582912
.param ctlmask19 = 4194303
