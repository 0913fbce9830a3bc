* NAKIVA chain: S1, A1, S2, A2, S3 and the buffer, with bias and control-line shifters

.subckt nakiva_chain VDD VDDL VSS INP INN OUTP OUTN IREF
+ CTL0 CTL1 CTL2 CTL3 CTL4 CTL5 CTL6 CTL7 CTL8 CTL9
+ CTL10 CTL11 CTL12 CTL13 CTL14 CTL15 CTL16 CTL17 CTL18 CTL19

* bias
xbias VDD VSS IREF IB_S1 IB_S2 IB_S3 IB_A1 IB_A2 IB_BUF nakiva_bias

* control lines to 3.3 V
xls0 VDD VDDL VSS CTL0 C0 C0B nakiva_ls
xls1 VDD VDDL VSS CTL1 C1 C1B nakiva_ls
xls2 VDD VDDL VSS CTL2 C2 C2B nakiva_ls
xls3 VDD VDDL VSS CTL3 C3 C3B nakiva_ls
xls4 VDD VDDL VSS CTL4 C4 C4B nakiva_ls
xls5 VDD VDDL VSS CTL5 C5 C5B nakiva_ls
xls6 VDD VDDL VSS CTL6 C6 C6B nakiva_ls
xls7 VDD VDDL VSS CTL7 C7 C7B nakiva_ls
xls8 VDD VDDL VSS CTL8 C8 C8B nakiva_ls
xls9 VDD VDDL VSS CTL9 C9 C9B nakiva_ls
xls10 VDD VDDL VSS CTL10 C10 C10B nakiva_ls
xls11 VDD VDDL VSS CTL11 C11 C11B nakiva_ls
xls12 VDD VDDL VSS CTL12 C12 C12B nakiva_ls
xls13 VDD VDDL VSS CTL13 C13 C13B nakiva_ls
xls14 VDD VDDL VSS CTL14 C14 C14B nakiva_ls
xls15 VDD VDDL VSS CTL15 C15 C15B nakiva_ls
xls16 VDD VDDL VSS CTL16 C16 C16B nakiva_ls
xls17 VDD VDDL VSS CTL17 C17 C17B nakiva_ls
xls18 VDD VDDL VSS CTL18 C18 C18B nakiva_ls
xls19 VDD VDDL VSS CTL19 C19 C19B nakiva_ls

* signal path; each stage has its switch order cell beside it
xo1 VDD VSS C0 C1 C2 O1_GS1 O1_GS2 O1_GS3 O1_GB1 O1_GB2 O1_GB3 O1_SG1 O1_SG2 O1_SG3 nakiva_order
xs1 VDD VSS INP INN S1P S1N IB_S1 C3 O1_SG1 O1_SG2 O1_SG3 O1_GS1 O1_GS2 O1_GS3 O1_GB1 O1_GB2 O1_GB3 nakiva_stage
xa1 VDD VSS S1P S1N A1P A1N IB_A1 C12 C12B C13 C13B C14 C14B C15 C15B nakiva_att
xo2 VDD VSS C4 C5 C6 O2_GS1 O2_GS2 O2_GS3 O2_GB1 O2_GB2 O2_GB3 O2_SG1 O2_SG2 O2_SG3 nakiva_order
xs2 VDD VSS A1P A1N S2P S2N IB_S2 C7 O2_SG1 O2_SG2 O2_SG3 O2_GS1 O2_GS2 O2_GS3 O2_GB1 O2_GB2 O2_GB3 nakiva_stage
xa2 VDD VSS S2P S2N A2P A2N IB_A2 C16 C16B C17 C17B C18 C18B C19 C19B nakiva_att
xo3 VDD VSS C8 C9 C10 O3_GS1 O3_GS2 O3_GS3 O3_GB1 O3_GB2 O3_GB3 O3_SG1 O3_SG2 O3_SG3 nakiva_order
xs3 VDD VSS A2P A2N S3P S3N IB_S3 C11 O3_SG1 O3_SG2 O3_SG3 O3_GS1 O3_GS2 O3_GS3 O3_GB1 O3_GB2 O3_GB3 nakiva_stage
xbuf VDD VSS S3P S3N OUTP OUTN IB_BUF nakiva_buf

* estimated wire loads between blocks, about 200 um each
xw1 S1P VSS cparasitic c=20f
xw2 S1N VSS cparasitic c=20f
xw3 A1P VSS cparasitic c=20f
xw4 A1N VSS cparasitic c=20f
xw5 S2P VSS cparasitic c=20f
xw6 S2N VSS cparasitic c=20f
xw7 A2P VSS cparasitic c=20f
xw8 A2N VSS cparasitic c=20f
xw9 S3P VSS cparasitic c=20f
xw10 S3N VSS cparasitic c=20f
xw11 OUTP VSS cparasitic c=20f
xw12 OUTN VSS cparasitic c=20f
xw13 IREF VSS cparasitic c=20f

* bias routes from the bias cell to each block, about 200 um each
xwi1 IB_S1 VSS cparasitic c=20f
xwi2 IB_S2 VSS cparasitic c=20f
xwi3 IB_S3 VSS cparasitic c=20f
xwi4 IB_A1 VSS cparasitic c=20f
xwi5 IB_A2 VSS cparasitic c=20f
xwi6 IB_BUF VSS cparasitic c=20f

* control routes, about 150 um each; the stages' lines use only the true output of their shifters
xwc0 C0 VSS cparasitic c=15f
xwc1 C1 VSS cparasitic c=15f
xwc2 C2 VSS cparasitic c=15f
xwc3 C3 VSS cparasitic c=15f
xwc4 C4 VSS cparasitic c=15f
xwc5 C5 VSS cparasitic c=15f
xwc6 C6 VSS cparasitic c=15f
xwc7 C7 VSS cparasitic c=15f
xwc8 C8 VSS cparasitic c=15f
xwc9 C9 VSS cparasitic c=15f
xwc10 C10 VSS cparasitic c=15f
xwc11 C11 VSS cparasitic c=15f
xwc12 C12 VSS cparasitic c=15f
xwc13 C13 VSS cparasitic c=15f
xwc14 C14 VSS cparasitic c=15f
xwc15 C15 VSS cparasitic c=15f
xwc16 C16 VSS cparasitic c=15f
xwc17 C17 VSS cparasitic c=15f
xwc18 C18 VSS cparasitic c=15f
xwc19 C19 VSS cparasitic c=15f
xwb12 C12B VSS cparasitic c=15f
xwb13 C13B VSS cparasitic c=15f
xwb14 C14B VSS cparasitic c=15f
xwb15 C15B VSS cparasitic c=15f
xwb16 C16B VSS cparasitic c=15f
xwb17 C17B VSS cparasitic c=15f
xwb18 C18B VSS cparasitic c=15f
xwb19 C19B VSS cparasitic c=15f

* order cells' lines to their stage's gates, about 100 um each
xwo1gs1 O1_GS1 VSS cparasitic c=10f
xwo1gs2 O1_GS2 VSS cparasitic c=10f
xwo1gs3 O1_GS3 VSS cparasitic c=10f
xwo1gb1 O1_GB1 VSS cparasitic c=10f
xwo1gb2 O1_GB2 VSS cparasitic c=10f
xwo1gb3 O1_GB3 VSS cparasitic c=10f
xwo1sg1 O1_SG1 VSS cparasitic c=10f
xwo1sg2 O1_SG2 VSS cparasitic c=10f
xwo1sg3 O1_SG3 VSS cparasitic c=10f
xwo2gs1 O2_GS1 VSS cparasitic c=10f
xwo2gs2 O2_GS2 VSS cparasitic c=10f
xwo2gs3 O2_GS3 VSS cparasitic c=10f
xwo2gb1 O2_GB1 VSS cparasitic c=10f
xwo2gb2 O2_GB2 VSS cparasitic c=10f
xwo2gb3 O2_GB3 VSS cparasitic c=10f
xwo2sg1 O2_SG1 VSS cparasitic c=10f
xwo2sg2 O2_SG2 VSS cparasitic c=10f
xwo2sg3 O2_SG3 VSS cparasitic c=10f
xwo3gs1 O3_GS1 VSS cparasitic c=10f
xwo3gs2 O3_GS2 VSS cparasitic c=10f
xwo3gs3 O3_GS3 VSS cparasitic c=10f
xwo3gb1 O3_GB1 VSS cparasitic c=10f
xwo3gb2 O3_GB2 VSS cparasitic c=10f
xwo3gb3 O3_GB3 VSS cparasitic c=10f
xwo3sg1 O3_SG1 VSS cparasitic c=10f
xwo3sg2 O3_SG2 VSS cparasitic c=10f
xwo3sg3 O3_SG3 VSS cparasitic c=10f

.ends nakiva_chain
