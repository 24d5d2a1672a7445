* TURC top level: divider, bias, clock buffer, three comparators, logic
.subckt turc VDD VSS VBAT VREF CLK RST_N ABOVE3 ABOVE2 ABOVE1 UV R43 R32 R21 CAL_DONE

* divider and bias
xdivider VBAT TAP1 TAP2 TAP3 VSS turc_divider
xbias VDD VSS IB1 IB2 IB3 BIAS_OK turc_bias
xclock CLK CK1 CK2 CK3 CKL VDD VSS turc_clkbuf

* comparators, k = threshold
xcomp1 TAP1 VREF CK1 CAL TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 IB1 RAW1 VDD VSS turc_comp
xcomp2 TAP2 VREF CK2 CAL TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 IB2 RAW2 VDD VSS turc_comp
xcomp3 TAP3 VREF CK3 CAL TRIM3_4 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0 IB3 RAW3 VDD VSS turc_comp

* logic
xlogic CKL RST_N BIAS_OK RAW3 RAW2 RAW1 CAL
+ TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0
+ TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0
+ TRIM3_4 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0
+ ABOVE3 ABOVE2 ABOVE1 UV R43 R32 R21 CAL_DONE VDD VSS turc_logic

* wire loads, estimated
* The comparators sit about 60 um apart beside the logic, so we take 0.15 fF/um
* of minimum-width metal: taps and VREF cross the array, CAL runs to all three,
* each trim bit and decision runs about 80 um.
ctap1 TAP1 VSS 15f
ctap2 TAP2 VSS 15f
ctap3 TAP3 VSS 15f
cvref VREF VSS 30f
cck1 CK1 VSS 10f
cck2 CK2 VSS 10f
cck3 CK3 VSS 10f
cckl CKL VSS 10f
ccal CAL VSS 30f
cbiasok BIAS_OK VSS 10f
craw1 RAW1 VSS 12f
craw2 RAW2 VSS 12f
craw3 RAW3 VSS 12f
ctrim1_4 TRIM1_4 VSS 12f
ctrim1_3 TRIM1_3 VSS 12f
ctrim1_2 TRIM1_2 VSS 12f
ctrim1_1 TRIM1_1 VSS 12f
ctrim1_0 TRIM1_0 VSS 12f
ctrim2_4 TRIM2_4 VSS 12f
ctrim2_3 TRIM2_3 VSS 12f
ctrim2_2 TRIM2_2 VSS 12f
ctrim2_1 TRIM2_1 VSS 12f
ctrim2_0 TRIM2_0 VSS 12f
ctrim3_4 TRIM3_4 VSS 12f
ctrim3_3 TRIM3_3 VSS 12f
ctrim3_2 TRIM3_2 VSS 12f
ctrim3_1 TRIM3_1 VSS 12f
ctrim3_0 TRIM3_0 VSS 12f
.ends turc
