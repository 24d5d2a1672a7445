TURC model bench, trim part: preamp output after a code change of eight steps
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/turc_bias.spice
.include ../circuits/turc_comp.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8

* supply and reference
vsupply vdd 0 {vdd}
vrefsource vrefsrc 0 0.9
rrefsource vrefsrc vref 100

* tap through the divider Thevenin and C_f, shorted to VREF under CAL
vtapsource tapsrc 0 0.9
xrtap tapsrc tap 0 sky130_fd_pr__res_high_po w=1.41 l=85.5
xcf tap 0 sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8

* bias, unused outputs into copies of the preamp diode
xbias vdd 0 ib1 ib2 ib3 biasok turc_bias
xdiode2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdiode3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wire loads of the bias, as in the harness
cwire_ib1 ib1 0 10f
cwire_ib2 ib2 0 10f
cwire_ib3 ib3 0 10f
cwire_pgate xbias.pgate 0 5f
cwire_ngate xbias.ngate 0 5f

* Trim code through kit buffers, as the logic drives it, with CAL high as in
* the search. The code steps from 16 to 24, back to 16, to 8 and back to 16,
* every 60 ns with 50 ps edges at the buffer inputs. scripts/model.tcl reads
* PREP - PREN from model_trim.dat and knows these times.
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 pwl(0 0 2n 0 2.05n {vdd} 62n {vdd} 62.05n 0 122n 0 122.05n {vdd} 182n {vdd} 182.05n 0)
vbit4 bit4 0 pwl(0 {vdd} 122n {vdd} 122.05n 0 182n 0 182.05n {vdd})
vcalin calin 0 {vdd}
vlow low 0 0
xbuf0 bit0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuf1 bit1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf2 bit2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf3 bit3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf4 bit4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbufcal calin 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xbufclk low 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* comparator under test, latch in reset as the preamp load
xcomp tap vref clk cal trim4 trim3 trim2 trim1 trim0 ib1 out vdd 0 turc_comp

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(xcomp.prep) v(xcomp.pren)
tran 5p 242n 0 10p
let diff = v(xcomp.prep) - v(xcomp.pren)
wrdata model_trim.dat diff
.endc

.end
