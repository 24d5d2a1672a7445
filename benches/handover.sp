* TURC handover: first ratio outputs after a calibration that ends at vstart
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include turc_harness.spice
.include turc_logic_cosim.spice

.param vdd=1.8
.param tclock=5n
.param vstart=4.3

vsupply supply 0 {vdd}
vreference reference 0 0.9
vrst reset 0 pwl(0 0 52.45n 0 52.55n {vdd})
vbat battery 0 {vstart}

.control
set num_threads=1
save v(clk) v(vbat) v(cal_done) v(uv) v(r43) v(r32) v(r21) v(above1) v(above2) v(above3)
tran 250p 380n
set wr_singlescale
set wr_vecnames
wrdata handover.dat v(clk) v(vbat) v(cal_done) v(uv) v(r43) v(r32) v(r21) v(above1) v(above2) v(above3)
.endc
.end
