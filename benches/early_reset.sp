* TURC early reset: RST_N released as VDD reaches 1.62 V on a 100 ns ramp, then a late release
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include turc_harness.spice
.include turc_logic_cosim.spice

.param vdd=1.8
.param tclock=5n
.param ramp=100n
.param tcross={10n + ramp * 1.62 / vdd}

vsupply supply 0 pwl(0 0 10n 0 {10n + ramp} {vdd})
vbat battery 0 3.7

* early release at the 1.62 V crossing, then reset again and a late release
vrst reset 0 pwl(0 0 {tcross} 0 {tcross + 0.1n} {vdd}
+ 460n {vdd} 460.1n 0 502.45n 0 502.55n {vdd})

.control
set num_threads=1
save v(clk) v(rst_n) v(cal_done)
+ v(xturc.trim1_4) v(xturc.trim1_3) v(xturc.trim1_2) v(xturc.trim1_1) v(xturc.trim1_0)
+ v(xturc.trim2_4) v(xturc.trim2_3) v(xturc.trim2_2) v(xturc.trim2_1) v(xturc.trim2_0)
+ v(xturc.trim3_4) v(xturc.trim3_3) v(xturc.trim3_2) v(xturc.trim3_1) v(xturc.trim3_0)
tran 20p 760n
set wr_singlescale
set wr_vecnames
wrdata early_reset.dat v(clk) v(rst_n) v(cal_done)
+ v(xturc.trim1_4) v(xturc.trim1_3) v(xturc.trim1_2) v(xturc.trim1_1) v(xturc.trim1_0)
+ v(xturc.trim2_4) v(xturc.trim2_3) v(xturc.trim2_2) v(xturc.trim2_1) v(xturc.trim2_0)
+ v(xturc.trim3_4) v(xturc.trim3_3) v(xturc.trim3_2) v(xturc.trim3_1) v(xturc.trim3_0)
.endc
.end
