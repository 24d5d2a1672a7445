TURC delay bench: clock edge at the comparator to OUT at mid-supply
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/turc_bias.spice
.include ../circuits/turc_clkbuf.spice
.include ../circuits/turc_inswitch.spice
.include ../circuits/turc_trimdac.spice
.include ../circuits/turc_preamp.spice
.include ../circuits/turc_latch.spice
.include ../circuits/turc_buffer.spice
.include ../circuits/turc_comp.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8

* supply
vsupply vdd 0 {vdd}

* clock, 200 MHz with 80 ps edges through 50 ohm
vclock clksrc 0 pulse(0 {vdd} 2n 80p 80p 2.42n 5n)
rclock clksrc clk 50
xclkbuf clk ck1 ck2 ck3 ckl vdd 0 turc_clkbuf

* reference and tap
* The tap is held at 0.9 V through the divider Thevenin and C_f, and the
* bench reference steps 10 mV in the middle of every reset phase, so each
* decision is made on a settled 5 mV overdrive of the sign opposite to the
* one before it. Even cycles read high.
vrefsource vrefsrc 0 pulse(0.905 0.895 4.5n 80p 80p 4.92n 10n)
rrefsource vrefsrc vref 100
vtapsource tapsrc 0 0.9
xrtap tapsrc tap 0 sky130_fd_pr__res_high_po w=1.41 l=85.5
xcf tap 0 sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8

* bias, unused outputs into copies of the preamp diode
xbias vdd 0 ib1 ib2 ib3 biasok turc_bias
xdiode2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdiode3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* trim code 16 and CAL low from tie cells
xtiehigh 0 0 vdd vdd high unusedlow sky130_fd_sc_hd__conb_1
xtielow 0 0 vdd vdd unusedhigh low sky130_fd_sc_hd__conb_1

* comparator under test
xcomp tap vref ck1 low high low low low low ib1 out vdd 0 turc_comp

* output load as in turc: the three synthesised gates that read the decision
* (ABOVE_RAW1 in build/logic/turc_logic.spice) and the 12 fF of wire. Their
* other inputs are tied so that each gate passes OUT on, and each gate drives
* a minimum inverter.
xreadmaj out high low 0 0 vdd vdd votenext sky130_fd_sc_hd__maj3_1
xreadnand high out 0 0 vdd vdd holdnext sky130_fd_sc_hd__nand2_1
xreadao out high low low 0 0 vdd vdd abovenext sky130_fd_sc_hd__a22o_1
xvoteload votenext 0 0 vdd vdd voteb sky130_fd_sc_hd__clkinv_1
xholdload holdnext 0 0 vdd vdd holdb sky130_fd_sc_hd__clkinv_1
xaboveload abovenext 0 0 vdd vdd aboveb sky130_fd_sc_hd__clkinv_1
cwireout out 0 12f

* other clock loads, two idle latches and the logic clock tree estimate
xlatch2 ck2 vdd 0 idle2p idle2n vdd 0 turc_latch
xlatch3 ck3 vdd 0 idle3p idle3n vdd 0 turc_latch
cckl ckl 0 30f

.control
set num_threads=1
save v(ck1) v(out) v(vdd)
tran 5p 52n 0 20p
let half = v(vdd)[0]/2

* cycles 6 to 9, OUT rises after 6 and 8 and falls after 7 and 9
let failed = 0
let wrong = 0
let edge = vector(4)
let cross = vector(4)
let k = 0
while k < 4
  let clockrise = 999
  let outcross = 999
  let number = k + 6
  meas tran clockrise when v(ck1)=$&half rise=$&number
  meas tran outcross when v(out)=$&half cross=1 td=$&clockrise
  if clockrise > 1
    let failed = failed + 1
  end
  if outcross > 1
    let failed = failed + 1
  end
  let edge[k] = clockrise
  let cross[k] = outcross
  let settled = 999
  let sample = clockrise + 4.5e-9
  meas tran settled find v(out) at=$&sample
  let expected = v(vdd)[0]*(1 - k + 2*floor(k/2))
  if abs(settled - expected) > half
    let wrong = wrong + 1
  end
  let k = k + 1
end
let delay_rise_ns = 1e9*(cross[0] - edge[0])
if 1e9*(cross[2] - edge[2]) > delay_rise_ns
  let delay_rise_ns = 1e9*(cross[2] - edge[2])
end
let delay_fall_ns = 1e9*(cross[1] - edge[1])
if 1e9*(cross[3] - edge[3]) > delay_fall_ns
  let delay_fall_ns = 1e9*(cross[3] - edge[3])
end
let delay_ns = delay_rise_ns
if delay_fall_ns > delay_ns
  let delay_ns = delay_fall_ns
end

* an OUT edge that misses its cycle means a wrong or late decision
let late = 0
if delay_ns > 4.5
  let late = 1
end
if wrong > 0
  let late = 1
end
if failed = 0
  if late = 0
    echo "delay_ns = $&delay_ns"
    echo "delay_rise_ns = $&delay_rise_ns"
    echo "delay_fall_ns = $&delay_fall_ns"
  end
end
if failed > 0
  echo "delay bench: $&failed measures missing, no figures"
end
if late > 0
  echo "delay bench: an OUT edge is late or of the wrong sign, no figures"
end
.endc

.end
