.subckt turc_comp TAP VREF CLK CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IB OUT VDD VSS
.ends turc_comp
