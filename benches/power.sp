* TURC power: 20 cycles in operation at VBAT 3.7 V, logic as kit cells at transistor level
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include turc_harness.spice
.include ../build/logic/turc_logic.spice

.param vdd=1.8
.param tclock=5n

vsupply supply 0 {vdd}
vreference reference 0 0.9
vrst reset 0 pwl(0 0 52.45n 0 52.55n {vdd})
vbat battery 0 3.7

.control
set num_threads=1
save v(cal_done) v(supply) i(vsupply) i(vbat) i(vreference)
tran 250p 570n

* window of 20 cycles
* It starts 35 cycles after CAL_DONE, once the search state has stopped and
* its clock gate has closed (32 edges after CAL_DONE), so that it shows the
* power of steady operation.
meas tran done when v(cal_done)=0.9 rise=1
let start = done + 175e-9
let stop = done + 275e-9
meas tran supply_current avg i(vsupply) from=$&start to=$&stop
meas tran battery_current avg i(vbat) from=$&start to=$&stop
meas tran reference_current avg i(vreference) from=$&start to=$&stop
meas tran supply_volts avg v(supply) from=$&start to=$&stop

let vdd_mw = -supply_current * supply_volts * 1e3
let divider_mw = -battery_current * 3.7 * 1e3
let vref_uw = -reference_current * 0.9 * 1e6
let total_mw = vdd_mw + divider_mw
echo "vdd_mw = $&vdd_mw"
echo "divider_mw = $&divider_mw"
echo "vref_uw = $&vref_uw"
echo "total_mw = $&total_mw"
.endc
.end
