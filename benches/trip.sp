* TURC trip point: calibrated at 0.985 vth, then a ramp of 6% of vth per microsecond
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include turc_harness.spice
.include turc_logic_cosim.spice

.param vdd=1.8
.param tclock=5n
.param vth=3.3

vsupply supply 0 {vdd}
vreference reference 0 0.9
vrst reset 0 pwl(0 0 52.45n 0 52.55n {vdd})

* The run ends 0.45 us into the ramp, at 1.012 vth, or as soon as the
* threshold's own ABOVE rises after CAL_DONE, since the rest of the ramp
* cannot change the figure. A trip below the 0.985 vth start reads as -1.5%,
* which fails the 1% row all the same.
vbat battery 0 pwl(0 {0.985*vth} 300n {0.985*vth} 1300n {1.045*vth})

* stop probe, a bench measurement only, as a fraction of the supply
btripped tripped 0 v = v(cal_done) > {vdd/2} ?
+ ({vth} < 3 ? v(above1) : ({vth} < 4 ? v(above2) : v(above3))) / {vdd} : 0

.control
set num_threads=1
* With a code model in the circuit ngspice lowers trtol from 7 to 1 for the
* whole run. The analog part keeps the default, as in the benches without one.
set xtrtol=7
save v(clk) v(vbat) v(cal_done) v(uv) v(r43) v(r32) v(r21) v(above1) v(above2) v(above3) v(tripped)
stop when v(tripped) > 0.95
tran 250p 750n
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(clk) v(vbat) v(cal_done) v(uv) v(r43) v(r32) v(r21) v(above1) v(above2) v(above3)
.endc
.end
