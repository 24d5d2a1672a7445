* TURC power-up with the battery and VREF present: current into VDD held at zero, then function
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include turc_harness.spice
.include turc_logic_cosim.spice

.param vdd=1.8
.param ramp=100n
.param ton=300n
.param trelease={ton + ramp + 2u}
.param vbattery=5.5
.param tclock={trelease - 52.5n}

* VDD held at zero for ton, then ramped; RST_N released 2 us after the ramp
vsupply supply 0 pwl(0 0 {ton} 0 {ton + ramp} {vdd})

* The reference is driven from the start, as one powered from another supply
* would be, so any VREF path into the held VDD shows up here.
vreference reference 0 0.9
vbat battery 0 {vbattery}
vrst reset 0 pwl(0 0 {trelease - 0.05n} 0 {trelease + 0.05n} {vdd})

* run length, read back in the control section
vlength length 0 {trelease + 350n}
rlength length 0 1meg

* The clock starts ten cycles before the release. While it is held low the
* latches stay in reset, so the long ramp costs little CPU time.
.control
set num_threads=1
* With a code model in the circuit ngspice lowers trtol from 7 to 1 for the
* whole run. The analog part keeps the default, as in the benches without one.
set xtrtol=7
save v(clk) v(vbat) v(cal_done) v(uv) v(r43) v(r32) v(r21) v(above1) v(above2) v(above3) i(vsupply) v(xturc.tap1) v(xturc.tap3) i(vreference)
let stop = @vlength[dc]
tran 10n $&stop

* back-powering of VDD: current that the circuit pushes into the held supply
meas tran back_current avg i(vsupply) from=100n to=290n
let vdd_back_ua = abs(back_current) * 1e6
echo "vdd_back_ua = $&vdd_back_ua"

* taps and VREF current while VDD is held at zero
meas tran tap1_hold avg v(xturc.tap1) from=100n to=290n
meas tran tap3_hold avg v(xturc.tap3) from=100n to=290n
meas tran vref_hold avg i(vreference) from=100n to=290n
let tap1_hold_mv = tap1_hold * 1e3
let tap3_hold_mv = tap3_hold * 1e3
let vref_hold_ua = -vref_hold * 1e6
echo "tap1_hold_mv = $&tap1_hold_mv"
echo "tap3_hold_mv = $&tap3_hold_mv"
echo "vref_hold_ua = $&vref_hold_ua"

set wr_singlescale
set wr_vecnames
wrdata powerup.dat v(clk) v(vbat) v(cal_done) v(uv) v(r43) v(r32) v(r21) v(above1) v(above2) v(above3)
.endc
.end
