* turc_logic as its RTL in Icarus through d_cosim, with kit cells at every pin

* Compiled RTL
* The sign-off tool replaces $ROOT with the project root. A plain ngspice run
* has no such substitution, so a deck run by hand from benches/ must set
* .param turc_logic_vvp="../build/logic/turc_logic.vvp" after including this
* file (the last definition wins).
.param turc_logic_vvp="$ROOT/build/logic/turc_logic.vvp"

.subckt turc_logic CLK RST_N BIAS_OK HYST1 HYST0 ABOVE_RAW3 ABOVE_RAW2 ABOVE_RAW1 CAL
+ TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1
+ TRIM2_0 TRIM3_4 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0 ABOVE3 ABOVE2 ABOVE1 UV R43
+ R32 R21 CAL_DONE VDD VSS

* Input cells
* Each comparator output sees the input of a kit buffer, as it would with the
* synthesised logic.
Xin_clk CLK VSS VSS VDD VDD clk_a sky130_fd_sc_hd__buf_1
Xin_rst RST_N VSS VSS VDD VDD rst_n_a sky130_fd_sc_hd__buf_1
Xin_bias BIAS_OK VSS VSS VDD VDD bias_ok_a sky130_fd_sc_hd__buf_1
Xin_hyst1 HYST1 VSS VSS VDD VDD hyst1_a sky130_fd_sc_hd__buf_1
Xin_hyst0 HYST0 VSS VSS VDD VDD hyst0_a sky130_fd_sc_hd__buf_1
Xin_raw3 ABOVE_RAW3 VSS VSS VDD VDD above_raw3_a sky130_fd_sc_hd__buf_1
Xin_raw2 ABOVE_RAW2 VSS VSS VDD VDD above_raw2_a sky130_fd_sc_hd__buf_1
Xin_raw1 ABOVE_RAW1 VSS VSS VDD VDD above_raw1_a sky130_fd_sc_hd__buf_1

* Estimated wire loads on the buffer outputs
Cw_clk clk_a VSS 2f
Cw_rst rst_n_a VSS 1f
Cw_bias bias_ok_a VSS 1f
Cw_hyst1 hyst1_a VSS 1f
Cw_hyst0 hyst0_a VSS 1f
Cw_raw3 above_raw3_a VSS 1f
Cw_raw2 above_raw2_a VSS 1f
Cw_raw1 above_raw1_a VSS 1f

* Bridges into the RTL
* One threshold at half the bench supply, so that a clock edge never passes
* through an unknown state, which Icarus would count as a second edge. The
* levels follow the vdd parameter of the bench, not the VDD pin, so they track
* the corner supply but not a supply ramp.
Abridge_in [clk_a rst_n_a bias_ok_a hyst1_a hyst0_a above_raw3_a above_raw2_a above_raw1_a]
+ [clk_d rst_n_d bias_ok_d hyst1_d hyst0_d above_raw3_d above_raw2_d above_raw1_d] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=20p fall_delay=20p

Alogic [clk_d rst_n_d bias_ok_d hyst1_d hyst0_d above_raw3_d above_raw2_d above_raw1_d]
+ [cal_d trim1_4_d trim1_3_d trim1_2_d trim1_1_d trim1_0_d
+ trim2_4_d trim2_3_d trim2_2_d trim2_1_d trim2_0_d
+ trim3_4_d trim3_3_d trim3_2_d trim3_1_d trim3_0_d
+ above3_d above2_d above1_d uv_d r43_d r32_d r21_d cal_done_d] logic_rtl
* Output delay 300 ps: with the bridge edge and the kit buf_2 behind each
* output, about 0.4 ns, between the clock-to-Q of a kit dfrtp_1 at tt and at
* the slow corner in the kit's Liberty. It must also exceed the largest analog
* step of the benches, which print every 250 ps: an RTL output later in an
* analog step than this delay makes d_cosim cut that step, and a rejected step
* after the cut put ngspice behind Icarus, which cannot step back (early_reset
* at ss_cold stopped with "time reversal" when this delay was 30 ps).
.model logic_rtl d_cosim simulation="ivlng" sim_args=[{turc_logic_vvp}] delay=300p

* Bridges out of the RTL
Abridge_out [cal_d trim1_4_d trim1_3_d trim1_2_d trim1_1_d trim1_0_d
+ trim2_4_d trim2_3_d trim2_2_d trim2_1_d trim2_0_d
+ trim3_4_d trim3_3_d trim3_2_d trim3_1_d trim3_0_d
+ above3_d above2_d above1_d uv_d r43_d r32_d r21_d cal_done_d]
+ [cal_a trim1_4_a trim1_3_a trim1_2_a trim1_1_a trim1_0_a
+ trim2_4_a trim2_3_a trim2_2_a trim2_1_a trim2_0_a
+ trim3_4_a trim3_3_a trim3_2_a trim3_1_a trim3_0_a
+ above3_a above2_a above1_a uv_a r43_a r32_a r21_a cal_done_a] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=30p t_fall=30p

* Output cells
Xout_cal cal_a VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_2
Xout_trim1_4 trim1_4_a VSS VSS VDD VDD TRIM1_4 sky130_fd_sc_hd__buf_2
Xout_trim1_3 trim1_3_a VSS VSS VDD VDD TRIM1_3 sky130_fd_sc_hd__buf_2
Xout_trim1_2 trim1_2_a VSS VSS VDD VDD TRIM1_2 sky130_fd_sc_hd__buf_2
Xout_trim1_1 trim1_1_a VSS VSS VDD VDD TRIM1_1 sky130_fd_sc_hd__buf_2
Xout_trim1_0 trim1_0_a VSS VSS VDD VDD TRIM1_0 sky130_fd_sc_hd__buf_2
Xout_trim2_4 trim2_4_a VSS VSS VDD VDD TRIM2_4 sky130_fd_sc_hd__buf_2
Xout_trim2_3 trim2_3_a VSS VSS VDD VDD TRIM2_3 sky130_fd_sc_hd__buf_2
Xout_trim2_2 trim2_2_a VSS VSS VDD VDD TRIM2_2 sky130_fd_sc_hd__buf_2
Xout_trim2_1 trim2_1_a VSS VSS VDD VDD TRIM2_1 sky130_fd_sc_hd__buf_2
Xout_trim2_0 trim2_0_a VSS VSS VDD VDD TRIM2_0 sky130_fd_sc_hd__buf_2
Xout_trim3_4 trim3_4_a VSS VSS VDD VDD TRIM3_4 sky130_fd_sc_hd__buf_2
Xout_trim3_3 trim3_3_a VSS VSS VDD VDD TRIM3_3 sky130_fd_sc_hd__buf_2
Xout_trim3_2 trim3_2_a VSS VSS VDD VDD TRIM3_2 sky130_fd_sc_hd__buf_2
Xout_trim3_1 trim3_1_a VSS VSS VDD VDD TRIM3_1 sky130_fd_sc_hd__buf_2
Xout_trim3_0 trim3_0_a VSS VSS VDD VDD TRIM3_0 sky130_fd_sc_hd__buf_2
Xout_above3 above3_a VSS VSS VDD VDD ABOVE3 sky130_fd_sc_hd__buf_2
Xout_above2 above2_a VSS VSS VDD VDD ABOVE2 sky130_fd_sc_hd__buf_2
Xout_above1 above1_a VSS VSS VDD VDD ABOVE1 sky130_fd_sc_hd__buf_2
Xout_uv uv_a VSS VSS VDD VDD UV sky130_fd_sc_hd__buf_2
Xout_r43 r43_a VSS VSS VDD VDD R43 sky130_fd_sc_hd__buf_2
Xout_r32 r32_a VSS VSS VDD VDD R32 sky130_fd_sc_hd__buf_2
Xout_r21 r21_a VSS VSS VDD VDD R21 sky130_fd_sc_hd__buf_2
Xout_cal_done cal_done_a VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_2

.ends turc_logic
