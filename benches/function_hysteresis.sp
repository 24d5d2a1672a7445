* TURC function with hysteresis: ratio outputs over a VBAT staircase at HYST = 3
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include turc_harness.spice
.include turc_logic_cosim.spice

.param vdd=1.8
.param tclock=5n
.param hyst=3

vsupply supply 0 {vdd}
vreference reference 0 0.9
vrst reset 0 pwl(0 0 52.45n 0 52.55n {vdd})

* staircase to each threshold and back
* VBAT stays at 2.5 V until the shift has applied, 32 edges after CAL_DONE
* (about 440 ns), then steps to each threshold from below, to 4.8 V, and to
* each threshold from above. At a threshold the last decision must hold and
* every other threshold is passed by far. Each level lasts 150 ns, and the
* check skips 110 ns after each step, as in benches/function.sp.
vbat battery 0 pwl(0 2.5 520n 2.5 530n 2.7 670n 2.7 680n 3.3 820n 3.3
+ 830n 4.2 970n 4.2 980n 4.8 1120n 4.8 1130n 4.2 1270n 4.2
+ 1280n 3.3 1420n 3.3 1430n 2.7 1570n 2.7)

.control
set num_threads=1
* With a code model in the circuit ngspice lowers trtol from 7 to 1 for the
* whole run. The analog part keeps the default, as in the benches without one.
set xtrtol=7
save v(clk) v(vbat) v(cal_done) v(uv) v(r43) v(r32) v(r21) v(above1) v(above2) v(above3)
tran 250p 1570n
set wr_singlescale
set wr_vecnames
wrdata function_hysteresis.dat v(clk) v(vbat) v(cal_done) v(uv) v(r43) v(r32) v(r21) v(above1) v(above2) v(above3)
.endc
.end
