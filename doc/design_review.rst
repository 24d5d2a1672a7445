Design review
=============

The plan was reviewed before any design work by reading and arithmetic, each
finding with a failing case. A second round on the same plan added three more
cases (S1 to S3). Every fix below is in the design. The last column names the
bench, row or test that would fail if the fault came back.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A trim step taken from the bias follows I_D/gm and grows 1.7 times from
       ss_cold to ff_hot, so 1.07 mV at ss_cold becomes 1.83 mV at ff_hot and
       the residual reaches 2.2 mV.
     - serious
     - The step is a VREF resistor string times the ratio of a trim pair to a
       matched main pair, so it holds over corners.
     - trim bench (trim_step, trim_monotonic at every corner); offset row
   * - DR2
     - Keeping a bit on a high decision truncates, so the residual is 0 to 1
       step (5.79 mV offset with a 1.16 mV step ends at 1.15 mV).
     - serious
     - The trim reference moves by half a step while CAL is high, so the
       search rounds.
     - offset row; tests/logic search cases (residual within half a step,
       unequal offsets per comparator); logic bench calibration cases on the
       model; model-stats residual distribution (doc/model.md)
   * - DR3
     - CAL_DONE rose one cycle before the first decision taken on the taps, so
       at VBAT 3.0 V the outputs showed R21 for a cycle.
     - serious
     - The decision register and CAL_DONE are enabled after CAL falls, now 18
       cycles later (see S1).
     - function bench, checked from the first edge after CAL_DONE; tests/logic
       timing case; logic bench quiet_before_cal_done
   * - DR4
     - With 180 kOhm and 0.5 pF, TAP3 lags 66 ns at ss_cold because the three
       capacitors share one string.
     - serious
     - R_total 90 kOhm and C_f 0.33 pF. The string's own poly capacitance
       brings the lag of TAP3 to 34 ns at ss_cold (doc/bias.md), 0.21% of the
       threshold on the trip ramp.
     - trip row at every corner
   * - DR5
     - On a 100 ns supply ramp with RST_N released at 1.62 V, the search ran
       on zero tail current and left codes at 0 or 31.
     - serious
     - BIAS_OK, synchronised, holds the search.
     - early_reset bench; tests/logic late-bias case; logic bench late_bias
   * - DR6
     - With VBAT present and VDD at zero, switch PMOS junctions in a VDD well
       clamp TAP1 and push about 28 uA into VDD.
     - moderate
     - The tap-side PMOS sits in its own well tied to its tap.
     - powerup bench (powerup_back, powerup_function)
   * - DR7
     - Read as ngspice's input-referred total, the noise row fails on the
       divider alone (0.81 mV at 40 kOhm, white to 1 GHz).
     - moderate
     - The figure is the output noise to 1 GHz over the low-frequency gain,
       with the latch as a stated estimate.
     - noise bench prints each term
   * - DR8
     - The RTL in d_cosim draws no supply current, so the power row would miss
       about 254 uW of flip-flops.
     - moderate
     - The calibration and power benches run the synthesised netlist of kit
       cells at transistor level.
     - power and calibration rows
   * - DR9
     - One decision per trial lets noise clear a kept bit 2.5% of the time,
       leaving 2.06 mV.
     - moderate
     - Majority of three decisions per trial.
     - tests/logic search cases; logic bench outvoted cases, which the
       planted fault logic_majority_twice fails; model-stats with the
       decision noise, 10,000 dice a corner: 0.07 to 0.16 % of the
       comparators beyond 1 mV and none beyond 2 mV (make model-stats on
       commit 391058a, doc/model.md)
   * - DR10
     - The planned runs take about 275 CPU-minutes against a 30-minute aim.
     - moderate
     - Offset on one comparator with the input search inside one transient,
       trip stopped 0.7 us into its ramp, function on six levels.
     - CPU times in the README

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - When CAL falls, the 100 fF input nodes charged to VREF join their taps
       and pull TAP1 down by about 124 mV at VBAT 4.3 V. The string recovers
       with a 20 ns time constant, so two edges later TAP3 still reads below
       VREF and the first ratio with CAL_DONE high is R32 instead of R21.
     - serious
     - CAL_DONE and the decision register now come 18 cycles after CAL falls,
       45 cycles from release in all. The case held: a handover run at tt
       and 4.3 V, made while designing with the logic built for a two-edge
       wait, showed R32 on the first 8 of 36 checked edges. In the CI run of
       2026-12-24 at commit a60a709, with 18 cycles, the handover row had 0 errors at every
       corner.
     - handover row at VBAT 2.65 V and 4.3 V
   * - S2
     - The whole-circuit benches use nominal devices, so crossed trim buses
       between comparators pass every row.
     - serious
     - Each comparator's code must follow its own offset. The early_reset
       bench gives the three comparators offsets of +7, -7 and +3 mV; in the
       CI run of 2026-12-24 at commit a60a709 the codes came out 9, 22 and 13 at every corner,
       which leave estimated residuals of 0.31, -0.31 and 0.43 mV.
     - own_offsets row (at most 1.5 mV, crossed buses leave over 10 mV);
       tests/logic search case with unequal offsets
   * - S3
     - A weak-inversion trim pair saturates at the end codes, so the range can
       fall to about 11 mV at -40 C while the step at mid-scale looks right.
     - moderate
     - The trim pair is half the main pair, so it sees plus and minus 33 mV at
       the end codes and keeps 97% of its gm at ss_cold. The range is 15.7 mV
       at worst (trim bench, schematic, CI run of 2026-12-24 at commit a60a709).
     - trim_range (at least 14 mV) and untrimmed_sigma (at most 3.5 mV) rows;
       trim_drift bounds the drift of a held code's correction between -40 C
       and 125 C. In the CI run of 2026-12-24 at commit a60a709 the range is 15.7 mV and the
       sigma 3.62 mV at ss_cold, 4.3 sigma, but the sigma misses its 3.5 mV
       target and is listed in signoff/pending, as is a full offset search
       with the code held across temperature

Review of the first cut
-----------------------

The landed first cut was reviewed by reading its netlists and benches and
running short decks around them. Each case below now has a row of
signoff/turc.toml (or a project test) that fails if the fault comes back.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - Calibration at VBAT 5.5 V, 125 C, 1.62 V: TAP1 at 1.83 V turned the
       tap-gate PMOS (gate at VDD) on and its leak into the shorted input
       was trimmed in, leaving 3.75 mV at tt and 4.86 mV at ff. The same
       path pushed 8.8 uA from TAP1 into VREF in operation.
     - serious
     - T-switch: outer and inner gates with NMOS-only shunts to VREF on the
       middle node and the preamp input, inner gate off in calibration, so
       the outer gate's leak ends in VREF. The PMOS short is gone.
     - offset_hot_tap (calibration with the tap at 1.833 V at 125 C and
       1.62 V, every process corner); tap_leak and vref_load
   * - F2
     - VREF driven with VDD at zero: the trim DAC's PMOS in VDD wells passed
       235 uA into VDD. At VBAT 0 V the taps sat at 0.13 to 0.16 V, fed from
       VREF through the short PMOS junction.
     - moderate
     - Trim DAC PMOS wells on VREF; the T-switch has no p+ facing VREF in a
       tap well.
     - powerup_back, with the powerup bench driving VREF at 0.9 V while VDD
       is held at zero
   * - F3
     - Preamp output common mode 0.78 to 0.83 V at 125 C and 1.62 V, where
       the file claimed above 1.1 V.
     - moderate
     - Not fixed. The comment states the measured level. PMOS current
       sources beside the loads lifted it but added more offset than the
       larger pair removes.
     - preamp_cm and preamp_cm_hot_low (the latter fails and stands in
       signoff/pending)
   * - F4
     - The delay bench loaded OUT with one flip-flop D pin and 6 fF, about
       half the circuit's load.
     - moderate
     - OUT drives the three gates of the synthesised logic that read it and
       12 fF of wire.
     - delay
   * - F5
     - The offset bench drove the tap through 2 kOhm, so latch kickback on
       the 20 kOhm tap was not seen.
     - moderate
     - The search drives the tap through 20 kOhm of res_high_po and C_f.
     - offset, offset_hot_tap
   * - F6
     - Near a zero input both set-reset inputs fell together (10 decisions
       at ss_cold, 29 at ff, 125 C, 1.62 V on a 2 mV ramp); OUT glitched and
       one edge came 3.13 ns after the clock.
     - serious
     - The set-reset latch takes a side as high or low only past separated
       switching points, so it waits for the StrongARM outputs to separate.
       On the drawn comparator the high detectors' PMOS went from 2 to 3 um,
       after one glitch at ff, 125 C, 1.62 V in the .ci/run of f5d2011.
     - decision_glitches, decision_glitches_hot_low, decision_slack
   * - F7
     - At ss_cold and VBAT 4.242 V, TAP3 was 7.3 mV short of its static
       level 85 ns after CAL fell, 0.6% of the 1% trip band.
     - moderate
     - No input capacitors, 8 um gate PMOS and CALB-driven dummies that give
       the channel charge back; 2.8 mV short at ss_cold on the schematic.
       With the drawn comparator it is 6.0 mV again, because the extracted
       wiring adds charge on the input nodes, so the row stands in
       signoff/pending.
     - tap_recovery (at most 4.5 mV, half the band), handover
   * - F8
     - Preamp loads and bias resistors (w = 1 um) and divider units
       (w = 4 um) at res_high_po widths that the kit's generators cannot
       draw.
     - serious
     - Loads 0.69 um, bias units 1.41 um, divider unit 2.85 um.
     - LVS of the drawn turc_comp; startup, delay, noise and trim rows
   * - F9
     - make run did not show the ratio at each VBAT level; no pin table;
       doc/bias.md contradicted turc_clkbuf.spice; doc figures named no run.
     - ease of use
     - make run prints the table and names the waveform file; the README has
       the pins; the clock buffer has its own bench and row.
     - clock_edge; README
   * - F10
     - With the drawn comparator at ss_cold, the comparator given +7 mV
       calibrated to code 7 where 8 is right (own_offsets 1.76 mV, .ci/run
       of commit f5d2011). Bit 3's trial moves the code by eight steps and
       the trim DAC, about 50 kOhm from VREF at the low codes, had not
       settled in the two cycles the search waited.
     - moderate
     - Bit 4, tried at the held code, votes at once, and bit 3 waits four
       cycles; 45 cycles in all as before. own_offsets 0.725 mV at every
       corner in the .ci/run of commit 137e2f8.
     - own_offsets; tests/logic comparator model, which needs four edges
       after a change of eight codes, so test_search fails the old wait

Review of the drawn core
------------------------

The drawn comparator, the model and the logic bench were reviewed on landed
commit 5c0a5db by reading the netlists, the layout script and the benches, by
short runs around the extracted comparator, and by cases outside CI. R3 and
R4 (the model's delay fit and the logic bench's parameters) were built with
hysteresis control, which is judged on both.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Offset row on a held-out set of 20 seeds at ss_cold: 2.04 mV, one die
       two codes off, and every ss_cold residual of the form 8 uV times
       (2^n - 1). The extracted comparator did not resolve about 1 mV within
       the high phase, the buffer kept its last value, and both the trim
       search and the offset search counted it as a fresh decision. At ss,
       125 C, 1.62 V the calibration landed 1.5 codes low with no mismatch.
     - serious
     - The latch stalled with both outputs near 0.74 V at ss_cold, where the
       standard PMOS cross pair sat in weak inversion (0.76 ns an e-fold).
       Its PMOS are now LVT, about 90 ps an e-fold. The offset bench counts
       every vote and trial whose latch outputs were less than VDD/2 apart at
       the clock's fall and prints no residual after one, and it starts from
       an initial state instead of ngspice's transient fallback. With the
       latch resolving, a held-out draw still ended a code low at ss, 125 C,
       1.62 V (worst 2.09 mV), from the slow edges of the trim DAC's
       complement lines; their inverters are now four times wider (worst
       1.02 mV on the same seeds).
     - unresolved_band and unresolved_band_hot_low (delay bench, at most
       0.1 mV); offset_unresolved and offset_unresolved_hot_low (no unresolved
       vote or trial in 20 seeds); offset_hot_low; a third seed draw outside
       CI (doc/comparator.md)
   * - R2
     - Extracted delay 1.95 ns at ss_cold and 2.17 ns at ss, 125 C, 1.62 V
       against 0.83 ns on the schematic, most of it in the wiring of the
       buffer (0.81 ns) and of the latch outputs (0.39 ns).
     - serious
     - Buffer gates and output inverter doubled with a 3 um QB pull-up, the
       buffer drawn in metal1 standing on the latch outputs, the latch's PMOS
       cross pair LVT (R1), one Magic cell a block placed close together,
       and a PMOS bleed that keeps the preamp output common mode above 1.1 V
       at 125 C and 1.62 V.
     - delay and delay_stretch (turc_comp.toml and turc.toml);
       delay_hot_low and delay_hot_low_stretch at ss, 125 C, 1.62 V;
       preamp_cm_hot_low
   * - R5
     - The delay bench stepped VREF at the clock's fall, so the polarities
       saw 5 mV plus and minus 0.6 mV, and took 5 mV from zero difference
       instead of the trip point (2.06 ns at a true 5 mV at ss_cold).
     - moderate
     - The bench first finds the comparator's own trip point at code 16 by
       bisection, then holds 5 mV either side of it, static, from its own
       operating point. A reference step in the middle of the reset phase did
       not settle at the preamp inputs (about 1 ns) before the next edge, so
       each polarity starts with the buffer holding the other decision.
     - delay (prints trip_mv and the band beside the delays)
   * - R6
     - tap_recovery was sampled 1.3 ns after a clock edge, inside that edge's
       kickback dip. The preamp common mode at 125 C and 1.62 V had three
       attempts that all kept the constant-gm tail.
     - moderate
     - tap_recovery is read as CK3 starts the rise whose decision the
       register loads first (17th edge after CAL falls), with the limit
       unchanged. The preamp has a PMOS bleed, seven 2/1 LVT units a side
       mirrored from IB, and 0.69/18.6 loads.
     - tap_recovery; preamp_cm_hot_low, preamp_gain, preamp_pole
   * - R7
     - 34 estimated wire capacitors sat inside turc, turc_bias and
       turc_clkbuf, where an integrator's LVS meets them and an extraction
       counts them twice.
     - moderate
     - Moved into benches/turc_harness.spice and the benches that place the
       bias or the clock buffer alone, on the flattened node names.
     - no capacitor line in circuits/ (the before-stop check of the
       repository); every bench's figures unchanged at tt on the schematic
   * - R8
     - A missing kit ended in "No import routine for sky130 library cell";
       make run redrew a layout whose use was not stated; README and
       datasheet disagreed on RST_N; no section on placing TURC in a chip;
       layout/turc_comp.tcl was 945 lines drawn flat.
     - ease of use
     - make setup checks PDK_ROOT for sky130A; the README says that make run
       simulates the extraction of the drawn comparator; one RST_N rule in
       both; a README section on placing TURC; one Magic script and cell a
       block with shared drawing procedures.
     - make setup; LVS of turc_comp (signoff/turc_comp.toml)
   * - R3
     - model_delay was judged at 5 mV, one of the overdrives the delay law
       was fitted to, so its figure was the fit's residual. The model
       resolved every decision (3.0 ns at 1 mV, past the 2.53 ns high
       phase) while the transistors missed both 1 mV decisions at ss_cold.
     - serious
     - The law is fitted at 1, 2, 10 and 50 mV and judged at 0.2, 0.5, 5 and
       20 mV. Both decks take each overdrive from the comparator's own trip
       point, found by bisection, and each decision of the transistor deck is
       its own static transient. A model decision whose latch would not
       separate by VDD/2 before the clock falls is dropped and the buffer
       keeps its last value.
     - model_delay (5 mV, not fitted); model_delay_unfitted (largest error
       over the judged overdrives); model_missed (missed decisions of the
       model against the transistors, per overdrive); tests of the fit in
       tests/scripts.test
   * - R4
     - The logic bench ran the model on typed-in defaults (tap lags 15 to
       17.5 ns against 24.5 to 41.5 ns fitted), and with ss_cold's fitted
       parameters 3 of its 16 cases failed. The model applied a new trim code
       at once, so it passed a search in which bit 3 waits two edges, which
       the extracted comparator failed.
     - serious
     - The model bench measures the trim DAC's settling on the extracted
       comparator and the model applies every code change with that time
       constant. `make model-params` writes each corner's parameters into
       model/params, and the logic bench runs once for each of tt, ss_cold
       and ff_hot with them. Its failing cases stay in, listed with their
       cause in tests/cases/logic_bench_misses.txt. With the settling in
       the model, bit 2's two-edge wait left half a step unsettled at its
       second vote at ss_cold (1.39 % of comparators beyond 1 mV), so bit 2
       now waits three edges and calibration takes 46 cycles (0.70 %).
     - logic_bench (failures outside the list, three corners); calibration
       (46 cycles); model-stats (doc/model.md, Calibration statistics);
       model_param_drift (the bench's fresh fit against the committed file,
       at most 10 %); make test-model (bit 3 waiting two edges leaves codes
       off in the model at ss_cold, the product schedule does not)

Review of the plan for the fourth ratio and hysteresis control
--------------------------------------------------------------

The plan for the fourth threshold and hysteresis control was reviewed by
reading and arithmetic against the landed design. H2 was built first, because
it changes the drawn comparator that the later work reuses, and H1 and H3 to
H5 came with hysteresis control. The parts of H3 and H5 that concern the
fourth comparator (its power, TAP4's recovery and the handover start above
4.95 V) come with the fourth ratio, which stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H2
     - Four trim strings as drawn would draw 4.28 uA from VREF at ff, 125 C
       and 1.62 V against the vref_load row's 4 uA.
     - serious
     - Every string unit is 1.4 um long instead of 1.15 um (12% more
       resistance) and the bottom resistors 77.37 um instead of 69.11 um, so
       the step is unchanged and each string draws about 12% less. The trim
       DAC is redrawn with them.
     - vref_load (three strings today); trim_step and trim_range; early_reset
       and own_offsets for the slower settling of the string
   * - H1
     - The decision of edge n loads ABOVE on edge n+1, while the latch decides
       on that edge with the old code, and the trim DAC settles about half a
       code change a cycle at ss_cold. With the tap near the centre, the code
       swings by about 2.2 steps at h = 6 and the decisions keep alternating.
     - serious
     - With a shift applied, the two decisions after a change of ABOVEk are
       not loaded. A first crossing is not delayed and a reversal waits two
       edges.
     - hysteresis_hold_centre and hysteresis_hold_rise (the tap held at the
       threshold and at the rising trip point under a ripple of a quarter of
       the width for 200 decisions, every corner); logic bench cases
       hyst_raised_at_centre and hyst_done_at_trip at each corner's fitted
       parameters; tests/logic/test_hysteresis.sv (reversal at h, reversal
       inside the pause); the planted sign fault hysteresis_sign
   * - H3
     - The fourth comparator costs about 0.38 mW, which brings the power at
       tt to about 2.0 mW with the hysteresis flops, against the binding
       2 mW.
     - serious
     - The search state (counter, votes, codes, CAL and CAL_DONE) runs from a
       sky130_fd_sc_hd__dlclkp_1 that closes 32 edges after CAL_DONE, and the
       HYST setting and each comparator's effective code have a gate of
       their own that opens only when they change. The power bench measures
       steady operation, after the search clock has stopped.
     - power (window 35 to 55 cycles after CAL_DONE); tests/logic/test_gating.sv
       (no clock pulses while static, the search clock stops and restarts on
       reset and loss of BIAS_OK); flow_setup, flow_hold and flow_route with
       the gates
   * - H4
     - The two HYST bits pass independent synchronisers, so a change from 01
       to 10 can read 00 for one edge and drop a held ABOVE.
     - moderate
     - The synchronised HYST is taken only after it has read the same on two
       consecutive edges.
     - logic bench case hyst_bits_one_edge_apart; tests/logic/test_hysteresis.sv
       (bits changing one edge apart, a setting applied only after two equal
       edges)
   * - H5
     - TAP3 is still short of its level at the first decisions after
       CAL_DONE (tap_recovery), and with h = 6 a low first decision would
       hold R32 for good.
     - serious
     - The shift stays 0 for 32 edges after CAL_DONE, so the first decisions
       follow the centre trip point.
     - tests/logic/test_hysteresis.sv (h held for 32 edges after CAL_DONE, h
       zero in calibration); logic bench cases hyst_done_at_trip and
       hyst_in_calibration; the hysteresis benches, which apply the ramp and
       the ripple only once the shift has applied
