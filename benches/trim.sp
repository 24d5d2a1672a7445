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

* tap, VREF pin plus vin through the divider Thevenin and C_f
vin tapsrc vref 0
xrtap tapsrc tap 0 sky130_fd_pr__res_high_po w=1.41 l=85.5
xcf tap 0 sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8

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
let nullcal = 0
let failed = 0
let code = 0
let levelcal = 0
let found = 0
let estimate = 0
let value = 0
let sweepstart = 0
let sweepstop = 0
let predicted = 0
let attempt = 0

* jobs 0 to 31 at the corner temperature, 32 is code 16 with the DAC in
* calibration, 33 to 64 at -40 C and 65 to 96 at 125 C
let job = 0
while job < 97
  let const.code = job
  if job > 31
    let const.code = 16
  end
  if job > 32
    let const.code = job - 33
  end
  if job > 64
    let const.code = job - 65
  end
  if job = 33
    option temp=-40
  end
  if job = 65
    option temp=125
  end
  let level0 = supply*(code - 2*floor(code/2))
  let level1 = supply*(floor(code/2) - 2*floor(code/4))
  let level2 = supply*(floor(code/4) - 2*floor(code/8))
  let level3 = supply*(floor(code/8) - 2*floor(code/16))
  let level4 = supply*floor(code/16)
  let const.levelcal = 0
  if job = 32
    let const.levelcal = supply
  end
  alter vbit0 dc = $&level0
  alter vbit1 dc = $&level1
  alter vbit2 dc = $&level2
  alter vbit3 dc = $&level3
  alter vbit4 dc = $&level4
  alter vdaccal dc = $&levelcal

  * null search
  * A null is predicted from the code before it and interpolated on a 0.5 mV
  * sweep of five points. Where that sweep does not bracket it, or there is no
  * prediction, a coarse 8 mV sweep brackets it first. This keeps the run
  * short and prints nothing from meas.
  let const.predicted = 0
  if code > 0
    let const.predicted = 1
    let const.estimate = value + 0.00103
  end
  if job = 32
    let const.predicted = 1
    let const.estimate = null[16] - 0.00052
  end
  let const.found = 0
  let const.attempt = 0
  while attempt < 2
    if predicted = 0
      dc vin -0.04 0.0401 0.008
      let diff = v(outp) - v(outn)
      let count = mean(diff lt 0)*length(diff)
      let const.estimate = 0
      if count > 0
        if count < length(diff)
          let const.estimate = -0.04 + 0.008*(count - 1) - 0.008*diff[count - 1]/(diff[count] - diff[count - 1])
        end
      end
    end
    let const.sweepstart = estimate - 0.001
    let const.sweepstop = estimate + 0.00101
    dc vin $&sweepstart $&sweepstop 0.0005
    let diff = v(outp) - v(outn)
    let count = mean(diff lt 0)*length(diff)
    let const.attempt = const.attempt + 1
    let const.predicted = 0
    if count > 0
      if count < length(diff)
        let const.value = sweepstart + 0.0005*(count - 1) - 0.0005*diff[count - 1]/(diff[count] - diff[count - 1])
        let const.found = 1
        let const.attempt = 2
      end
    end
  end
  if found = 0
    let const.failed = const.failed + 1
    let const.value = 0
  end

  if job < 32
    let const.null[const.code] = value
  end
  if job = 32
    let const.nullcal = value
  end
  if job > 32
    if job < 65
      let const.nullcold[const.code] = value
    end
  end
  if job > 64
    let const.nullhot[const.code] = value
  end
  let const.job = const.job + 1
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
