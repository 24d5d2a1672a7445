* Hysteresis benches: comparator 2 with the logic, its tap driven by the bench
.include ../circuits/turc_bias.spice
.include ../circuits/turc_clkbuf.spice
.include ../circuits/turc_inswitch.spice
.include ../circuits/turc_preamp.spice
.include ../circuits/turc_trimdac.spice
.include ../circuits/turc_latch.spice
.include ../circuits/turc_buffer.spice
.include ../circuits/turc_comp.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The deck sets vdd and centre (1 holds the tap at VREF from the start).
.param hysteresis_vvp="$ROOT/build/bench/hysteresis_bench.vvp"
.param threshold=0.9
.param ramp_step=40u
.param hyst=3

* supply, reference, clock, reset and HYST
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vreference reference 0 {threshold}
rreference reference vref 100
vclock clock 0 pulse(0 {vdd} 5n 50p 50p 2.45n 5n)
rclock clock clk 50
vrst reset 0 pwl(0 0 52.45n 0 52.55n {vdd})
rreset reset rst_n 1k
vhyst1 hyst1source 0 {vdd * floor(hyst / 2)}
vhyst0 hyst0source 0 {vdd * (hyst - 2 * floor(hyst / 2))}
rhyst1 hyst1source hyst1 1k
rhyst0 hyst0source hyst0 1k

* bias and clock buffer, with the loads of the other two comparators
xbias vdd 0 ib1 ib2 ib3 bias_ok turc_bias
xdiode1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdiode3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclock clk ck1 ck2 ck3 ckl vdd 0 turc_clkbuf
cwire_ib1 ib1 0 10f
cwire_ib2 ib2 0 10f
cwire_ib3 ib3 0 10f
cwire_pgate xbias.pgate 0 5f
cwire_ngate xbias.ngate 0 5f
cwire_clkb xclock.clkb 0 5f
cck1 ck1 0 20f
cck3 ck3 0 20f

* comparator 2, its tap driven through TAP1's Thevenin resistance and C_f
xcomp tap vref ck2 cal trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 ib2 raw2 vdd 0 turc_comp
xthevenin source tap 0 sky130_fd_pr__res_high_po w=1.41 l=85.5
xfilter tap 0 sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7
ctrim2 trim2_4 0 12f
ccal cal 0 30f
craw2 raw2 0 12f

* initial state, a low decision, as in the offset bench
.ic v(xcomp.latp)=0 v(xcomp.latn)={vdd}
.options gminsteps=200 srcsteps=200

* Tap source, a bench instrument
* The logic's level code sets the source in 40 uV steps about VREF (512 is
* VREF), and the ripple is added while the logic marks it. The deck writes
* the ripple's values before the run.
vripple ripple 0 pwl(0 0 1n 0)
bsource source 0 v = {threshold} + {ramp_step} * ((v(l9) * 512 + v(l8) * 256
+ + v(l7) * 128 + v(l6) * 64 + v(l5) * 32 + v(l4) * 16 + v(l3) * 8
+ + v(l2) * 4 + v(l1) * 2 + v(l0)) / {vdd} - 512) + v(ripple) * v(ripple_on) / {vdd}

* logic interface cells
xin_clk ckl 0 0 vdd vdd clk_a sky130_fd_sc_hd__buf_1
xin_rst rst_n 0 0 vdd vdd rst_n_a sky130_fd_sc_hd__buf_1
xin_bias bias_ok 0 0 vdd vdd bias_ok_a sky130_fd_sc_hd__buf_1
xin_hyst1 hyst1 0 0 vdd vdd hyst1_a sky130_fd_sc_hd__buf_1
xin_hyst0 hyst0 0 0 vdd vdd hyst0_a sky130_fd_sc_hd__buf_1
xin_raw2 raw2 0 0 vdd vdd raw2_a sky130_fd_sc_hd__buf_1
xtie 0 0 vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1
cw_hyst1 hyst1_a 0 1f
cw_hyst0 hyst0_a 0 1f
vcentre centre 0 {vdd * centre}

abridge_in [clk_a rst_n_a bias_ok_a hyst1_a hyst0_a tie_lo raw2_a tie_lo centre]
+ [clk_d rst_n_d bias_ok_d hyst1_d hyst0_d raw3_d raw2_d raw1_d centre_d] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=20p fall_delay=20p

* turc_logic with the tap sequence, in one Icarus run
alogic [clk_d rst_n_d bias_ok_d hyst1_d hyst0_d raw3_d raw2_d raw1_d centre_d]
+ [cal_d t1_4 t1_3 t1_2 t1_1 t1_0 trim2_4_d trim2_3_d trim2_2_d trim2_1_d trim2_0_d
+ t3_4 t3_3 t3_2 t3_1 t3_0 a3 above2_d a1 uv_d r43_d r32_d r21_d cal_done_d
+ l9_d l8_d l7_d l6_d l5_d l4_d l3_d l2_d l1_d l0_d
+ ripple_on_d window_d falling_d rising_d finished_d] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" sim_args=[{hysteresis_vvp}] delay=200p

abridge_out [cal_d trim2_4_d trim2_3_d trim2_2_d trim2_1_d trim2_0_d cal_done_d above2_d]
+ [cal_a trim2_4_a trim2_3_a trim2_2_a trim2_1_a trim2_0_a cal_done above2] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=30p t_fall=30p
abridge_bench [l9_d l8_d l7_d l6_d l5_d l4_d l3_d l2_d l1_d l0_d
+ ripple_on_d window_d falling_d rising_d finished_d]
+ [l9 l8 l7 l6 l5 l4 l3 l2 l1 l0 ripple_on window falling rising finished] logic_output
xout_cal cal_a 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xout_trim4 trim2_4_a 0 0 vdd vdd trim2_4 sky130_fd_sc_hd__buf_2
xout_trim3 trim2_3_a 0 0 vdd vdd trim2_3 sky130_fd_sc_hd__buf_2
xout_trim2 trim2_2_a 0 0 vdd vdd trim2_2 sky130_fd_sc_hd__buf_2
xout_trim1 trim2_1_a 0 0 vdd vdd trim2_1 sky130_fd_sc_hd__buf_2
xout_trim0 trim2_0_a 0 0 vdd vdd trim2_0 sky130_fd_sc_hd__buf_2
