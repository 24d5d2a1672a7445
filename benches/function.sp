* TURC function: ratio outputs over a VBAT staircase after calibration
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include turc_harness.spice
.include turc_logic_cosim.spice

.param vdd=1.8
.param tclock=5n

vsupply supply 0 {vdd}
vreference reference 0 0.9
vrst reset 0 pwl(0 0 52.45n 0 52.55n {vdd})

* staircase across every threshold, up and back down
* Each level lasts 150 ns. The check skips the first 110 ns after a step,
* since the tap filters need that long at ss_cold to bring the 2.4 V step
* from 5.5 V to 3.1 V within the margin of TAP2.
vbat battery 0 pwl(0 2.5 330n 2.5 340n 3.0 480n 3.0 490n 3.8 630n 3.8
+ 640n 4.8 780n 4.8 790n 5.5 930n 5.5 940n 3.1 1080n 3.1)

.control
set num_threads=1
* With a code model in the circuit ngspice lowers trtol from 7 to 1 for the
* whole run. The analog part keeps the default, as in the benches without one.
set xtrtol=7
save v(clk) v(vbat) v(cal_done) v(uv) v(r43) v(r32) v(r21) v(above1) v(above2) v(above3)
tran 250p 1080n
set wr_singlescale
set wr_vecnames
wrdata function.dat v(clk) v(vbat) v(cal_done) v(uv) v(r43) v(r32) v(r21) v(above1) v(above2) v(above3)
.endc
.end
