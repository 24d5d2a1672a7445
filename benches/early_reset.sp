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

* Early release at the 1.62 V crossing
vearly early 0 pwl(0 0 {tcross} 0 {tcross + 0.1n} {vdd})

* Late release, a bench instrument
* The logic waits for BIAS_OK after the early release, which takes up to
* 1 us at ss_cold, so the late reset follows the first CAL_DONE rather than
* a fixed time. RST_N is pulled low from the second to the twelfth falling
* clock edge after it, and the run stops 5 ns after the second CAL_DONE.
vhigh high 0 {vdd}
abench_in [early clk cal_done high] [early_d clk_d done_d high_d] bench_input
.model bench_input adc_bridge in_low={vdd/2} in_high={vdd/2}
aclock_n clk_d clk_n bench_inverter
.model bench_inverter d_inverter rise_delay=10p fall_delay=10p
aseen high_d done_d NULL NULL seen seen_n bench_flop
.model bench_flop d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
adelay1 seen clk_n NULL NULL late1 late1_n bench_flop
adelay2 late1 clk_n NULL NULL late2 late2_n bench_flop
adelay3 late2 clk_n NULL NULL late3 late3_n bench_flop
adelay4 late3 clk_n NULL NULL late4 late4_n bench_flop
adelay5 late4 clk_n NULL NULL late5 late5_n bench_flop
adelay6 late5 clk_n NULL NULL late6 late6_n bench_flop
adelay7 late6 clk_n NULL NULL late7 late7_n bench_flop
adelay8 late7 clk_n NULL NULL late8 late8_n bench_flop
adelay9 late8 clk_n NULL NULL late9 late9_n bench_flop
adelay10 late9 clk_n NULL NULL late10 late10_n bench_flop
adelay11 late10 clk_n NULL NULL late11 late11_n bench_flop
adelay12 late11 clk_n NULL NULL late12 late12_n bench_flop
awindow [late2 late12_n] late_n bench_nand
.model bench_nand d_nand rise_delay=10p fall_delay=10p
areset [early_d late_n] reset_d bench_and
.model bench_and d_and rise_delay=10p fall_delay=10p
afinished late12 done_d NULL NULL finished finished_n bench_stop_flop
.model bench_stop_flop d_dff clk_delay=5n
abench_out [reset_d finished] [reset finished_a] bench_output
.model bench_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.control
set num_threads=1
* With a code model in the circuit ngspice lowers trtol from 7 to 1 for the
* whole run. The analog part keeps the default, as in the benches without one.
set xtrtol=7

* Offsets
* scripts/early_reset.tcl writes alter lines in place of the marker below.
* They raise the threshold of every main-pair device on the INP side of each
* comparator by its given offset, on top of the corner's own shift, so that
* comparator's trip point moves up by it. The reset sets the devices up so
* that their parameters can be read; without it ngspice crashes.
reset
* main-pair offsets

save v(clk) v(rst_n) v(cal_done) v(finished_a)
+ v(xturc.trim1_4) v(xturc.trim1_3) v(xturc.trim1_2) v(xturc.trim1_1) v(xturc.trim1_0)
+ v(xturc.trim2_4) v(xturc.trim2_3) v(xturc.trim2_2) v(xturc.trim2_1) v(xturc.trim2_0)
+ v(xturc.trim3_4) v(xturc.trim3_3) v(xturc.trim3_2) v(xturc.trim3_1) v(xturc.trim3_0)
stop when v(finished_a) > 0.8
tran 250p 1.92u
set wr_singlescale
set wr_vecnames
wrdata early_reset.dat v(clk) v(rst_n) v(cal_done)
+ v(xturc.trim1_4) v(xturc.trim1_3) v(xturc.trim1_2) v(xturc.trim1_1) v(xturc.trim1_0)
+ v(xturc.trim2_4) v(xturc.trim2_3) v(xturc.trim2_2) v(xturc.trim2_1) v(xturc.trim2_0)
+ v(xturc.trim3_4) v(xturc.trim3_3) v(xturc.trim3_2) v(xturc.trim3_1) v(xturc.trim3_0)
.endc
.end
