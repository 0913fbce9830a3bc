* NAKIVA chain fixture: supplies, reference current, control drivers and the load

vdd VDD 0 {vdd}
vddl VDDL 0 {vddl}

* the reference current comes from outside the IP
iref VDD IREF 10u
rref VDD IREF 10meg

* control lines through the kit's 1.2 V buffers, from D0 to D19
xb0 CTL0 D0 VDDL 0 sg13g2_buf_1
xb1 CTL1 D1 VDDL 0 sg13g2_buf_1
xb2 CTL2 D2 VDDL 0 sg13g2_buf_1
xb3 CTL3 D3 VDDL 0 sg13g2_buf_1
xb4 CTL4 D4 VDDL 0 sg13g2_buf_1
xb5 CTL5 D5 VDDL 0 sg13g2_buf_1
xb6 CTL6 D6 VDDL 0 sg13g2_buf_1
xb7 CTL7 D7 VDDL 0 sg13g2_buf_1
xb8 CTL8 D8 VDDL 0 sg13g2_buf_1
xb9 CTL9 D9 VDDL 0 sg13g2_buf_1
xb10 CTL10 D10 VDDL 0 sg13g2_buf_1
xb11 CTL11 D11 VDDL 0 sg13g2_buf_1
xb12 CTL12 D12 VDDL 0 sg13g2_buf_1
xb13 CTL13 D13 VDDL 0 sg13g2_buf_1
xb14 CTL14 D14 VDDL 0 sg13g2_buf_1
xb15 CTL15 D15 VDDL 0 sg13g2_buf_1
xb16 CTL16 D16 VDDL 0 sg13g2_buf_1
xb17 CTL17 D17 VDDL 0 sg13g2_buf_1
xb18 CTL18 D18 VDDL 0 sg13g2_buf_1
xb19 CTL19 D19 VDDL 0 sg13g2_buf_1

xdut VDD VDDL 0 INP INN OUTP OUTN IREF
+ CTL0 CTL1 CTL2 CTL3 CTL4 CTL5 CTL6 CTL7 CTL8 CTL9
+ CTL10 CTL11 CTL12 CTL13 CTL14 CTL15 CTL16 CTL17 CTL18 CTL19 nakiva_chain

* the specification's load
rload OUTP OUTN 10k
cload OUTP OUTN 2p
