* turc_comp: one clocked comparator with its trim DAC

.subckt turc_comp TAP VREF CLK CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IB OUT VDD VSS

* CAL complement for the input gates
xcalbp CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcalbn CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xinswitch TAP VREF CAL CALB INP INN VDD VSS turc_inswitch
xtrimdac VREF CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRP TRN VDD VSS turc_trimdac
xpreamp INP INN TRP TRN IB PREP PREN VDD VSS turc_preamp
xlatch CLK PREP PREN LATP LATN VDD VSS turc_latch
xbuffer LATP LATN OUT VDD VSS turc_buffer

.ends turc_comp
