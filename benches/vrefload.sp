* TURC VREF load: current drawn from VREF in operation with VBAT at 5.5 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/turc_divider.spice
.include ../circuits/turc_bias.spice
.include ../circuits/turc_clkbuf.spice
.include ../circuits/turc_inswitch.spice
.include ../circuits/turc_preamp.spice
.include ../circuits/turc_trimdac.spice
.include ../circuits/turc_latch.spice
.include ../circuits/turc_buffer.spice
.include ../circuits/turc_comp.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param vbattery=5.5

* supply, battery, reference and clock
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vbat battery 0 {vbattery}
rbattery battery vbat 0.2
vreference reference 0 0.9
rreference reference vref 100
vclock clock 0 pulse(0 {vdd} 5n 50p 50p 2.45n 5n)
rclock clock clk 50

* divider, bias and clock buffer as in turc
xdivider vbat tap1 tap2 tap3 0 turc_divider
xbias vdd 0 ib1 ib2 ib3 bias_ok turc_bias
xclock clk ck1 ck2 ck3 ckl vdd 0 turc_clkbuf
cwire_ib1 ib1 0 10f
cwire_ib2 ib2 0 10f
cwire_ib3 ib3 0 10f
cwire_pgate xbias.pgate 0 5f
cwire_ngate xbias.ngate 0 5f
cwire_clkb xclock.clkb 0 5f

* CAL low and code 16, from kit buffers
xtiehigh 0 0 vdd vdd high unusedlow sky130_fd_sc_hd__conb_1
xtielow 0 0 vdd vdd unusedhigh low sky130_fd_sc_hd__conb_1
xbufcal low 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xbufmsb high 0 0 vdd vdd msb sky130_fd_sc_hd__buf_2
xbuflsb low 0 0 vdd vdd lsb sky130_fd_sc_hd__buf_2

* comparators, each tap through a current sense
vsense1 tap1 input1 0
vsense2 tap2 input2 0
vsense3 tap3 input3 0
xcomp1 input1 vref ck1 cal msb lsb lsb lsb lsb ib1 raw1 vdd 0 turc_comp
xcomp2 input2 vref ck2 cal msb lsb lsb lsb lsb ib2 raw2 vdd 0 turc_comp
xcomp3 input3 vref ck3 cal msb lsb lsb lsb lsb ib3 raw3 vdd 0 turc_comp
craw1 raw1 0 12f
craw2 raw2 0 12f
craw3 raw3 0 12f
cckl ckl 0 10f

.control
set num_threads=1
save i(vreference) v(tap1) v(vref) i(vsense1) i(vsense2) i(vsense3)
tran 100p 60n

* average over eight clock cycles after the start
meas tran load avg i(vreference) from=20n to=60n
meas tran tap1_level avg v(tap1) from=20n to=60n
meas tran sense1 avg i(vsense1) from=20n to=60n
meas tran sense2 avg i(vsense2) from=20n to=60n
meas tran sense3 avg i(vsense3) from=20n to=60n
let vref_load_ua = -load * 1e6
let tap_leak_na = (abs(sense1) + abs(sense2) + abs(sense3)) * 1e9
let tap1_v = tap1_level
echo "tap1_v = $&tap1_v"
echo "vref_load_ua = $&vref_load_ua"
echo "tap_leak_na = $&tap_leak_na"
.endc
.end
