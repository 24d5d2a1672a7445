TURC delay bench: trip point, unresolved band and clock edge to OUT at 5 mV about the trip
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
* The tap is held at 0.9 V through the divider Thevenin and C_f. The control
* section sets the bench reference, static in every transient: one level for
* each trial of the trip search, then 5 mV either side of the trip found.
vrefsource vrefsrc 0 dc 0.9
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

* output load as in turc: the four synthesised gates that read the decision
* (ABOVE_RAW2 in build/logic/turc_logic.spice) and the 12 fF of wire. Their
* other inputs are tied so that each gate passes OUT on, and each gate drives
* a minimum inverter.
xreadand high out 0 0 vdd vdd holdnext sky130_fd_sc_hd__and2_0
xreadoai out low low high 0 0 vdd vdd searchnext sky130_fd_sc_hd__o31ai_1
xreadmaj out high low 0 0 vdd vdd votenext sky130_fd_sc_hd__maj3_1
xreadxnor out low 0 0 vdd vdd changenext sky130_fd_sc_hd__xnor2_1
xholdload holdnext 0 0 vdd vdd holdb sky130_fd_sc_hd__clkinv_1
xsearchload searchnext 0 0 vdd vdd searchb sky130_fd_sc_hd__clkinv_1
xvoteload votenext 0 0 vdd vdd voteb sky130_fd_sc_hd__clkinv_1
xchangeload changenext 0 0 vdd vdd changeb sky130_fd_sc_hd__clkinv_1
cwireout out 0 12f

* other clock loads, two idle latches and the logic clock tree estimate
xlatch2 ck2 vdd 0 idle2p idle2n vdd 0 turc_latch
xlatch3 ck3 vdd 0 idle3p idle3n vdd 0 turc_latch
cckl ckl 0 30f

* initial latch outputs, set by the control section
.param startp=0 startn=0
.ic v(xcomp.latp)={startp} v(xcomp.latn)={startn}

.control
set num_threads=1
save v(ck1) v(out) v(vdd) v(xcomp.latp) v(xcomp.latn)

* Latch outputs at the operating point, both high as in reset for the
* trials. They are set apart only for the delay transients below.
let supply = @vsupply[dc]
alterparam startp = $&supply
alterparam startn = $&supply
reset

* Trip search and unresolved band
* Every trial is its own transient from the operating point, with the
* reference static, so neither an input step nor the kickback of an earlier
* decision can move it. The latch outputs are read at the first clock fall.
* Apart by more than VDD/2 they are a decision (outcome 1 high, -1 low),
* otherwise the trial is unresolved (outcome 0) and only bounds the band.
* Stage 1 halves the input range (TAP minus VREF) until a trial is
* unresolved or the bracket is below the precision; stages 2 and 3 halve the
* brackets of the lower and upper band edges; stage 4 tries 50 uV either
* side of the trip, the edges of a band at the 0.1 mV limit.
let range = 4m
let precision = 2u
let lower = -range
let upper = range
let lowertried = 0
let uppertried = 0
let unresolvedlow = 0
let unresolvedhigh = 0
let banded = 0
let trip = 0
let band = 0
let stage = 1
let side = 0
let trials = 0
let failed = 0
let disorder = 0
let input = 0
let level = 0
let half = 0
let outcome = 0
let spread50 = 999
let resolution50 = 0
let resolved50 = 0
let located = 0
let trialstage = 0
let clockrise = -1
let clockfall = -1
let separation = 999
let resolved = -1

* Vectors made after a transient belong to its plot and are lost with the
* next one, so everything that outlives a trial is made here.
let searched = 0
let missing = 0
let wrong = 0
let edge = vector(2)
let cross = vector(2)
let polarity = 0
let before = 0
let outcross = 0
let sample = 0
let settled = 0
let expected = 0
let delay_rise_ns = 0
let delay_fall_ns = 0
let delay_ns = 0
let late = 0
let trip_mv = 0
let unresolved_band_mv = 0
let spread_50uv_v = 0
let resolution_50uv_ns = 0

while stage lt 5
  if stage eq 1
    let input = (lower + upper)/2
  end
  if stage eq 2
    let input = (lower + unresolvedlow)/2
  end
  if stage eq 3
    let input = (unresolvedhigh + upper)/2
  end
  if stage eq 4
    let input = trip + 50u*(2*side - 1)
  end
  let trialstage = stage
  let level = 0.9 - input
  alter vrefsource dc = $&level
  tran 5p 4.9n 0 50p
  let trials = trials + 1
  let half = v(vdd)[0]/2

  * decision at the first clock fall
  let clockrise = -1
  let clockfall = -1
  let separation = 999
  let resolved = -1
  meas tran clockrise when v(ck1)=$&half rise=1 > /dev/null
  if clockrise gt 0
    meas tran clockfall when v(ck1)=$&half fall=1 td=$&clockrise > /dev/null
  end
  if clockfall gt clockrise
    let latchdiff = v(xcomp.latp) - v(xcomp.latn)
    meas tran separation find latchdiff at=$&clockfall > /dev/null
  end
  if abs(separation) gt 10
    let failed = failed + 1
    let stage = 9
  end
  let outcome = 0
  if separation gt half
    let outcome = 1
  end
  if separation lt -half
    let outcome = -1
  end
  if outcome ne 0
    let latchspread = abs(v(xcomp.latp) - v(xcomp.latn))
    meas tran resolved when latchspread=$&half rise=1 td=$&clockrise > /dev/null
    if (resolved lt clockrise) | (resolved gt clockfall)
      let failed = failed + 1
      let stage = 9
    end
  end

  * bisection
  if trialstage eq 1
    if outcome eq 1
      let upper = input
      let uppertried = 1
    end
    if outcome eq -1
      let lower = input
      let lowertried = 1
    end
    if outcome eq 0
      let unresolvedlow = input
      let unresolvedhigh = input
      let banded = 1
      let stage = 2
    end
    if upper - lower lt precision
      let stage = 4
    end
  end
  if trialstage eq 2
    if outcome eq 1
      let disorder = disorder + 1
    end
    if outcome eq -1
      let lower = input
      let lowertried = 1
    end
    if outcome eq 0
      let unresolvedlow = input
    end
  end
  if trialstage eq 3
    if outcome eq 1
      let upper = input
      let uppertried = 1
    end
    if outcome eq -1
      let disorder = disorder + 1
    end
    if outcome eq 0
      let unresolvedhigh = input
    end
  end

  * trials 50 uV either side of the trip
  if trialstage eq 4
    if abs(separation) lt spread50
      let spread50 = abs(separation)
    end
    if outcome ne 0
      let resolved50 = resolved50 + 1
      if resolved - clockrise gt resolution50
        let resolution50 = resolved - clockrise
      end
    end
    let side = side + 1
    if side eq 2
      let stage = 5
    end
  end

  * next stage
  if stage eq 2
    if unresolvedlow - lower lt precision
      let stage = 3
    end
  end
  if stage eq 3
    if upper - unresolvedhigh lt precision
      let stage = 4
    end
  end
  if located eq 0
    if stage eq 4
      let located = 1
      if banded eq 1
        let trip = (lower + unresolvedlow + unresolvedhigh + upper)/4
        let band = (unresolvedhigh + upper - lower - unresolvedlow)/2
      else
        let trip = (lower + upper)/2
      end
    end
  end
  if (disorder gt 0) | (failed gt 0)
    let stage = 9
  end
  if trials ge 40
    let stage = 9
  end
end

* A search that met its limits, saw decisions out of order or never tried
* both ends of its final bracket has no trip.
let searched = 0
if stage eq 5
  if (lowertried eq 1) & (uppertried eq 1)
    let searched = 1
  end
end
if failed gt 0
  let searched = 0
end

* Delay, 5 mV either side of the trip
* Each polarity is one transient from its own operating point, with the
* reference static since then, and its first clock edge is measured. A
* reference stepped in the reset phase is not settled by the next edge (the
* input network and the VREF to TAP coupling still hold part of the step), so
* alternating decisions would not see 5 mV. The initial latch outputs set
* the buffer the other way, and the first decision turns OUT over.
let polarity = 0
while polarity lt 2
  if polarity eq 0
    alterparam startp = 0
    alterparam startn = $&supply
    let level = 0.9 - trip - 5m
  else
    alterparam startp = $&supply
    alterparam startn = 0
    let level = 0.9 - trip + 5m
  end
  let clockrise = -1
  let outcross = -1
  let before = 999
  let settled = 999
  if searched eq 1
    reset
    alter vrefsource dc = $&level
    tran 5p 6.7n 0 50p
    meas tran clockrise when v(ck1)=$&half rise=1 > /dev/null
    if clockrise gt 0
      meas tran before find v(out) at=$&clockrise > /dev/null
      meas tran outcross when v(out)=$&half cross=1 td=$&clockrise > /dev/null
      let sample = clockrise + 4.5e-9
      meas tran settled find v(out) at=$&sample > /dev/null
    end
  end
  if (clockrise lt 0) | (outcross lt clockrise) | (before gt 10) | (settled gt 10)
    let missing = missing + 1
  end
  let edge[polarity] = clockrise
  let cross[polarity] = outcross

  * OUT must start at the other level and end at this one
  let expected = 2*half*(1 - polarity)
  if (abs(before - (2*half - expected)) gt half) | (abs(settled - expected) gt half)
    let wrong = wrong + 1
  end
  let polarity = polarity + 1
end
let delay_rise_ns = 1e9*(cross[0] - edge[0])
let delay_fall_ns = 1e9*(cross[1] - edge[1])
let delay_ns = delay_rise_ns
if delay_fall_ns gt delay_ns
  let delay_ns = delay_fall_ns
end

* an OUT edge that misses its cycle means a wrong or late decision
let late = 0
if delay_ns gt 4.5
  let late = 1
end
if wrong gt 0
  let late = 1
end

if searched eq 1
  let trip_mv = 1e3*trip
  let unresolved_band_mv = 1e3*band
  let spread_50uv_v = spread50
  echo "trip_mv = $&trip_mv"
  echo "unresolved_band_mv = $&unresolved_band_mv"
  echo "spread_50uv_v = $&spread_50uv_v"
  if resolved50 eq 2
    let resolution_50uv_ns = 1e9*resolution50
    echo "resolution_50uv_ns = $&resolution_50uv_ns"
  else
    echo "delay bench: a trial 50 uV from the trip did not resolve"
  end
  echo "trials = $&trials"
  if missing gt 0
    echo "delay bench: $&missing measures missing, no delay"
  else
    if late gt 0
      echo "delay bench: an OUT edge is late or of the wrong sign, no delay"
    else
      echo "delay_ns = $&delay_ns"
      echo "delay_rise_ns = $&delay_rise_ns"
      echo "delay_fall_ns = $&delay_fall_ns"
    end
  end
else
  echo "delay bench: trip search failed after $&trials trials ($&failed measures missing, $&disorder out of order), no figures"
end
.endc

.end
