TURC preamp bench: output common mode, gain and pole with the latch as load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/turc_bias.spice
.include ../circuits/turc_inswitch.spice
.include ../circuits/turc_trimdac.spice
.include ../circuits/turc_preamp.spice
.include ../circuits/turc_latch.spice
.include ../circuits/turc_buffer.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8

* supply and reference
vsupply vdd 0 {vdd}
vrefsource vrefsrc 0 0.9
rrefsource vrefsrc vref 100

* tap at VREF, with the AC drive on it
vin tapsrc vref dc 0 ac 1
rtap tapsrc tap 100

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

* code 16 with CAL low, latch in reset
xtiehigh 0 0 vdd vdd high unusedlow sky130_fd_sc_hd__conb_1
xtielow 0 0 vdd vdd unusedhigh low sky130_fd_sc_hd__conb_1
xinswitch tap vref low high inp inn vdd 0 turc_inswitch
xtrimdac vref low high low low low low trp trn vdd 0 turc_trimdac
xpreamp inp inn trp trn ib1 outp outn vdd 0 turc_preamp
xlatch low outp outn latp latn vdd 0 turc_latch
xbuffer latp latn out vdd 0 turc_buffer

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(vdd)
op
setplot const
let cm_v = -1
let gain = -1
let pole_mhz = -1
let pole = -1
let cm_v = (op1.v(outp) + op1.v(outn))/2
let drop_v = op1.v(vdd) - cm_v

* gain from the preamp inputs, so the switch and tap play no part
ac dec 40 1meg 10g
let ratio = abs(v(outp) - v(outn))/abs(v(inp) - v(inn))
let const.gain = ratio[0]
let corner = ratio[0]/sqrt(2)
meas ac pole when ratio=corner fall=1 > /dev/null
let const.pole_mhz = pole/1e6

setplot const
if (cm_v gt 0) & (gain gt 0) & (pole_mhz gt 0)
  echo "cm_v = $&cm_v"
  echo "drop_v = $&drop_v"
  echo "gain = $&gain"
  echo "pole_mhz = $&pole_mhz"
else
  echo "preamp bench: a figure is missing, no figures"
end
.endc

.end
