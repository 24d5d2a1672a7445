* TURC calibration: reset release to CAL_DONE, logic as kit cells at transistor level
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include turc_harness.spice
.include ../build/logic/turc_logic.spice

.param vdd=1.8
.param tclock=5n

vsupply supply 0 {vdd}
vreference reference 0 0.9
vrst reset 0 pwl(0 0 52.45n 0 52.55n {vdd})
vbat battery 0 3.7

.control
set num_threads=1
save v(clk) v(rst_n) v(cal_done)
+ v(xturc.trim1_4) v(xturc.trim1_3) v(xturc.trim1_2) v(xturc.trim1_1) v(xturc.trim1_0)
+ v(xturc.trim2_4) v(xturc.trim2_3) v(xturc.trim2_2) v(xturc.trim2_1) v(xturc.trim2_0)
+ v(xturc.trim3_4) v(xturc.trim3_3) v(xturc.trim3_2) v(xturc.trim3_1) v(xturc.trim3_0)
tran 250p 310n
set wr_singlescale
set wr_vecnames
wrdata calibration.dat v(clk) v(rst_n) v(cal_done)
+ v(xturc.trim1_4) v(xturc.trim1_3) v(xturc.trim1_2) v(xturc.trim1_1) v(xturc.trim1_0)
+ v(xturc.trim2_4) v(xturc.trim2_3) v(xturc.trim2_2) v(xturc.trim2_1) v(xturc.trim2_0)
+ v(xturc.trim3_4) v(xturc.trim3_3) v(xturc.trim3_2) v(xturc.trim3_1) v(xturc.trim3_0)
.endc
.end
