* TURC early reset: RST_N released as VDD reaches 1.62 V on a 100 ns ramp, then a late release
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include turc_harness.spice
.include turc_logic_cosim.spice

.param vdd=1.8
.param tclock=5n
.param ramp=100n
.param tcross={10n + ramp * 1.62 / vdd}

vsupply supply 0 pwl(0 0 10n 0 {10n + ramp} {vdd})
vreference reference 0 pwl(0 0 10n 0 {10n + ramp} 0.9)
vbat battery 0 3.7

* Early release at the 1.62 V crossing. The logic then waits for BIAS_OK,
* which takes up to 1 us at ss_cold, so the late release comes at 1.65 us.
vrst reset 0 pwl(0 0 {tcross} 0 {tcross + 0.1n} {vdd}
+ 1.6u {vdd} 1.6001u 0 1.65245u 0 1.65255u {vdd})

.control
set num_threads=1

* Offsets
* scripts/early_reset.tcl writes alter lines in place of the marker below.
* They raise the threshold of every main-pair device on the INP side of each
* comparator by its given offset, on top of the corner's own shift, so that
* comparator's trip point moves up by it. The reset sets the devices up so
* that their parameters can be read; without it ngspice crashes.
reset
* main-pair offsets

save v(clk) v(rst_n) v(cal_done)
+ v(xturc.trim1_4) v(xturc.trim1_3) v(xturc.trim1_2) v(xturc.trim1_1) v(xturc.trim1_0)
+ v(xturc.trim2_4) v(xturc.trim2_3) v(xturc.trim2_2) v(xturc.trim2_1) v(xturc.trim2_0)
+ v(xturc.trim3_4) v(xturc.trim3_3) v(xturc.trim3_2) v(xturc.trim3_1) v(xturc.trim3_0)
tran 250p 1.92u
set wr_singlescale
set wr_vecnames
wrdata early_reset.dat v(clk) v(rst_n) v(cal_done)
+ v(xturc.trim1_4) v(xturc.trim1_3) v(xturc.trim1_2) v(xturc.trim1_1) v(xturc.trim1_0)
+ v(xturc.trim2_4) v(xturc.trim2_3) v(xturc.trim2_2) v(xturc.trim2_1) v(xturc.trim2_0)
+ v(xturc.trim3_4) v(xturc.trim3_3) v(xturc.trim3_2) v(xturc.trim3_1) v(xturc.trim3_0)
.endc
.end
