* TURC function: ratio outputs over a VBAT staircase after calibration
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include turc_harness.spice
.include turc_logic_cosim.spice

.param vdd=1.8
.param tclock=5n

vsupply supply 0 {vdd}
vrst reset 0 pwl(0 0 52.45n 0 52.55n {vdd})

* staircase across every threshold, up and back down
vbat battery 0 pwl(0 2.5 330n 2.5 340n 3.0 430n 3.0 440n 3.8 530n 3.8
+ 540n 4.8 630n 4.8 640n 5.5 730n 5.5 740n 3.1 840n 3.1)

.control
set num_threads=1
save v(clk) v(vbat) v(cal_done) v(uv) v(r43) v(r32) v(r21) v(above1) v(above2) v(above3)
tran 20p 840n
set wr_singlescale
set wr_vecnames
wrdata function.dat v(clk) v(vbat) v(cal_done) v(uv) v(r43) v(r32) v(r21) v(above1) v(above2) v(above3)
.endc
.end
