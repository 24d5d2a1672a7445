* TURC trip point: calibrated at 0.97 vth, then a ramp of 6% of vth per microsecond
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include turc_harness.spice
.include turc_logic_cosim.spice

.param vdd=1.8
.param tclock=5n
.param vth=3.3

vsupply supply 0 {vdd}
vreference reference 0 0.9
vrst reset 0 pwl(0 0 52.45n 0 52.55n {vdd})

* The run stops 0.7 us into the ramp, at 1.012 vth, to save CPU time.
vbat battery 0 pwl(0 {0.97*vth} 300n {0.97*vth} 1300n {1.03*vth})

.control
set num_threads=1
save v(clk) v(vbat) v(cal_done) v(uv) v(r43) v(r32) v(r21) v(above1) v(above2) v(above3)
tran 100p 1000n
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(clk) v(vbat) v(cal_done) v(uv) v(r43) v(r32) v(r21) v(above1) v(above2) v(above3)
.endc
.end
