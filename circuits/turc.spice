* TURC top level: divider, bias, clock buffer, three comparators, logic
.subckt turc VDD VSS VBAT VREF CLK RST_N HYST1 HYST0 ABOVE3 ABOVE2 ABOVE1 UV R43 R32 R21 CAL_DONE

* divider and bias
xdivider VBAT TAP1 TAP2 TAP3 VSS turc_divider
xbias VDD VSS IB1 IB2 IB3 BIAS_OK turc_bias
xclock CLK CK1 CK2 CK3 CKL VDD VSS turc_clkbuf

* comparators, k = threshold
xcomp1 TAP1 VREF CK1 CAL TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 IB1 RAW1 VDD VSS turc_comp
xcomp2 TAP2 VREF CK2 CAL TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 IB2 RAW2 VDD VSS turc_comp
xcomp3 TAP3 VREF CK3 CAL TRIM3_4 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0 IB3 RAW3 VDD VSS turc_comp

* logic
xlogic CKL RST_N BIAS_OK HYST1 HYST0 RAW3 RAW2 RAW1 CAL
+ TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0
+ TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0
+ TRIM3_4 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0
+ ABOVE3 ABOVE2 ABOVE1 UV R43 R32 R21 CAL_DONE VDD VSS turc_logic

.ends turc
