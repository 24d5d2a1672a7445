* TURC offset: residual input offset of one comparator after calibration
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/turc_bias.spice
.include ../circuits/turc_clkbuf.spice
.include ../circuits/turc_inswitch.spice
.include ../circuits/turc_preamp.spice
.include ../circuits/turc_trimdac.spice
.include ../circuits/turc_latch.spice
.include ../circuits/turc_buffer.spice
.include ../circuits/turc_comp.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
* input step of the search, 9 bits for plus and minus 4.1 mV, twice the
* offset row's limit
.param lsb=16u
.param offset_vvp="$ROOT/build/bench/offset_bench.vvp"
* designed trim step, used only for the untrimmed estimate
.param step=1.03m
* tap level while CAL is high, VREF unless a row sets it (TAP1 is 1.833 V at
* VBAT 5.5 V)
.param vcal=0.9

* supply, reference, clock and reset
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vreference reference 0 0.9
rreference reference vref 100
vclock clock 0 pulse(0 {vdd} 5n 50p 50p 2.45n 5n)
rclock clock clk 50
vrst reset 0 pwl(0 0 52.45n 0 52.55n {vdd})
rreset reset rst_n 1k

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

* comparator 2, its input from the search through the tap's source impedance
* The search drives the tap through TAP1's Thevenin resistance of the divider
* (20 kOhm, the highest of the three) and its 0.33 pF filter, so latch
* kickback moves the tap as it does in the circuit.
xcomp tap vref ck2 cal trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 ib2 raw2 vdd 0 turc_comp
xthevenin search tap 0 sky130_fd_pr__res_high_po w=1.41 l=85.5
xfilter tap 0 sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7
ctrim2 trim2_4 0 12f
ccal cal 0 30f
craw2 raw2 0 12f

* initial state, a low decision
* Without it the set-reset buffer has no preferred state at the operating
* point, and at ss_cold ngspice reached one only by source stepping or its
* transient fallback, with OUT metastable at 0.36 V. The latch outputs are
* held apart for the operating point only, and the clock, low at t = 0,
* resets them at once while the buffer keeps OUT low.
.ic v(xcomp.latp)=0 v(xcomp.latn)={vdd}
* More gmin and source steps than ngspice's default. With the default, two of
* the 20 seeds at ss_cold under KLU failed both and fell back to a transient
* operating point; with 200 steps gmin stepping completed in both.
.options gminsteps=200 srcsteps=200

* Search input, a bench instrument
* The ninth bit set alone gives VREF, so codes below 256 are negative inputs.
* While CAL is high the source sits at vcal instead.
bsearch search 0 v = v(cal) > {vdd / 2} ? {vcal} : v(vref) + lsb * ((v(s8) * 256
+ + v(s7) * 128 + v(s6) * 64 + v(s5) * 32 + v(s4) * 16
+ + v(s3) * 8 + v(s2) * 4 + v(s1) * 2 + v(s0)) / vdd - 256)

* logic interface cells
xin_clk ckl 0 0 vdd vdd clk_a sky130_fd_sc_hd__buf_1
xin_rst rst_n 0 0 vdd vdd rst_n_a sky130_fd_sc_hd__buf_1
xin_bias bias_ok 0 0 vdd vdd bias_ok_a sky130_fd_sc_hd__buf_1
xin_raw2 raw2 0 0 vdd vdd raw2_a sky130_fd_sc_hd__buf_1
xtie 0 0 vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1

* parameters read back in the control section
vlsb lsb_node 0 {lsb}
vstep step_node 0 {step}
rlsb lsb_node 0 1meg
rstep step_node 0 1meg

abridge_in [clk_a rst_n_a bias_ok_a tie_lo raw2_a tie_lo long_pause]
+ [clk_d rst_n_d bias_ok_d raw3_d raw2_d raw1_d long_pause_d] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=20p fall_delay=20p

* The search waits 16 cycles after CAL_DONE for a tap held away from VREF
* during CAL to come back, and 2 otherwise.
blong long_pause 0 v = {abs(vcal - 0.9) > 0.01 ? vdd : 0}

* turc_logic with the search, in one Icarus run
alogic [clk_d rst_n_d bias_ok_d raw3_d raw2_d raw1_d long_pause_d]
+ [cal_d t1_4 t1_3 t1_2 t1_1 t1_0 trim2_4_d trim2_3_d trim2_2_d trim2_1_d trim2_0_d
+ t3_4 t3_3 t3_2 t3_1 t3_0 a3 a2 a1 uv_d r43_d r32_d r21_d cal_done_d
+ s8_d s7_d s6_d s5_d s4_d s3_d s2_d s1_d s0_d search_done_d search_read_d
+ calibration_read_d] logic_rtl
* Output delay as in benches/turc_logic_cosim.spice: near a kit flip-flop
* with its output buffer, and longer than any analog step
.model logic_rtl d_cosim simulation="ivlng" sim_args=[{offset_vvp}] delay=200p

abridge_out [cal_d trim2_4_d trim2_3_d trim2_2_d trim2_1_d trim2_0_d cal_done_d]
+ [cal_a trim2_4_a trim2_3_a trim2_2_a trim2_1_a trim2_0_a cal_done] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=30p t_fall=30p
abridge_search [s8_d s7_d s6_d s5_d s4_d s3_d s2_d s1_d s0_d search_done_d search_read_d
+ calibration_read_d] [s8 s7 s6 s5 s4 s3 s2 s1 s0 search_done search_read calibration_read]
+ logic_output
xout_cal cal_a 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xout_trim4 trim2_4_b 0 0 vdd vdd trim2_4 sky130_fd_sc_hd__buf_2
xout_trim3 trim2_3_b 0 0 vdd vdd trim2_3 sky130_fd_sc_hd__buf_2
xout_trim2 trim2_2_b 0 0 vdd vdd trim2_2 sky130_fd_sc_hd__buf_2
xout_trim1 trim2_1_b 0 0 vdd vdd trim2_1 sky130_fd_sc_hd__buf_2
xout_trim0 trim2_0_b 0 0 vdd vdd trim2_0 sky130_fd_sc_hd__buf_2

* Held code, a bench instrument
* With held at 0 to 31 the trim pins keep that code whatever the logic finds,
* so a code calibrated at one temperature can be searched at another
* (scripts/held_code.tcl). The selector is there in every run, so that both
* runs of a held-code pair draw the same mismatch.
.param held=-1
btrim4 trim2_4_b 0 v = {held} < 0 ? v(trim2_4_a) : {vdd} * (floor({held} / 16) - 2 * floor({held} / 32))
btrim3 trim2_3_b 0 v = {held} < 0 ? v(trim2_3_a) : {vdd} * (floor({held} / 8) - 2 * floor({held} / 16))
btrim2 trim2_2_b 0 v = {held} < 0 ? v(trim2_2_a) : {vdd} * (floor({held} / 4) - 2 * floor({held} / 8))
btrim1 trim2_1_b 0 v = {held} < 0 ? v(trim2_1_a) : {vdd} * (floor({held} / 2) - 2 * floor({held} / 4))
btrim0 trim2_0_b 0 v = {held} < 0 ? v(trim2_0_a) : {vdd} * ({held} - 2 * floor({held} / 2))

.control
set num_threads=1
* With a code model in the circuit ngspice lowers trtol from 7 to 1 for the
* whole run. The analog part keeps the default, as in the benches without one.
set xtrtol=7
save v(search) v(vref) v(search_done) v(cal_done) v(trim2_4) v(trim2_3) v(trim2_2) v(trim2_1) v(trim2_0)
save v(rst_n) v(ck2) v(search_read) v(calibration_read) v(xcomp.latp) v(xcomp.latn)
* The run stops once the search is done. The code settles a cycle before
* search_done rises, so it is read 1 ns before that edge.
stop when v(search_done) > 1.4
tran 100p 780n

* result at the end of the search
let finished = -1
let input = -1
let reference = -1
meas tran finished when v(search_done)=0.9 rise=1
let sample = finished - 1e-9
meas tran input find v(search) at=$&sample
meas tran reference find v(vref) at=$&sample

* The trip lies between the last code and the next one up.
let lsb_v = @vlsb[dc]
let step_v = @vstep[dc]
let half = @vsupply[dc] / 2
let residual_signed_mv = (input - reference + lsb_v / 2) * 1e3
let residual_mv = abs(residual_signed_mv)

* calibrated code, and the untrimmed offset it implies
let bit4 = 999
let bit3 = 999
let bit2 = 999
let bit1 = 999
let bit0 = 999
meas tran bit4 find v(trim2_4) at=$&sample
meas tran bit3 find v(trim2_3) at=$&sample
meas tran bit2 find v(trim2_2) at=$&sample
meas tran bit1 find v(trim2_1) at=$&sample
meas tran bit0 find v(trim2_0) at=$&sample
let code = 16 * (bit4 gt half) + 8 * (bit3 gt half) + 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
let untrimmed_mv = residual_signed_mv - (code - 15.5) * step_v * 1e3

* Unresolved decisions
* Every clock cycle of comparator 2 from the release of reset to the end of
* the search is read at its clock fall. Latch outputs less than VDD/2 apart
* there mean that the buffer kept the last decision. The cycles that
* calibration_read and search_read mark are the ones that the calibration
* takes as votes and the search as trials; any other cycle is read by
* neither, and is only counted.
let failed = 0
if (input lt 0) | (reference lt 0) | (abs(bit4 + bit3 + bit2 + bit1 + bit0) gt 10)
  let failed = failed + 1
end
let released = -1
let firstfall = -1
meas tran released when v(rst_n)=$&half rise=1 > /dev/null
if released gt 0
  meas tran firstfall when v(ck2)=$&half fall=1 td=$&released > /dev/null
end
if (released lt 0) | (firstfall lt released) | (finished lt firstfall)
  let failed = failed + 1
end
let latchdiff = v(xcomp.latp) - v(xcomp.latn)
let unresolved_edges = 0
let unresolved_votes = 0
let unresolved_trials = 0
let vote_edges = 0
let trial_edges = 0
let edges = 0
let fall_ns = 0
let predicted = firstfall
while (failed eq 0) & (predicted lt finished)
  let from = predicted - 1e-9
  let fall = -1
  let separation = 999
  let trial = 999
  let vote = 999
  meas tran fall when v(ck2)=$&half fall=1 td=$&from > /dev/null
  if abs(fall - predicted) gt 0.5e-9
    let failed = failed + 1
  else
    meas tran separation find latchdiff at=$&fall > /dev/null
    meas tran trial find v(search_read) at=$&fall > /dev/null
    meas tran vote find v(calibration_read) at=$&fall > /dev/null
  end
  if (abs(separation) gt 10) | (abs(trial) gt 10) | (abs(vote) gt 10)
    let failed = failed + 1
  end
  let edges = edges + 1
  let unresolved = abs(separation) lt half
  if unresolved
    let unresolved_edges = unresolved_edges + 1
    let fall_ns = fall * 1e9
    echo "offset bench: latch unresolved at the clock fall at $&fall_ns ns"
  end
  if trial gt half
    let trial_edges = trial_edges + 1
    let unresolved_trials = unresolved_trials + unresolved
  end
  if vote gt half
    let vote_edges = vote_edges + 1
    let unresolved_votes = unresolved_votes + unresolved
  end
  let predicted = fall + 5e-9
  if edges gt 400
    let failed = failed + 1
  end
end
let unresolved_reads = unresolved_votes + unresolved_trials

* five trim bits of three votes and a nine-bit search, or the marks are wrong
if (vote_edges ne 15) | (trial_edges ne 9)
  let failed = failed + 1
end

if failed eq 0
  echo "code = $&code"
  echo "edges = $&edges"
  echo "unresolved_edges = $&unresolved_edges"
  echo "unresolved_votes = $&unresolved_votes"
  echo "unresolved_trials = $&unresolved_trials"
  echo "unresolved_reads = $&unresolved_reads"
  if unresolved_reads eq 0
    echo "residual_signed_mv = $&residual_signed_mv"
    echo "untrimmed_estimate_mv = $&untrimmed_mv"
    echo "residual_mv = $&residual_mv"
  else
    echo "offset bench: $&unresolved_reads decisions read by the calibration or the search did not resolve within the clock phase, no residual"
  end
else
  echo "offset bench: clock edges, latch outputs or marks missing or wrong ($&vote_edges votes, $&trial_edges trials marked), no residual"
end
.endc
.end
