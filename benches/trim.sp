TURC trim bench: preamp null input against trim code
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

* tap, VREF plus vin through the divider Thevenin and C_f
vin tapsrc vrefsrc 0
xrtap tapsrc tap 0 sky130_fd_pr__res_high_po w=1 l=61
xcf tap 0 sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8

* bias, unused outputs into copies of the preamp diode
xbias vdd 0 ib1 ib2 ib3 biasok turc_bias
xdiode2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdiode3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* control levels through kit buffers
* The DAC gets its own CAL, so the inputs stay on the tap while the trim pair
* reference moves to tap 16 and the null can still be searched.
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 {vdd}
vdaccal daccalin 0 0
vlow low 0 0
vhigh high 0 {vdd}
xbuf0 bit0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuf1 bit1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf2 bit2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf3 bit3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf4 bit4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbufdaccal daccalin 0 0 vdd vdd daccal sky130_fd_sc_hd__buf_2
xbufcal low 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xbufcalb high 0 0 vdd vdd calb sky130_fd_sc_hd__buf_2
xbufclk low 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* blocks, the latch in reset as the preamp load
xinswitch tap vref cal calb inp inn vdd 0 turc_inswitch
xtrimdac vref daccal trim4 trim3 trim2 trim1 trim0 trp trn vdd 0 turc_trimdac
xpreamp inp inn trp trn ib1 outp outn vdd 0 turc_preamp
xlatch clk outp outn latp latn vdd 0 turc_latch

.control
set num_threads=1
save v(outp) v(outn) v(vdd)
op
setplot const
let supply = op1.v(vdd)
let null = vector(32)
let nullcold = vector(32)
let nullhot = vector(32)
let failed = 0

* nulls at the corner temperature, then at both ends of the range
* The code 16 run with the DAC in calibration sits between the first pass and
* the temperature passes, because the corner temperature is not known here.
let pass = 0
while pass < 4
  if pass = 1
    alter vbit4 dc = $&supply
    alter vbit3 dc = 0
    alter vbit2 dc = 0
    alter vbit1 dc = 0
    alter vbit0 dc = 0
    alter vdaccal dc = $&supply
    dc vin -0.04 0.04 0.001
    let found = 999
    meas dc found when v(outp)=v(outn)
    if found > 1
      let const.failed = const.failed + 1
    end
    let const.nullcal = found
    alter vdaccal dc = 0
    option temp=-40
  end
  if pass = 2
    option temp=-40
  end
  if pass = 3
    option temp=125
  end
  if pass = 1
    let const.pass = 2
  end
  let code = 0
  while code < 32
    let level0 = supply*(code - 2*floor(code/2))
    let level1 = supply*(floor(code/2) - 2*floor(code/4))
    let level2 = supply*(floor(code/4) - 2*floor(code/8))
    let level3 = supply*(floor(code/8) - 2*floor(code/16))
    let level4 = supply*floor(code/16)
    alter vbit0 dc = $&level0
    alter vbit1 dc = $&level1
    alter vbit2 dc = $&level2
    alter vbit3 dc = $&level3
    alter vbit4 dc = $&level4
    dc vin -0.04 0.04 0.001
    let found = 999
    meas dc found when v(outp)=v(outn)
    if found > 1
      let const.failed = const.failed + 1
    end
    if const.pass = 0
      let const.null[const.code] = found
    end
    if const.pass = 2
      let const.nullcold[const.code] = found
    end
    if const.pass = 3
      let const.nullhot[const.code] = found
    end
    let const.code = const.code + 1
  end
  let const.pass = const.pass + 1
end

* figures in mV, printed only when every null was found
setplot const
let nullmv = 1000*null
let steps = vector(31)
let nonmonotonic = 0
let index = 0
while index < 31
  let const.steps[const.index] = nullmv[const.index + 1] - nullmv[const.index]
  if nullmv[const.index + 1] < nullmv[const.index]
    let const.nonmonotonic = const.nonmonotonic + 1
  end
  let const.index = const.index + 1
end
let step_mv = (nullmv[31] - nullmv[0])/31
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
let range_mv = abs(nullmv[0])
if abs(nullmv[31]) < range_mv
  let range_mv = abs(nullmv[31])
end
let half_step_mv = nullmv[16] - 1000*nullcal
let drift_mv = vecmax(abs(1000*(nullhot - nullcold)))
let untrimmed_mv = 1000*nullcal
if failed = 0
  echo "step_mv = $&step_mv"
  echo "step_min_mv = $&step_min_mv"
  echo "step_max_mv = $&step_max_mv"
  echo "nonmonotonic = $&nonmonotonic"
  echo "range_mv = $&range_mv"
  echo "half_step_mv = $&half_step_mv"
  echo "drift_mv = $&drift_mv"
  echo "untrimmed_mv = $&untrimmed_mv"
else
  echo "trim bench: $&failed nulls not found, no figures"
end
.endc

.end
