TURC decision bench: slow VREF ramp across the trip, glitches and late edges at OUT
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/turc_bias.spice
.include ../circuits/turc_clkbuf.spice
.include ../circuits/turc_inswitch.spice
.include ../circuits/turc_trimdac.spice
.include ../circuits/turc_preamp.spice
.include ../circuits/turc_latch.spice
.include ../circuits/turc_buffer.spice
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
* VREF falls 8 mV in 1 us (40 uV a decision) across the trip at 0.9 V. The
* comparator is not calibrated here, so the ramp must also cover the drawn
* comparator's own offset at code 16, which a 2 mV ramp missed at ss_cold.
vrefsource vrefsrc 0 pwl(0 0.904 20n 0.904 1020n 0.896)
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

* output load as in turc, the four gates that read the decision
* (ABOVE_RAW2 in build/logic/turc_logic.spice) and 12 fF of wire. The vote
* gate feeds a flip-flop on the logic clock, which is where a late decision
* would be sampled.
xreadand high out 0 0 vdd vdd holdnext sky130_fd_sc_hd__and2_0
xreadoai out low low high 0 0 vdd vdd searchnext sky130_fd_sc_hd__o31ai_1
xreadmaj out high low 0 0 vdd vdd votenext sky130_fd_sc_hd__maj3_1
xreadxnor out low 0 0 vdd vdd changenext sky130_fd_sc_hd__xnor2_1
xvote ckl votenext high 0 0 vdd vdd vote sky130_fd_sc_hd__dfrtp_1
xholdload holdnext 0 0 vdd vdd holdb sky130_fd_sc_hd__clkinv_1
xsearchload searchnext 0 0 vdd vdd searchb sky130_fd_sc_hd__clkinv_1
xchangeload changenext 0 0 vdd vdd changeb sky130_fd_sc_hd__clkinv_1
cwireout out 0 12f

* other clock loads, two idle latches and the logic clock tree estimate
xlatch2 ck2 vdd 0 idle2p idle2n vdd 0 turc_latch
xlatch3 ck3 vdd 0 idle3p idle3n vdd 0 turc_latch
cckl ckl 0 30f

.control
set num_threads=1
save v(ck1) v(ckl) v(out) v(votenext) v(vdd) v(xcomp.xbuffer.set) v(xcomp.xbuffer.reset)
tran 5p 1030n 0 20p
let half = v(vdd)[0]/2
let failed = 0

* clock phases
let firstclock = -1
let firstlogic = -1
meas tran firstclock when v(ck1)=$&half rise=2 > /dev/null
meas tran firstlogic when v(ckl)=$&half rise=2 > /dev/null
if (firstclock lt 0) | (firstlogic lt 0)
  let failed = failed + 1
end

* Every OUT crossing after the first clock is placed in its cycle. Two in one
* cycle are a glitch, and the edge time after its own clock edge is kept.
let glitches = 0
let edges = 0
let latest = 0
let lastcycle = -1
let k = 1
let more = 1
while more = 1
  let crossing = -1
  meas tran crossing when v(out)=$&half cross=$&k td=$&firstclock > /dev/null
  if crossing lt 0
    let more = 0
  else
    let cycle = floor((crossing - firstclock)/5n)
    let after = crossing - firstclock - cycle*5n
    if after gt latest
      let latest = after
    end
    if cycle = lastcycle
      let glitches = glitches + 1
    end
    let lastcycle = cycle
    let edges = edges + 1
    let k = k + 1
  end
  if k gt 400
    let more = 0
  end
end

* the same for the vote gate output, against the next logic clock edge
let slack = 5n
let k = 1
let more = 1
while more = 1
  let crossing = -1
  meas tran crossing when v(votenext)=$&half cross=$&k td=$&firstclock > /dev/null
  if crossing lt 0
    let more = 0
  else
    let nextlogic = firstlogic + 5n*(floor((crossing - firstlogic)/5n) + 1)
    if nextlogic - crossing lt slack
      let slack = nextlogic - crossing
    end
    let k = k + 1
  end
  if k gt 400
    let more = 0
  end
end

* set and reset asserted together, as the peak of the smaller of the two
let set = v(xcomp.xbuffer.set)
let reset = v(xcomp.xbuffer.reset)
let smaller = (set + reset - abs(set - reset))/2
let overlap_v = vecmax(smaller)

* The ramp must have turned OUT over at least once, or the bench saw no trip.
if edges lt 1
  let failed = failed + 1
end
if failed = 0
  let latest_edge_ns = 1e9*latest
  let vote_slack_ns = 1e9*slack
  echo "glitches = $&glitches"
  echo "edges = $&edges"
  echo "latest_edge_ns = $&latest_edge_ns"
  echo "vote_slack_ns = $&vote_slack_ns"
  echo "overlap_v = $&overlap_v"
else
  echo "decision bench: no trip or no clock seen, no figures"
end
.endc

.end
