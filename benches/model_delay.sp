TURC model bench, delay part: clock edge to OUT against overdrive
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/turc_bias.spice
.include ../circuits/turc_clkbuf.spice
.include ../circuits/turc_latch.spice
.include ../circuits/turc_comp.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8

* supply
vsupply vdd 0 {vdd}

* clock, 200 MHz with 80 ps edges through 50 ohm
vclock clksrc 0 pulse(0 {vdd} 2n 80p 80p 2.42n 5n)
rclock clksrc clk 50
xclkbuf clk ck1 ck2 ck3 ckl vdd 0 turc_clkbuf
cwire_clkb xclkbuf.clkb 0 5f

* reference and tap
* The tap sits at 0.9 V through the divider Thevenin and C_f. The reference
* steps in the middle of each reset phase, so that every decision is made on
* a settled input. The model bench writes the steps: the null plus or minus
* each overdrive, the sign changing every cycle.
vrefsource vrefsrc 0 0.9
rrefsource vrefsrc vref 100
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

* trim code 16 and CAL low from tie cells
xtiehigh 0 0 vdd vdd high unusedlow sky130_fd_sc_hd__conb_1
xtielow 0 0 vdd vdd unusedhigh low sky130_fd_sc_hd__conb_1

* comparator under test
xcomp tap vref ck1 low high low low low low ib1 out vdd 0 turc_comp

* output load as in turc, the three gates that read the decision and 12 fF
* of wire, as in the delay bench
xreadmaj out high low 0 0 vdd vdd votenext sky130_fd_sc_hd__maj3_1
xreadnand high out 0 0 vdd vdd holdnext sky130_fd_sc_hd__nand2_1
xreadao out high low low 0 0 vdd vdd abovenext sky130_fd_sc_hd__a22o_1
xvoteload votenext 0 0 vdd vdd voteb sky130_fd_sc_hd__clkinv_1
xholdload holdnext 0 0 vdd vdd holdb sky130_fd_sc_hd__clkinv_1
xaboveload abovenext 0 0 vdd vdd aboveb sky130_fd_sc_hd__clkinv_1
cwireout out 0 12f

* other clock loads, two idle latches and the logic clock tree estimate
xlatch2 ck2 vdd 0 idle2p idle2n vdd 0 turc_latch
xlatch3 ck3 vdd 0 idle3p idle3n vdd 0 turc_latch
cckl ckl 0 30f

.control
set num_threads=1
save v(ck1) v(out) v(vdd)

* run length, measured cycles and their OUT edges (1 rising), set by the
* model bench
let stop = 52e-9
compose cycles values 6 7
compose rising values 1 0
tran 5p $&stop 0 20p

* A cycle whose OUT edge does not come within its own period is printed as
* missed: the latch was reset before it resolved. Cycles are counted from 0
* at the first clock edge.
let half = v(vdd)[0]/2
let failed = 0
let highns = 999
let index = 0
while index < length(cycles)
  let number = cycles[index] + 1
  let clockrise = 999
  let outcross = 999
  meas tran clockrise when v(ck1)=$&half rise=$&number
  if rising[index] > 0.5
    meas tran outcross when v(out)=$&half rise=1 td=$&clockrise
  else
    meas tran outcross when v(out)=$&half fall=1 td=$&clockrise
  end
  if index = 0
    let clockfall = 999
    meas tran clockfall when v(ck1)=$&half fall=1 td=$&clockrise
    let highns = 1e9*(clockfall - clockrise)
    if clockfall > 1
      let failed = failed + 1
    end
  end
  if clockrise > 1
    let failed = failed + 1
  end
  let delay = 1e9*(outcross - clockrise)
  let cycle = cycles[index]
  if delay < 5
    echo "cycle $&cycle delay $&delay"
  else
    echo "cycle $&cycle missed"
  end
  let index = index + 1
end
if failed > 0
  echo "model delay bench: $&failed clock edges missing, no figures"
else
  echo "clock high $&highns"
end
.endc

.end
