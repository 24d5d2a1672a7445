TURC model bench, divider part: tap ratios and tap lag under a VBAT ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/turc_divider.spice
.include ../circuits/turc_bias.spice
.include ../circuits/turc_comp.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8

* supply and reference
vsupply vdd 0 {vdd}
vrefsource vrefsrc 0 0.9
rrefsource vrefsrc vref 100

* battery, 1 V/us from 2.4 V, so each tap is ten lags into the ramp before it
* crosses VREF
vbattery vbat 0 pwl(0 2.4 20n 2.4 3.22u 5.6)

* divider with the three comparators on its taps, in operation with the
* latches in reset, so each tap sees its input switch and preamp
xdivider vbat tap1 tap2 tap3 0 turc_divider
xbias vdd 0 ib1 ib2 ib3 biasok turc_bias
cwire_ib1 ib1 0 10f
cwire_ib2 ib2 0 10f
cwire_ib3 ib3 0 10f
cwire_pgate xbias.pgate 0 5f
cwire_ngate xbias.ngate 0 5f
xtiehigh 0 0 vdd vdd high unusedlow sky130_fd_sc_hd__conb_1
xtielow 0 0 vdd vdd unusedhigh low sky130_fd_sc_hd__conb_1
xcomp1 tap1 vref low low high low low low low ib1 out1 vdd 0 turc_comp
xcomp2 tap2 vref low low high low low low low ib2 out2 vdd 0 turc_comp
xcomp3 tap3 vref low low high low low low low ib3 out3 vdd 0 turc_comp

.control
set num_threads=1
save v(vbat) v(tap1) v(tap2) v(tap3)

* static threshold of each tap, from its ratio at its design threshold
setplot const
let static = vector(3)
dc vbattery 2.7 2.7 0.1
let const.static[0] = 0.9*2.7/v(tap1)
dc vbattery 3.3 3.3 0.1
let const.static[1] = 0.9*3.3/v(tap2)
dc vbattery 4.2 4.2 0.1
let const.static[2] = 0.9*4.2/v(tap3)

* lag of each tap where it crosses VREF, against VBAT at its static threshold
tran 1n 3.2u 0 2n
let failed = 0
let index = 1
while index < 4
  let crossing = 999
  let ideal = 999
  if index = 1
    meas tran crossing when v(tap1)=0.9 rise=1
  end
  if index = 2
    meas tran crossing when v(tap2)=0.9 rise=1
  end
  if index = 3
    meas tran crossing when v(tap3)=0.9 rise=1
  end
  let level = const.static[index - 1]
  meas tran ideal when v(vbat)=$&level rise=1
  if crossing > 1
    let failed = failed + 1
  end
  if ideal > 1
    let failed = failed + 1
  end
  let lagns = 1e9*(crossing - ideal)
  let threshold = const.static[index - 1]
  echo "tap $&index threshold $&threshold lag $&lagns"
  let index = index + 1
end
if failed > 0
  echo "model divider bench: $&failed crossings missing, no figures"
end
.endc

.end
