TURC noise bench: input-referred noise of the tap filter, switches and preamp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/turc_bias.spice
.include ../circuits/turc_inswitch.spice
.include ../circuits/turc_trimdac.spice
.include ../circuits/turc_preamp.spice
.include ../circuits/turc_latch.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8

* supply and reference
vsupply vdd 0 {vdd}
vrefsource vrefsrc 0 0.9
rrefsource vrefsrc vref 100

* tap at VREF through the divider Thevenin and C_f
vin tapsrc vref dc 0 ac 1
xrtap tapsrc tap 0 sky130_fd_pr__res_high_po w=1.41 l=85.5
xcf tap 0 sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7

* bias, unused outputs into copies of the preamp diode
xbias vdd 0 ib1 ib2 ib3 biasok turc_bias
xdiode2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdiode3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wire loads of the bias, as in the harness
cwire_ib1 ib1 0 10f
cwire_ib2 ib2 0 10f
cwire_ib3 ib3 0 10f
cwire_pgate xbias.pgate 0 5f
cwire_ngate xbias.ngate 0 5f

* calibrated operating point, code 16 with CAL low, latch in reset
xtiehigh 0 0 vdd vdd high unusedlow sky130_fd_sc_hd__conb_1
xtielow 0 0 vdd vdd unusedhigh low sky130_fd_sc_hd__conb_1
xinswitch tap vref low high inp inn vdd 0 turc_inswitch
xtrimdac vref low high low low low low trp trn vdd 0 turc_trimdac
xpreamp inp inn trp trn ib1 outp outn vdd 0 turc_preamp
xlatch low outp outn latp latn vdd 0 turc_latch

.control
set num_threads=1

* KLU, set for the sign-off's transient runs, has no noise analysis
option sparse
setplot const
let gainlow = 0
let outtotal = 0
let tapsquare = 0
let switchsquare = 0

* low-frequency gain, tap to preamp output
ac lin 1 1k 1k
let const.gainlow = abs(v(outp) - v(outn))

* output noise from 1 kHz to 1 GHz, each device listed
noise v(outp, outn) vin dec 20 1k 1g 1
let const.outtotal = onoise_total

* tap term, the divider Thevenin with C_f
* This is how we check that the poly resistors make noise: the term comes out
* near the kT/C of the tap node (about 0.1 mV at 27 C), and a silent resistor
* would give zero.
let const.tapsquare = onoise_total_r.xrtap.rbody^2 + onoise_total_r.xrtap.rhead^2

* switch term, both T-switches
let const.switchsquare = onoise_total.m.xinswitch.xteep.xouterp.msky130_fd_pr__pfet_01v8_lvt^2
let const.switchsquare = switchsquare + onoise_total.m.xinswitch.xteep.xoutern.msky130_fd_pr__nfet_01v8_lvt^2
let const.switchsquare = switchsquare + onoise_total.m.xinswitch.xteep.xmidshunt.msky130_fd_pr__nfet_01v8_lvt^2
let const.switchsquare = switchsquare + onoise_total.m.xinswitch.xteep.xinnerp.msky130_fd_pr__pfet_01v8_lvt^2
let const.switchsquare = switchsquare + onoise_total.m.xinswitch.xteep.xinnern.msky130_fd_pr__nfet_01v8_lvt^2
let const.switchsquare = switchsquare + onoise_total.m.xinswitch.xteep.xoutshunt.msky130_fd_pr__nfet_01v8_lvt^2
let const.switchsquare = switchsquare + onoise_total.m.xinswitch.xteen.xouterp.msky130_fd_pr__pfet_01v8_lvt^2
let const.switchsquare = switchsquare + onoise_total.m.xinswitch.xteen.xoutern.msky130_fd_pr__nfet_01v8_lvt^2
let const.switchsquare = switchsquare + onoise_total.m.xinswitch.xteen.xmidshunt.msky130_fd_pr__nfet_01v8_lvt^2
let const.switchsquare = switchsquare + onoise_total.m.xinswitch.xteen.xinnerp.msky130_fd_pr__pfet_01v8_lvt^2
let const.switchsquare = switchsquare + onoise_total.m.xinswitch.xteen.xinnern.msky130_fd_pr__nfet_01v8_lvt^2
let const.switchsquare = switchsquare + onoise_total.m.xinswitch.xteen.xoutshunt.msky130_fd_pr__nfet_01v8_lvt^2
let const.switchsquare = switchsquare + onoise_total.m.xinswitch.xteep.xdummy1.msky130_fd_pr__pfet_01v8_lvt^2
let const.switchsquare = switchsquare + onoise_total.m.xinswitch.xteep.xdummy2.msky130_fd_pr__pfet_01v8_lvt^2
let const.switchsquare = switchsquare + onoise_total.m.xinswitch.xteen.xdummy1.msky130_fd_pr__pfet_01v8_lvt^2
let const.switchsquare = switchsquare + onoise_total.m.xinswitch.xteen.xdummy2.msky130_fd_pr__pfet_01v8_lvt^2

* terms in mV at the input
* The preamp term is the rest of the output noise, so it also holds the trim
* pair, the DAC string and tree, the bias and the latch input devices.
* ngspice cannot see the latch noise while it regenerates, so we add it as an
* estimate: 1.1 mV rms at the latch input, the differential kT/C of its 10 fF
* integration nodes at 125 C, divided by the preamp gain.
setplot const
let tap_mv = 1000*sqrt(tapsquare)/gainlow
let switch_mv = 1000*sqrt(switchsquare)/gainlow
let preamp_mv = 1000*sqrt(outtotal^2 - tapsquare - switchsquare)/gainlow
let latch_mv_estimate = 1.1/gainlow
let input_mv_rms = sqrt(tap_mv^2 + switch_mv^2 + preamp_mv^2 + latch_mv_estimate^2)
let ready = 1
if gainlow < 1
  let ready = 0
end
if tapsquare = 0
  let ready = 0
end
if ready = 1
  echo "gain = $&gainlow"
  echo "tap_mv = $&tap_mv"
  echo "switch_mv = $&switch_mv"
  echo "preamp_mv = $&preamp_mv"
  echo "latch_mv_estimate = $&latch_mv_estimate"
  echo "input_mv_rms = $&input_mv_rms"
else
  echo "noise bench: gain or tap noise missing, no figures"
end
.endc

.end
