* Bench harness around one turc: supply, clock, reference and output loads
.include ../circuits/turc_divider.spice
.include ../circuits/turc_bias.spice
.include ../circuits/turc_clkbuf.spice
.include ../circuits/turc_inswitch.spice
.include ../circuits/turc_preamp.spice
.include ../circuits/turc_trimdac.spice
.include ../circuits/turc_latch.spice
.include ../circuits/turc_buffer.spice
.include ../circuits/turc_comp.spice
.include ../circuits/turc.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The deck defines the sources vsupply (node supply), vbat (node battery),
* vreference (node reference) and vrst (node reset), and the parameters vdd
* and tclock.

* source impedances
rsupply supply vdd 0.5
rbattery battery vbat 0.2
rreference reference vref 100
vclock clock 0 pulse(0 {vdd} {tclock} 50p 50p 2.45n 5n)
rclock clock clk 50
rreset reset rst_n 1k

* HYST at VDD levels, 0 unless the deck sets hyst after this file
.param hyst=0
vhyst1 hyst1source 0 {vdd * floor(hyst / 2)}
vhyst0 hyst0source 0 {vdd * (hyst - 2 * floor(hyst / 2))}
rhyst1 hyst1source hyst1 1k
rhyst0 hyst0source hyst0 1k

xturc vdd 0 vbat vref clk rst_n hyst1 hyst0 above3 above2 above1 uv r43 r32 r21 cal_done turc

* wire loads, estimated
* The comparators sit about 60 um apart beside the logic, so we take 0.15 fF/um
* of minimum-width metal: taps and VREF cross the array, CAL runs to all three,
* each trim bit and decision runs about 80 um. The loads sit here on the nets
* inside xturc, and not in turc itself, so that an integrator's LVS meets no
* capacitor and an extraction does not count the wiring twice.
cwire_tap1 xturc.tap1 0 15f
cwire_tap2 xturc.tap2 0 15f
cwire_tap3 xturc.tap3 0 15f
cwire_vref vref 0 30f
cwire_ck1 xturc.ck1 0 10f
cwire_ck2 xturc.ck2 0 10f
cwire_ck3 xturc.ck3 0 10f
cwire_ckl xturc.ckl 0 10f
cwire_cal xturc.cal 0 30f
cwire_bias_ok xturc.bias_ok 0 10f
cwire_raw1 xturc.raw1 0 12f
cwire_raw2 xturc.raw2 0 12f
cwire_raw3 xturc.raw3 0 12f
cwire_trim1_4 xturc.trim1_4 0 12f
cwire_trim1_3 xturc.trim1_3 0 12f
cwire_trim1_2 xturc.trim1_2 0 12f
cwire_trim1_1 xturc.trim1_1 0 12f
cwire_trim1_0 xturc.trim1_0 0 12f
cwire_trim2_4 xturc.trim2_4 0 12f
cwire_trim2_3 xturc.trim2_3 0 12f
cwire_trim2_2 xturc.trim2_2 0 12f
cwire_trim2_1 xturc.trim2_1 0 12f
cwire_trim2_0 xturc.trim2_0 0 12f
cwire_trim3_4 xturc.trim3_4 0 12f
cwire_trim3_3 xturc.trim3_3 0 12f
cwire_trim3_2 xturc.trim3_2 0 12f
cwire_trim3_1 xturc.trim3_1 0 12f
cwire_trim3_0 xturc.trim3_0 0 12f

* bias outputs and mirror gates, and the clock buffer's inner node
cwire_ib1 xturc.ib1 0 10f
cwire_ib2 xturc.ib2 0 10f
cwire_ib3 xturc.ib3 0 10f
cwire_pgate xturc.xbias.pgate 0 5f
cwire_ngate xturc.xbias.ngate 0 5f
cwire_clkb xturc.xclock.clkb 0 5f

* converter controller inputs
xload_above3 above3 0 0 vdd vdd load_above3 sky130_fd_sc_hd__buf_1
xload_above2 above2 0 0 vdd vdd load_above2 sky130_fd_sc_hd__buf_1
xload_above1 above1 0 0 vdd vdd load_above1 sky130_fd_sc_hd__buf_1
xload_uv uv 0 0 vdd vdd load_uv sky130_fd_sc_hd__buf_1
xload_r43 r43 0 0 vdd vdd load_r43 sky130_fd_sc_hd__buf_1
xload_r32 r32 0 0 vdd vdd load_r32 sky130_fd_sc_hd__buf_1
xload_r21 r21 0 0 vdd vdd load_r21 sky130_fd_sc_hd__buf_1
xload_done cal_done 0 0 vdd vdd load_done sky130_fd_sc_hd__buf_1
