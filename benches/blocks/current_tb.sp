* NAKIVA chain's supply current by block, at codes 0 and 27
* This deck mirrors spice/nakiva_chain.spice block for block and net for net; only each
* block's VDD pin is fed through a 0 V source of its own, so that its current can be read.
* A change to the chain must be made here too.
.include $ROOT/build/ctl_table.inc
.include $ROOT/benches/ctl_levels.inc
.param code=27 incm=1.65

vdd VDD 0 {vdd}
vddl VDDL 0 {vddl}

* sensed branches, from VDD (and VDDL for the shifters)
vsense_bias VDD VDD_BIAS 0
vsense_ls VDD VDD_LS 0
vsense_o1 VDD VDD_O1 0
vsense_s1 VDD VDD_S1 0
vsense_a1 VDD VDD_A1 0
vsense_o2 VDD VDD_O2 0
vsense_s2 VDD VDD_S2 0
vsense_a2 VDD VDD_A2 0
vsense_o3 VDD VDD_O3 0
vsense_s3 VDD VDD_S3 0
vsense_buf VDD VDD_BUF 0
vsense_iref VDD VDD_IREF 0
vsense_lsl VDDL VDDL_LS 0

* the reference current comes from outside the IP
iref VDD_IREF IREF 10u
rref VDD_IREF IREF 10meg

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

* input held at its common mode through 500 Ohm a side
vcm SI 0 {incm}
rsp SI INP 500
rsn SI INN 500

* bias
xbias VDD_BIAS 0 IREF IB_S1 IB_S2 IB_S3 IB_A1 IB_A2 IB_BUF nakiva_bias

* control lines to 3.3 V
xls0 VDD_LS VDDL_LS 0 CTL0 C0 C0B nakiva_ls
xls1 VDD_LS VDDL_LS 0 CTL1 C1 C1B nakiva_ls
xls2 VDD_LS VDDL_LS 0 CTL2 C2 C2B nakiva_ls
xls3 VDD_LS VDDL_LS 0 CTL3 C3 C3B nakiva_ls
xls4 VDD_LS VDDL_LS 0 CTL4 C4 C4B nakiva_ls
xls5 VDD_LS VDDL_LS 0 CTL5 C5 C5B nakiva_ls
xls6 VDD_LS VDDL_LS 0 CTL6 C6 C6B nakiva_ls
xls7 VDD_LS VDDL_LS 0 CTL7 C7 C7B nakiva_ls
xls8 VDD_LS VDDL_LS 0 CTL8 C8 C8B nakiva_ls
xls9 VDD_LS VDDL_LS 0 CTL9 C9 C9B nakiva_ls
xls10 VDD_LS VDDL_LS 0 CTL10 C10 C10B nakiva_ls
xls11 VDD_LS VDDL_LS 0 CTL11 C11 C11B nakiva_ls
xls12 VDD_LS VDDL_LS 0 CTL12 C12 C12B nakiva_ls
xls13 VDD_LS VDDL_LS 0 CTL13 C13 C13B nakiva_ls
xls14 VDD_LS VDDL_LS 0 CTL14 C14 C14B nakiva_ls
xls15 VDD_LS VDDL_LS 0 CTL15 C15 C15B nakiva_ls
xls16 VDD_LS VDDL_LS 0 CTL16 C16 C16B nakiva_ls
xls17 VDD_LS VDDL_LS 0 CTL17 C17 C17B nakiva_ls
xls18 VDD_LS VDDL_LS 0 CTL18 C18 C18B nakiva_ls
xls19 VDD_LS VDDL_LS 0 CTL19 C19 C19B nakiva_ls

* signal path; each stage has its switch order cell beside it
xo1 VDD_O1 0 C0 C1 C2 O1_GS1 O1_GS2 O1_GS3 O1_GB1 O1_GB2 O1_GB3 O1_SG1 O1_SG2 O1_SG3 nakiva_order
xs1 VDD_S1 0 INP INN S1P S1N IB_S1 C3 O1_SG1 O1_SG2 O1_SG3 O1_GS1 O1_GS2 O1_GS3 O1_GB1 O1_GB2 O1_GB3 nakiva_stage
xa1 VDD_A1 0 S1P S1N A1P A1N IB_A1 C12 C12B C13 C13B C14 C14B C15 C15B nakiva_att
xo2 VDD_O2 0 C4 C5 C6 O2_GS1 O2_GS2 O2_GS3 O2_GB1 O2_GB2 O2_GB3 O2_SG1 O2_SG2 O2_SG3 nakiva_order
xs2 VDD_S2 0 A1P A1N S2P S2N IB_S2 C7 O2_SG1 O2_SG2 O2_SG3 O2_GS1 O2_GS2 O2_GS3 O2_GB1 O2_GB2 O2_GB3 nakiva_stage
xa2 VDD_A2 0 S2P S2N A2P A2N IB_A2 C16 C16B C17 C17B C18 C18B C19 C19B nakiva_att
xo3 VDD_O3 0 C8 C9 C10 O3_GS1 O3_GS2 O3_GS3 O3_GB1 O3_GB2 O3_GB3 O3_SG1 O3_SG2 O3_SG3 nakiva_order
xs3 VDD_S3 0 A2P A2N S3P S3N IB_S3 C11 O3_SG1 O3_SG2 O3_SG3 O3_GS1 O3_GS2 O3_GS3 O3_GB1 O3_GB2 O3_GB3 nakiva_stage
xbuf VDD_BUF 0 S3P S3N OUTP OUTN IB_BUF nakiva_buf

* estimated wire loads between blocks, about 200 um each
xw1 S1P 0 cparasitic c=20f
xw2 S1N 0 cparasitic c=20f
xw3 A1P 0 cparasitic c=20f
xw4 A1N 0 cparasitic c=20f
xw5 S2P 0 cparasitic c=20f
xw6 S2N 0 cparasitic c=20f
xw7 A2P 0 cparasitic c=20f
xw8 A2N 0 cparasitic c=20f
xw9 S3P 0 cparasitic c=20f
xw10 S3N 0 cparasitic c=20f
xw11 OUTP 0 cparasitic c=20f
xw12 OUTN 0 cparasitic c=20f
xw13 IREF 0 cparasitic c=20f

* bias routes from the bias cell to each block, about 200 um each
xwi1 IB_S1 0 cparasitic c=20f
xwi2 IB_S2 0 cparasitic c=20f
xwi3 IB_S3 0 cparasitic c=20f
xwi4 IB_A1 0 cparasitic c=20f
xwi5 IB_A2 0 cparasitic c=20f
xwi6 IB_BUF 0 cparasitic c=20f

* control routes, about 150 um each
xwc0 C0 0 cparasitic c=15f
xwc1 C1 0 cparasitic c=15f
xwc2 C2 0 cparasitic c=15f
xwc3 C3 0 cparasitic c=15f
xwc4 C4 0 cparasitic c=15f
xwc5 C5 0 cparasitic c=15f
xwc6 C6 0 cparasitic c=15f
xwc7 C7 0 cparasitic c=15f
xwc8 C8 0 cparasitic c=15f
xwc9 C9 0 cparasitic c=15f
xwc10 C10 0 cparasitic c=15f
xwc11 C11 0 cparasitic c=15f
xwc12 C12 0 cparasitic c=15f
xwc13 C13 0 cparasitic c=15f
xwc14 C14 0 cparasitic c=15f
xwc15 C15 0 cparasitic c=15f
xwc16 C16 0 cparasitic c=15f
xwc17 C17 0 cparasitic c=15f
xwc18 C18 0 cparasitic c=15f
xwc19 C19 0 cparasitic c=15f
xwb12 C12B 0 cparasitic c=15f
xwb13 C13B 0 cparasitic c=15f
xwb14 C14B 0 cparasitic c=15f
xwb15 C15B 0 cparasitic c=15f
xwb16 C16B 0 cparasitic c=15f
xwb17 C17B 0 cparasitic c=15f
xwb18 C18B 0 cparasitic c=15f
xwb19 C19B 0 cparasitic c=15f

* order cells' lines to their stage's gates, about 100 um each
xwo1gs1 O1_GS1 0 cparasitic c=10f
xwo1gs2 O1_GS2 0 cparasitic c=10f
xwo1gs3 O1_GS3 0 cparasitic c=10f
xwo1gb1 O1_GB1 0 cparasitic c=10f
xwo1gb2 O1_GB2 0 cparasitic c=10f
xwo1gb3 O1_GB3 0 cparasitic c=10f
xwo1sg1 O1_SG1 0 cparasitic c=10f
xwo1sg2 O1_SG2 0 cparasitic c=10f
xwo1sg3 O1_SG3 0 cparasitic c=10f
xwo2gs1 O2_GS1 0 cparasitic c=10f
xwo2gs2 O2_GS2 0 cparasitic c=10f
xwo2gs3 O2_GS3 0 cparasitic c=10f
xwo2gb1 O2_GB1 0 cparasitic c=10f
xwo2gb2 O2_GB2 0 cparasitic c=10f
xwo2gb3 O2_GB3 0 cparasitic c=10f
xwo2sg1 O2_SG1 0 cparasitic c=10f
xwo2sg2 O2_SG2 0 cparasitic c=10f
xwo2sg3 O2_SG3 0 cparasitic c=10f
xwo3gs1 O3_GS1 0 cparasitic c=10f
xwo3gs2 O3_GS2 0 cparasitic c=10f
xwo3gs3 O3_GS3 0 cparasitic c=10f
xwo3gb1 O3_GB1 0 cparasitic c=10f
xwo3gb2 O3_GB2 0 cparasitic c=10f
xwo3gb3 O3_GB3 0 cparasitic c=10f
xwo3sg1 O3_SG1 0 cparasitic c=10f
xwo3sg2 O3_SG2 0 cparasitic c=10f
xwo3sg3 O3_SG3 0 cparasitic c=10f

* the specification's load
rload OUTP OUTN 10k
cload OUTP OUTN 2p

* With KLU the operating point failed here even through the transient fallback, with the
* blocks at the top level in place of the chain's subcircuit, so this deck takes the sparse
* solver with the node shunt, as the noise deck does.
.option rshunt=1e12 method=gear reltol=1e-4

.control
foreach c 0 27
  alter vcodev dc = $c
  op
  let total = -i(vdd)
  let totall = -i(vddl)
  let i_bias = i(vsense_bias)
  let i_ls = i(vsense_ls)
  let i_o1 = i(vsense_o1)
  let i_s1 = i(vsense_s1)
  let i_a1 = i(vsense_a1)
  let i_o2 = i(vsense_o2)
  let i_s2 = i(vsense_s2)
  let i_a2 = i(vsense_a2)
  let i_o3 = i(vsense_o3)
  let i_s3 = i(vsense_s3)
  let i_buf = i(vsense_buf)
  let i_iref = i(vsense_iref)
  let i_lsl = i(vsense_lsl)
  echo "supplyrow $c $&total $&totall $&i_bias $&i_ls $&i_o1 $&i_s1 $&i_a1 $&i_o2 $&i_s2 $&i_a2 $&i_o3 $&i_s3 $&i_buf $&i_iref $&i_lsl"
  echo "lsrow $c $&v(vdd) $&v(c0) $&v(c0b) $&v(c1) $&v(c1b) $&v(c2) $&v(c2b) $&v(c3) $&v(c3b) $&v(c4) $&v(c4b) $&v(c5) $&v(c5b) $&v(c6) $&v(c6b) $&v(c7) $&v(c7b) $&v(c8) $&v(c8b) $&v(c9) $&v(c9b) $&v(c10) $&v(c10b) $&v(c11) $&v(c11b) $&v(c12) $&v(c12b) $&v(c13) $&v(c13b) $&v(c14) $&v(c14b) $&v(c15) $&v(c15b) $&v(c16) $&v(c16b) $&v(c17) $&v(c17b) $&v(c18) $&v(c18b) $&v(c19) $&v(c19b)"
  destroy all
end
.endc
