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

xturc vdd 0 vbat vref clk rst_n above3 above2 above1 uv r43 r32 r21 cal_done turc

* converter controller inputs
xload_above3 above3 0 0 vdd vdd load_above3 sky130_fd_sc_hd__buf_1
xload_above2 above2 0 0 vdd vdd load_above2 sky130_fd_sc_hd__buf_1
xload_above1 above1 0 0 vdd vdd load_above1 sky130_fd_sc_hd__buf_1
xload_uv uv 0 0 vdd vdd load_uv sky130_fd_sc_hd__buf_1
xload_r43 r43 0 0 vdd vdd load_r43 sky130_fd_sc_hd__buf_1
xload_r32 r32 0 0 vdd vdd load_r32 sky130_fd_sc_hd__buf_1
xload_r21 r21 0 0 vdd vdd load_r21 sky130_fd_sc_hd__buf_1
xload_done cal_done 0 0 vdd vdd load_done sky130_fd_sc_hd__buf_1
