* TURC hysteresis: comparator 2 held at its threshold under ripple
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include hysteresis_comp.spice

.param vdd=1.8
.param centre=1

.control
set num_threads=1
* With a code model in the circuit ngspice lowers trtol from 7 to 1 for the
* whole run. The analog part keeps the default, as in the benches without one.
set xtrtol=7

* Ripple, the same law and seed as in benches/hysteresis.sp
let count = 600
let points = vector(2 * count)
let state = 11
let k = 0
while k lt count
  let state = 16807 * state - 2147483647 * floor(16807 * state / 2147483647)
  let points[2 * k] = k * 5.3e-9
  let points[2 * k + 1] = 3.06e-3 * (2 * (state gt 1073741823) - 1)
  let k = k + 1
end
alter @vripple[pwl] = points

save v(ck2) v(tap) v(source) v(above2) v(cal_done) v(window) v(finished) v(trim2_4) v(trim2_3) v(trim2_2) v(trim2_1) v(trim2_0) v(xcomp.latp) v(xcomp.latn)
stop when v(finished) > 1.4
tran 100p 3u
set wr_singlescale
set wr_vecnames
wrdata hysteresis_centre.dat v(ck2) v(tap) v(source) v(above2) v(cal_done) v(window) v(trim2_4) v(trim2_3) v(trim2_2) v(trim2_1) v(trim2_0) v(xcomp.latp) v(xcomp.latn)
.endc
.end
