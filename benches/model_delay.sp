TURC model bench, delay part: trip point, then clock edge to OUT against overdrive about it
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
* The tap sits at 0.9 V through the divider Thevenin and C_f. The control
* section sets the bench reference, static in every transient.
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

* initial latch outputs, set by the control section
.param startp=0 startn=0
.ic v(xcomp.latp)={startp} v(xcomp.latn)={startn}

.control
set num_threads=1
save v(ck1) v(out) v(vdd) v(xcomp.latp) v(xcomp.latn)

* overdrives in mV, set by the model bench
compose overdrives values 1 5

let supply = @vsupply[dc]
let half = supply/2

* Trip search, once for each state the decisions start from
* Every trial is its own transient from the operating point with the
* reference static, read at the first clock fall. The initial latch outputs
* set the buffer as for the decisions below: OUT low for the rising ones
* (side 0), high for the falling ones (side 1). They are reset before the
* first clock edge, but 2 ns after the start the trip still depends on which
* side was low (+0.21 and -0.21 mV at ss_cold), so each side gets its own
* trip. Latch outputs apart by more than VDD/2 at the clock fall are a
* decision (outcome 1 high, -1 low); otherwise the trial is unresolved and
* only bounds the band of unresolved inputs, as in the delay bench. Stage 1
* halves the range until a trial is unresolved or the bracket is below the
* precision; stages 2 and 3 halve the brackets of the lower and upper band
* edges.
let range = 4m
let precision = 2u
let trips = vector(2)
let side = 0
let searched = 0
let lower = 0
let upper = 0
let lowertried = 0
let uppertried = 0
let unresolvedlow = 0
let unresolvedhigh = 0
let banded = 0
let trip = 0
let stage = 0
let trials = 0
let failed = 0
let disorder = 0
let input = 0
let level = 0
let outcome = 0
let trialstage = 0
let clockrise = -1
let clockfall = -1
let separation = 999
let highns = 0

* Vectors made after a transient belong to its plot and are lost with the
* next one, so everything that outlives a trial is made here.
let index = 0
let polarity = 0
let overdrive = 0
let before = 0
let outcross = 0
let settled = 0
let expected = 0
let resolved = 0
let delay = 0
let apart = 0
let wrong = 0
let trip_rise_mv = 0
let trip_fall_mv = 0

while side lt 2
  if side eq 0
    alterparam startp = 0
    alterparam startn = $&supply
  else
    alterparam startp = $&supply
    alterparam startn = 0
  end
  reset
  let lower = -range
  let upper = range
  let lowertried = 0
  let uppertried = 0
  let banded = 0
  let stage = 1
  while stage lt 4
    if stage eq 1
      let input = (lower + upper)/2
    end
    if stage eq 2
      let input = (lower + unresolvedlow)/2
    end
    if stage eq 3
      let input = (unresolvedhigh + upper)/2
    end
    let trialstage = stage
    let level = 0.9 - input
    alter vrefsource dc = $&level
    tran 5p 4.9n 0 50p
    let trials = trials + 1

    * decision at the first clock fall
    let clockrise = -1
    let clockfall = -1
    let separation = 999
    meas tran clockrise when v(ck1)=$&half rise=1 > /dev/null
    if clockrise gt 0
      meas tran clockfall when v(ck1)=$&half fall=1 td=$&clockrise > /dev/null
    end
    if clockfall gt clockrise
      let latchdiff = v(xcomp.latp) - v(xcomp.latn)
      meas tran separation find latchdiff at=$&clockfall > /dev/null
      let highns = 1e9*(clockfall - clockrise)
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
    if (disorder gt 0) | (failed gt 0) | (trials ge 80)
      let stage = 9
    end
  end

  * A search that met its limits, saw decisions out of order or never tried
  * both ends of its final bracket has no trip.
  if stage eq 4
    if (lowertried eq 1) & (uppertried eq 1)
      let searched = searched + 1
    end
  end
  if banded eq 1
    let trip = (lower + unresolvedlow + unresolvedhigh + upper)/4
  else
    let trip = (lower + upper)/2
  end
  let trips[side] = trip
  let side = side + 1
end

if searched eq 2
  let trip_rise_mv = 1e3*trips[0]
  let trip_fall_mv = 1e3*trips[1]
  echo "trip_rise_mv = $&trip_rise_mv"
  echo "trip_fall_mv = $&trip_fall_mv"
  echo "trials = $&trials"
  echo "clock high $&highns"
else
  echo "model delay bench: trip search failed after $&trials trials ($&failed measures missing, $&disorder out of order), no figures"
end

* Decisions at each side's trip plus or minus each overdrive
* Each decision is one transient from its own operating point with the
* reference static, and the initial latch outputs set the buffer to the
* other decision, so OUT must turn over on the first edge. A decision whose
* latch outputs are less than VDD/2 apart at the clock fall is missed: the
* latch is reset before it resolved, and the buffer keeps its value. For
* every other one the deck prints the OUT delay and the time from the clock
* edge at which the latch outputs came VDD/2 apart.
let wrong = 0
let index = 0
while index lt length(overdrives)
  let polarity = 0
  while polarity lt 2
    let overdrive = overdrives[index]
    if polarity eq 0
      alterparam startp = 0
      alterparam startn = $&supply
      let level = 0.9 - trips[0] - 1m*overdrive
    else
      alterparam startp = $&supply
      alterparam startn = 0
      let level = 0.9 - trips[1] + 1m*overdrive
    end
    let clockrise = -1
    let clockfall = -1
    let separation = 999
    let before = 999
    let settled = 999
    let outcross = -1
    let resolved = -1
    if searched eq 2
      reset
      alter vrefsource dc = $&level
      tran 5p 6.7n 0 50p
      meas tran clockrise when v(ck1)=$&half rise=1 > /dev/null
      if clockrise gt 0
        meas tran clockfall when v(ck1)=$&half fall=1 td=$&clockrise > /dev/null
        meas tran before find v(out) at=$&clockrise > /dev/null
        let sample = clockrise + 4.5e-9
        meas tran settled find v(out) at=$&sample > /dev/null
      end
      if clockfall gt clockrise
        let latchdiff = v(xcomp.latp) - v(xcomp.latn)
        meas tran separation find latchdiff at=$&clockfall > /dev/null
      end
    end

    * OUT must start at the other level, and end at this one unless missed
    let expected = supply*(1 - polarity)
    let apart = abs(separation)
    if (clockfall lt clockrise) | (apart gt 10) | (abs(before - (supply - expected)) gt half)
      let wrong = wrong + 1
    else
      let direction = 1 - 2*polarity
      if apart gt half
        let latchspread = abs(v(xcomp.latp) - v(xcomp.latn))
        meas tran resolved when latchspread=$&half rise=1 td=$&clockrise > /dev/null
        meas tran outcross when v(out)=$&half cross=1 td=$&clockrise > /dev/null
        if (separation*direction lt 0) | (resolved lt clockrise) | (resolved gt clockfall)
          let wrong = wrong + 1
        end
        if (outcross lt clockrise) | (abs(settled - expected) gt half)
          let wrong = wrong + 1
        end
        let delay = 1e9*(outcross - clockrise)
        let resolved = 1e9*(resolved - clockrise)
        if polarity eq 0
          echo "decision $&overdrive rise delay $&delay separation $&resolved"
        else
          echo "decision $&overdrive fall delay $&delay separation $&resolved"
        end
      else
        * a missed decision must leave OUT where it was
        if abs(settled - (supply - expected)) gt half
          let wrong = wrong + 1
        end
        if polarity eq 0
          echo "decision $&overdrive rise missed"
        else
          echo "decision $&overdrive fall missed"
        end
      end
    end
    let polarity = polarity + 1
  end
  let index = index + 1
end
if wrong gt 0
  echo "model delay bench: $&wrong decisions with a missing measure, a wrong sign or OUT at the wrong level, no figures"
end
.endc

.end
