* TURC input switch: on-resistance, calibration error with a hot tap, tap leak
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/turc_inswitch.spice

.param vdd=1.8
.param vhot=1.833

* supply and reference
vsupply vdd 0 {vdd}
vreference reference 0 0.9
rreference reference vref 100

* CAL levels
vcalhigh calhigh 0 {vdd}
vcallow callow 0 0

* on-resistance near 0.9 V, CAL low, 10 uA out of INP
vtapon tapon 0 0.9
xon tapon vref callow calhigh inpon innon vdd 0 turc_inswitch
ion 0 inpon 10u

* calibration with the tap above VDD, through TAP1's Thevenin resistance
vhotsource hotsource 0 {vhot}
xhotthevenin hotsource taphot 0 sky130_fd_pr__res_high_po w=1.41 l=85.5
xhot taphot vref calhigh callow inphot innhot vdd 0 turc_inswitch

* the same tap in operation, CAL low
voperate operatesource 0 {vhot}
xoperatethevenin operatesource tapoperate 0 sky130_fd_pr__res_high_po w=1.41 l=85.5
voperatesense vrefoperate vref 0
xoperate tapoperate vrefoperate callow calhigh inpoperate innoperate vdd 0 turc_inswitch

.control
set num_threads=1
op
let ron_ohm = (v(inpon) - v(tapon)) / 10u
let cal_error_uv = (v(inphot) - v(innhot)) * 1e6
let operate_vref_na = i(voperatesense) * 1e9
echo "ron_ohm = $&ron_ohm"
echo "cal_error_uv = $&cal_error_uv"
echo "operate_vref_na = $&operate_vref_na"
.endc
.end
