TURC model bench, DC part: preamp null of one comparator against trim code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/turc_bias.spice
.include ../circuits/turc_comp.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8

* supply and reference
vsupply vdd 0 {vdd}
vrefsource vrefsrc 0 0.9
rrefsource vrefsrc vref 100

* tap, VREF plus vin through the divider Thevenin and C_f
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

* trim code, CAL and the clock through kit buffers, as the logic drives them
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 {vdd}
vcalin calin 0 0
vlow low 0 0
xbuf0 bit0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuf1 bit1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf2 bit2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf3 bit3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf4 bit4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbufcal calin 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xbufclk low 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* comparator under test, latch in reset as the preamp load
xcomp tap vref clk cal trim4 trim3 trim2 trim1 trim0 ib1 out vdd 0 turc_comp

.control
set num_threads=1
save v(xcomp.prep) v(xcomp.pren) v(vdd)
op
setplot const
let supply = op1.v(vdd)
let failed = 0
let value = 0
let slope = 0
let code = 0
let index = 0
let calmv = 0
let start = 0
let stop = 0

* codes to find the null of, at least two, set by the model bench
compose codes values 16 31

* Each null is bracketed on a 4 mV sweep over plus and minus 40 mV, then
* interpolated on a 0.25 mV sweep around it. Its slope is the preamp gain.
let nulls = vector(length(codes))
let gains = vector(length(codes))
while index < length(codes)
  let const.code = codes[index]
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
  dc vin -0.04 0.0401 0.004
  let diff = v(xcomp.prep) - v(xcomp.pren)
  let count = mean(diff lt 0)*length(diff)
  let const.value = 999
  if count > 0
    if count < length(diff)
      let const.value = -0.04 + 0.004*(count - 1) - 0.004*diff[count - 1]/(diff[count] - diff[count - 1])
    end
  end
  if value > 1
    let const.failed = const.failed + 1
  else
    let const.start = value - 0.001
    let const.stop = value + 0.00101
    dc vin $&const.start $&const.stop 0.00025
    let diff = v(xcomp.prep) - v(xcomp.pren)
    let count = mean(diff lt 0)*length(diff)
    if count > 0
      if count < length(diff)
        let const.value = const.start + 0.00025*(count - 1) - 0.00025*diff[count - 1]/(diff[count] - diff[count - 1])
        let const.slope = (diff[count] - diff[count - 1])/0.00025
      else
        let const.failed = const.failed + 1
      end
    else
      let const.failed = const.failed + 1
    end
  end
  let const.nulls[const.index] = const.value
  let const.gains[const.index] = const.slope
  let const.index = const.index + 1
end

* code 16 with CAL high, inputs shorted to VREF
setplot const
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 0
alter vbit3 dc = 0
alter vbit4 dc = $&supply
alter vcalin dc = $&supply
op
let const.calmv = 1000*(v(xcomp.prep) - v(xcomp.pren))

setplot const
if failed = 0
  let index = 0
  while index < length(codes)
    let number = codes[index]
    let nullmv = 1000*nulls[index]
    let gain = gains[index]
    echo "null code $&number mv $&nullmv gain $&gain"
    let const.index = const.index + 1
  end
  echo "cal_output_mv = $&calmv"
else
  echo "model dc bench: $&failed nulls not found, no figures"
end
.endc

.end
