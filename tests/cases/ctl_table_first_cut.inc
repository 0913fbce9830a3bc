* decoder table, written by tb/ctl_table.sv from rtl/nakiva_dec.sv
.param ctlmask0 = 268435390
.param ctlmask1 = 268435260
.param ctlmask2 = 268435000
.param ctlmask3 = 268435392
.param ctlmask4 = 268434480
.param ctlmask5 = 268433440
.param ctlmask6 = 268259328
.param ctlmask7 = 268435455
.param ctlmask8 = 267911168
.param ctlmask9 = 267386880
.param ctlmask10 = 178257920
.param ctlmask11 = 268435455
.param ctlmask12 = 268304384
.param ctlmask13 = 98304
.param ctlmask14 = 24576
.param ctlmask15 = 8191
.param ctlmask16 = 201326592
.param ctlmask17 = 50331648
.param ctlmask18 = 12582912
.param ctlmask19 = 4194303
