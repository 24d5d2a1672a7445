turc startup: turc_bias on a 100 ns and a 100 us supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/turc_bias.spice
.include ../circuits/turc_preamp.spice
.param vdd=1.8

* supplies, 2 ohm source impedance
vsupfast supfast 0 pwl(0 0 10n 0 110n {vdd})
rsupfast supfast vddfast 2
vsupslow supslow 0 pwl(0 0 10n 0 100.01u {vdd})
rsupslow supslow vddslow 2

* Each output drives what it drives in turc: the bias diode and the nine tail
* gates of a turc_preamp. The preamps have supplies of their own with the same
* ramps, so that the supply current read below is the bias's alone. Their
* inputs sit on a reference that comes up with the supply, through the
* 100 Ohm of the whole-circuit harness.
vpfast pfast 0 pwl(0 0 10n 0 110n {vdd})
rpfast pfast vddpf 2
vpslow pslow 0 pwl(0 0 10n 0 100.01u {vdd})
rpslow pslow vddps 2
vreffast reffast 0 pwl(0 0 10n 0 110n 0.9)
rreffast reffast vreff 100
vrefslow refslow 0 pwl(0 0 10n 0 100.01u 0.9)
rrefslow refslow vrefs 100

* fast ramp
xfast vddfast 0 ibf1 ibf2 ibf3 okfast turc_bias
cwire_ibf1 ibf1 0 10f
cwire_ibf2 ibf2 0 10f
cwire_ibf3 ibf3 0 10f
cwire_pgatef xfast.pgate 0 5f
cwire_ngatef xfast.ngate 0 5f
vprobefast ibf1 loadf1 0
xpref1 vreff vreff vreff vreff loadf1 pf1p pf1n vddpf 0 turc_preamp
xpref2 vreff vreff vreff vreff ibf2 pf2p pf2n vddpf 0 turc_preamp
xpref3 vreff vreff vreff vreff ibf3 pf3p pf3n vddpf 0 turc_preamp
* logic input and its wire on BIAS_OK
cokfast okfast 0 5f

* slow ramp
xslow vddslow 0 ibs1 ibs2 ibs3 okslow turc_bias
cwire_ibs1 ibs1 0 10f
cwire_ibs2 ibs2 0 10f
cwire_ibs3 ibs3 0 10f
cwire_pgates xslow.pgate 0 5f
cwire_ngates xslow.ngate 0 5f
vprobeslow ibs1 loads1 0
xpres1 vrefs vrefs vrefs vrefs loads1 ps1p ps1n vddps 0 turc_preamp
xpres2 vrefs vrefs vrefs vrefs ibs2 ps2p ps2n vddps 0 turc_preamp
xpres3 vrefs vrefs vrefs vrefs ibs3 ps3p ps3n vddps 0 turc_preamp
cokslow okslow 0 5f

.save v(vddfast) v(vddslow) v(okfast) v(okslow) i(vprobefast) i(vprobeslow) i(vsupslow)

.control
set num_threads=1
* Trapezoidal integration rings on the probe currents by about 5%, which
* would read as a late settle, so Gear is used.
option method=gear
tran 1n 130u 0 20n

* Every measure starts from a sentinel and prints to /dev/null, so only the
* figures at the end are printed and a failed measure is caught below.
let vfin = -1
let ifast = -1
let islow = -1
let isup = 1
let tvf = -1
let tvs = -1
let tsf = -1
let tss = -1
let tokf = -1
let toks = -1
let okendf = -1
let okends = -1

meas tran vfin avg v(vddslow) from=125u to=130u > /dev/null
meas tran ifast avg i(vprobefast) from=125u to=130u > /dev/null
meas tran islow avg i(vprobeslow) from=125u to=130u > /dev/null
meas tran isup avg i(vsupslow) from=125u to=130u > /dev/null
meas tran okendf avg v(okfast) from=125u to=130u > /dev/null
meas tran okends avg v(okslow) from=125u to=130u > /dev/null

* At ss_cold the supply settles at 1.62 V itself, so the start point is
* taken at 99.9% of the final supply there.
let vstart = 1.62
if 0.999*vfin lt vstart
  let vstart = 0.999*vfin
end
meas tran tvf when v(vddfast)=vstart rise=1 > /dev/null
meas tran tvs when v(vddslow)=vstart rise=1 > /dev/null

* A bias that never starts has not settled within the run, so it gets the
* run length as its settling time, which fails the row, and no other figure.
let started = (ifast gt 1e-6) & (islow gt 1e-6) & (vfin gt 1.5) & (isup lt 0)
let started = started & (okendf gt 0.8*vfin) & (okends gt 0.8*vfin)
let started = started & (tvf gt 0) & (tvs gt 0)
if started eq 0
  echo "note: bias or BIAS_OK not up at the end of the 130 us run"
  echo "settle_us = 130"
  quit 0
end

* settling to 5%
let errfast = abs(i(vprobefast)/ifast - 1)
let errslow = abs(i(vprobeslow)/islow - 1)
meas tran tsf when errfast=0.05 cross=last > /dev/null
meas tran tss when errslow=0.05 cross=last > /dev/null
let half = vfin/2
meas tran tokf when v(okfast)=half rise=last > /dev/null
meas tran toks when v(okslow)=half rise=last > /dev/null
if (tsf lt 0) | (tss lt 0) | (tokf lt 0) | (toks lt 0)
  echo "startup: a crossing was not found, no figures"
  quit 1
end

* IB1 at the BIAS_OK edge against its final value
let ibokf = -1
let iboks = -1
meas tran ibokf find i(vprobefast) at=tokf > /dev/null
meas tran iboks find i(vprobeslow) at=toks > /dev/null
if (ibokf lt 0) | (iboks lt 0)
  echo "startup: IB1 at the BIAS_OK edge not found, no figures"
  quit 1
end

* A crossing before VDD reaches 1.62 V counts as zero.
let settle_fast_us = 1e6*(tsf - tvf)
let settle_slow_us = 1e6*(tss - tvs)
if settle_fast_us lt 0
  let settle_fast_us = 0
end
if settle_slow_us lt 0
  let settle_slow_us = 0
end
let settle_us = settle_fast_us
if settle_slow_us gt settle_us
  let settle_us = settle_slow_us
end
let ok_fast_us = 1e6*(tokf - tvf)
let ok_slow_us = 1e6*(toks - tvs)
if ok_fast_us lt 0
  let ok_fast_us = 0
end
if ok_slow_us lt 0
  let ok_slow_us = 0
end
let bias_ok_us = ok_fast_us
if ok_slow_us gt bias_ok_us
  let bias_ok_us = ok_slow_us
end
let ok_pct_fast = 100*ibokf/ifast
let ok_pct_slow = 100*iboks/islow
let ib_at_ok_pct = ok_pct_fast
if ok_pct_slow lt ib_at_ok_pct
  let ib_at_ok_pct = ok_pct_slow
end
let ib_ua = 1e6*islow
let power_uw = -1e6*isup*vfin

echo "settle_fast_us = $&settle_fast_us"
echo "settle_slow_us = $&settle_slow_us"
echo "settle_us = $&settle_us"
echo "bias_ok_us = $&bias_ok_us"
echo "ib_at_ok_pct = $&ib_at_ok_pct"
echo "ib_ua = $&ib_ua"
echo "power_uw = $&power_uw"
.endc

.end
