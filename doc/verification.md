# Verification

Every row of the specification and every row of our own is a [[spec]] entry in signoff/turc.toml, judged by `signoff run` at the three corners (tt, ss_cold, ff_hot). The decks are plain ngspice. The sign-off tool replaces their .lib and cell includes with its own models and cells, sets the corner, and runs the post script named in the bench entry, which reads the waveform that the deck wrote.

## Whole-circuit benches

These instantiate turc through benches/turc_harness.spice, which adds the source impedances (0.5 Ohm supply, 0.2 Ohm battery, 100 Ohm reference, 50 Ohm clock with 50 ps edges, 1 kOhm reset) and loads every output with a kit buffer input. The logic is either the RTL in Icarus through d_cosim (benches/turc_logic_cosim.spice, kit cells on every pin) or the synthesised netlist of kit cells at transistor level (build/logic/turc_logic.spice).

| bench | logic | stimulus | figure |
|---|---|---|---|
| function | RTL | VBAT at 2.5 V through calibration, then 3.0, 3.8, 4.8, 5.5 and 3.1 V, 150 ns each | errors: clock edges from the first one after CAL_DONE whose ratio or ABOVE outputs differ from VBAT, skipping 110 ns after each step |
| handover | RTL | VBAT held at 2.65 V or 4.3 V, so calibration ends near a threshold | errors, as above, every edge after CAL_DONE; tap3_shortfall_mv, TAP3 below its static level as CK3 starts the rise whose decision the register loads first, the 17th after CAL falls |
| trip | RTL | calibrated at 0.985 vth, then a ramp of 6% of vth per us, stopped once that threshold's ABOVE rises after CAL_DONE, or 0.45 us into the ramp (1.012 vth) | error_pct: VBAT at the first rise of ABOVE for that threshold, against vth |
| calibration | transistor | VBAT 3.7 V, RST_N released at 52.5 ns with the bias up | cycles: clock edges from the release to CAL_DONE, and the three codes |
| power | transistor | VBAT 3.7 V | total_mw: VDD power plus VBAT current times 3.7 V over 20 cycles from 35 cycles after CAL_DONE, once the search state's clock gate has closed |
| early_reset | RTL | 100 ns VDD ramp, RST_N released at the 1.62 V crossing, then pulled low again from the second to the twelfth falling clock edge after the first CAL_DONE; comparators given offsets of +7, -7 and +3 mV; the run stops 5 ns after the second CAL_DONE | code_difference between the two calibrations; worst_residual_mv, each comparator's offset plus its code's correction with the designed step |
| powerup | RTL | VBAT at 5.5 V and VREF at 0.9 V, VDD held at zero for 300 ns, then a 100 ns or 100 us ramp; reset released 2 us later | vdd_back_ua while VDD is held; errors after calibration |
| vrefload | none | VBAT at 5.5 V in operation, at 125 C and 1.62 V | vref_load_ua, tap_leak_na |

The offsets of the early_reset bench are given by raising the threshold of every main-pair device whose gate is on INP, on top of the corner's own shift. scripts/early_reset.tcl finds those devices in the netlist that the sign-off gives (schematic or extracted, where the devices carry other names) and writes the alter lines into the deck, so early_reset is a command bench. Crossed trim buses between two comparators then leave over 10 mV of residual, where the nominal wiring leaves under a step.

Every bench that instantiates turc_comp simulates the extraction of its layout (capacitance only), because signoff/turc.toml gives the cell its layout. `--schematic` on `signoff sim` runs the same bench on the schematic.

The whole-circuit benches print every 250 ps and run on KLU. Any XSPICE code model in a circuit makes ngspice lower its truncation-error factor trtol from 7 to 1 for the whole run, so the benches with d_cosim or bridges set `xtrtol=7` to give the analog part the default back. On the trip bench at tt this took the CPU time of the three runs from 885 s to 515 s with the trip points unchanged to 0.0001% (signoff sim of the trip bench at tt before and after, on the working tree of 2026-12-24 that became commit f5d2011, before the last layout edits). On four seeds of the offset bench at ss_cold it took 350 s to 231 s, with the same residual on three seeds and 0.128 mV less on the fourth. The noise bench sets the sparse solver again, since KLU has no noise analysis. The RTL's outputs in d_cosim come 300 ps after the clock, longer than any analog step, because an output inside a step that is later rejected puts ngspice behind Icarus.

## Block benches

| bench | circuit | figure |
|---|---|---|
| offset | one comparator with bias, clock buffer, kit cells and the RTL, the tap driven through 20 kOhm and C_f, 20 mismatch seeds a corner | residual_mv: after calibration, a 10-bit successive-approximation search on the input (16 uV steps, bit k held k + 3 cycles, since the tap follows the source with a 9 ns lag) finds where the decision changes; the search starts 2 cycles after CAL_DONE, or 16 when the tap was held away from VREF during CAL, and the run stops when it is done |
| delay | turc_comp with turc_clkbuf and turc_bias, code 16, 5 mV of overdrive of alternating sign | delay_ns, the worse polarity |
| noise | tap resistance and C_f, input switch, preamp with trim DAC, latch as load | input_mv_rms, output noise to 1 GHz over the low-frequency gain, with a stated latch estimate |
| trim | input switch, trim DAC, preamp, latch as load | step, range, monotonicity, half step, drift from -40 C to 125 C |
| startup | turc_bias on 100 ns and 100 us ramps | settle_us |
| clock | turc_clkbuf with three latches and the synthesised logic as loads | edge_ps, delays |
| preamp | preamp with trim DAC, latch and buffer as load | cm_v, gain, pole_mhz |
| decision | turc_comp with VREF falling 2 mV across the trip in 1 us | glitches, vote_slack_ns |
| held_code | the offset bench twice on one seed: calibrated at -40 C or 125 C, searched at the other with the code held | held_residual_mv |

The offset bench runs the product's turc_logic and the bench's search (benches/offset_bench.sv) in one Icarus run, because ngspice takes one Icarus instance a simulation.

## Hysteresis benches

With HYST at 3 each comparator runs 6 trim steps above its calibrated code while its ABOVE is low and 6 steps below while it is high. The rising trip point then sits at the threshold times 1.0068 and the falling one at 0.9932, and the design width is 12 steps of 1.02 mV at the tap (12.24 mV). Three benches check this, all at HYST = 3.

| bench | circuit | stimulus | figures |
|---|---|---|---|
| hysteresis | comparator 2 as in the offset bench, its tap driven through 20 kOhm and C_f, with the RTL and benches/hysteresis_bench.sv in one Icarus run and HYST driven at VDD levels through kit input cells | tap 10 mV below VREF through calibration and the 32 quiet edges, then at the rising trip point's design value (VREF + 6.12 mV) under the ripple for the 200 decisions after the shift applies, then at VREF + 12 mV, at VREF - 2 mV and down at 8 mV/us until ABOVE2 falls, and at VREF + 2 mV and up until it rises | rise_error_pct, fall_error_pct, width_error_pct, rise_hold_changes |
| hysteresis_centre | the same | tap at VREF, under the ripple for the 200 decisions after the shift applies | centre_changes |
| function_hysteresis | whole circuit through benches/turc_harness.spice, RTL through d_cosim, tt only | VBAT at 2.5 V until the shift has applied, then 2.7, 3.3, 4.2, 4.8, 4.2, 3.3 and 2.7 V, 150 ns each | errors |

The bench logic moves the tap source in steps of 40 uV from VREF, and the ramps move one step each clock cycle. A trip is read on the tap itself, 0.25 ns before the CK2 edge whose decision changed ABOVE2 and before the edge ahead of it, and taken midway between the two. The tap's lag behind the source and the two edges from a decision to ABOVE2 therefore do not enter the figure, and the reading is within half a ramp step (20 uV, 0.002% of the threshold). Both decisions must have resolved within their clock phase, or the bench prints no trip. The errors are in % of the threshold against 0.90612 V and 0.89388 V, and the width error is |width / 12.24 mV - 1|. A trip outside 2 to 12 mV from VREF on its side is not found and prints no figure, so its row fails. The two holds must each start as the shift applies, so they need a run each, and they are separate benches so that CI runs them side by side.

The ripple is added at the source. It takes a new value every 5.3 ns, +3.06 mV or -3.06 mV as the minimal standard generator (x = 16807 x mod 2^31 - 1, seed 11) lies above or below half its range, and is linear in between. Through the Thevenin resistance and C_f the tap sees less of it: the tap at the decisions spans 4.4 to 5.1 mV peak to peak. The hold window starts with the first decision made with the shifted code, and a change counts when it comes from one of the window's 200 decisions. At the rising trip point the tap comes from below, so one change is the expected answer.

In the whole-circuit bench, VBAT within half the shift (0.34%) of a threshold must keep the last ratio, VBAT more than half the shift beyond a trip point must give the plain ratio, and edges in between are skipped, as are those of the first 110 ns after a step. Each threshold is reached once from below and once from above, and is passed by far at every other level. `scripts/check.tcl ratio FILE 110 hysteresis` does this, and its visits show the hysteresis directly: VBAT 3.3 V selects R43 on the way up and R32 on the way down.

The figures below come from `signoff sim signoff/turc.toml BENCH --corner CORNER --samples 0 --out build/h_hyst/...` on the uncommitted working tree of 2026-12-25, turc_comp simulated from its extraction. CPU time is user plus system time of each run. The .ci/run of commit 87444b9, with bit 2 of the search waiting a third edge, gave the same trip points, widths and changes at every corner, and function_hysteresis again had no error (559 s).

| figure (row limit) | tt | ss_cold | ff_hot |
|---|---|---|---|
| rising trip at the tap, V | 0.90602 | 0.90648 | 0.90604 |
| rising trip error, % (1) | 0.0116 (low) | 0.0398 (high) | 0.0085 (low) |
| falling trip at the tap, V | 0.89354 | 0.89388 | 0.89366 |
| falling trip error, % (1) | 0.0381 (low) | 0.0001 (high) | 0.0246 (low) |
| width, mV | 12.479 | 12.598 | 12.385 |
| width error, % (15) | 1.954 | 2.925 | 1.186 |
| changes at the rising trip point (1) | 1 | 1 | 1 |
| changes at the threshold (1) | 0 | 0 | 0 |
| unresolved decisions | 0 | 0 | 0 |
| CPU time of hysteresis, s | 218 | 236 | 265 |
| CPU time of hysteresis_centre, s | 123 | 128 | 158 |

The function_hysteresis run at tt gave no error over 90 checked edges (168 skipped), in 661 s of CPU time. Its ratio outputs were UV at 2.5 and 2.7 V, R43 at 3.3 V, R32 at 4.2 V and R21 at 4.8 V on the way up, and R21 at 4.2 V, R32 at 3.3 V and R43 at 2.7 V on the way down.

The planted fault tests/faults/hysteresis_sign.patch gives the shift the wrong sign. Applied to a copy of the tree and rebuilt with `make -s benches`, the hysteresis_centre bench at tt counted 67 changes of ABOVE2 in its window (168 s of CPU time), so the hysteresis_hold_centre row failed.

tests/scripts.test runs the hysteresis checks on synthetic runs of an ideal hysteretic comparator with known trip points (7.01 mV above VREF and 5.49 mV below it, and an asymmetric pair), a reversed shift, changes on the first and last decisions of the window and just before it, an unresolved decision at a trip, and missing or garbled tables. The whole-circuit check is run on an ideal circuit with hysteresis, one without it and one with the shift reversed.

## Model, logic and flow benches

| bench | what it runs | figures |
|---|---|---|
| model | scripts/model.tcl: DC nulls of the extracted comparator at all 32 codes and for 20 mismatch seeds, its noise, its trip point and its delay at 0.2 to 50 mV about it in both directions, its trim settling, and the divider with the three comparators on its taps, then the fit at 1, 2, 10 and 50 mV and the model's own delay run in Icarus (doc/model.md) | delay_error_pct, unfitted_error_pct, missed_difference, param_drift_pct, trim_step_mv, range_sigma |
| logic | `make -s logic-bench`, turc_logic inside the model in Icarus, once with each of model/params/tt, ss_cold and ff_hot (doc/logic.md) | failures outside the listed misses of tests/cases/logic_bench_misses.txt |
| flow | flow/turc_logic.tcl, the stock OpenROAD flow at the slow and fast corners, no corner of its own (doc/logic.md) | setup_slack_ns, hold_slack_ns, violations |

The model bench runs at each corner of the sign-off, so the model row compares the model with the extracted comparator at the same corner. The bench fails on a tap threshold more than 2 % from its design value or a lag outside 0 to 100 ns, an incomplete set of nulls, a delay fit with fewer than six resolved points, no delay of both polarities at 5 mV, a missing or garbled model/params file for its corner, and any missing or unparsed figure. The records that are too long for CI (10,000 calibrations a corner, the trip points against ramp, temperature and supply, and the VBAT sweep) run on the model as make targets and are kept in doc/model.md.

## Planted faults

| fault | patch | must fail |
|---|---|---|
| bias_no_kick | tests/faults/bias_no_kick.patch | startup |
| layout_main_finger | tests/faults/layout_main_finger.patch | LVS of turc_comp |
| trim_tail_fingers | tests/faults/trim_tail_fingers.patch, three of the five trim-tail fingers drawn and netlisted | model_trim_step |
| logic_majority_twice | tests/faults/logic_majority_twice.patch, the majority reads the first vote twice | logic_bench |
| hysteresis_sign | tests/faults/hysteresis_sign.patch, the hysteresis shift with the wrong sign | hysteresis_hold_centre |

## Logic at transistor level

The trip and function rows run the logic as RTL through d_cosim, with kit cells on every pin. To see what that view leaves out, the trip bench was run once, outside CI, at ss_cold for the 3.3 V threshold with the synthesised logic as kit cells at transistor level (benches/trip_gates.sp, typed out from benches/trip.sp by scripts/trip_gates.tcl and checked by `make test-generated`; `make trip-gates` runs it), beside the same run of the CI deck (`signoff sim signoff/turc.toml trip --corner ss_cold --samples 0 --at vth=3.3`). Both ran on commit f5d2011 with the drawn comparator, on 2026-12-24.

| logic view | trip VBAT | error | run time |
|---|---|---|---|
| RTL through d_cosim (trip row) | 3.30838 V | 0.254 % | 156 s |
| synthesised cells at transistor level (trip_gates) | 3.30836 V | 0.253 % | 509 s |

The two agree to 20 uV of VBAT, well inside one clock cycle of the ramp (0.03% of VBAT), so the cosim view does not move the trip point.

## Checks and their tests

scripts/check.tcl reads the waveform tables and prints the figures of the whole-circuit benches. scripts/deck.tcl puts a bench deck behind the sign-off's header and netlist for the command benches (early_reset, held_code), and finds devices by the net on their gate. tests/scripts.test runs them on synthetic tables and small netlists with known answers: a wrong cycle counted once, a trip 0.5% high and one 1% low on its own output, crossed codes, the worst residual on either comparator, and missing, garbled or short inputs, which must fail. tests/bench/test_offset_search.sv runs the offset search against a comparator with a known trip point. tests/logic holds the tests of the logic.

## Crossings

Before the corners count as closed, each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges: ff at 125 C and 1.62 V with low R and C (ff_hot_low), ss at 125 C and 1.62 V (ss_hot), ss at -40 C and 1.62 V with low R and C (ss_lowrc), and ff at 125 C and 1.98 V with high R and C (ff_highrc). crossings/turc_crossings.toml adds them as corners to the sign-off configuration, and `make crossings` runs the startup, clock, delay, noise, trim and offset benches there. The figures below are from `make crossings JOBS=8` on the working tree of 2026-12-25 that holds commit 37699e9 with its documents, with turc_comp simulated from its extraction (2 minutes of wall time, 11 CPU-minutes). With `--samples 0` the offset bench ran only its hot-tap calibration row, at 125 C and 1.62 V at each crossing's process. The delay bench also ran its own rows at 125 C and 1.62 V at each crossing's process.

| figure (row limit) | ff_hot_low | ss_hot | ss_lowrc | ff_highrc |
|---|---|---|---|---|
| delay, ns (2.5, stretch 1.5) | 0.834 | 1.044 | 0.936 | 0.632 |
| delay at 125 C and 1.62 V, ns (2.5, stretch 1.5) | 0.834 | 1.044 | 1.048 | 0.831 |
| unresolved band, mV (0.1), also at 125 C and 1.62 V | 0 | 0 | 0 | 0 |
| noise, mV rms (0.6) | 0.328 | 0.329 | 0.281 | 0.322 |
| startup settle, us (2) | 0.580 | 0.632 | 0.698 | 0.527 |
| BIAS_OK after 1.62 V, us | 0.644 | 0.787 | 0.927 | 0.295 |
| trim step, mV (0.9 to 1.2) | 1.022 | 1.016 | 1.036 | 1.011 |
| trim range, mV (at least 14) | 15.81 | 15.70 | 16.02 | 15.63 |
| trim drift, mV (1) | 0.180 | 0.170 | 0.191 | 0.170 |
| trim, non-monotonic codes (0) | 0 | 0 | 0 | 0 |
| clock edge, ps (100) | 78.6 | 90.7 | 83.1 | 65.6 |
| offset after a hot-tap calibration, mV (2) | 0.872 | 0.904 | 0.856 | 0.920 |

Every row held at every crossing. The delay is longest at ss and 125 C with 1.62 V, where the preamp's bleed keeps the output common mode at 1.17 V (without the bleed it was 0.82 to 0.88 V there). The same crossings on the merged schematic design of commit 04d9233, before the comparator was drawn, gave a delay of 1.12 ns at ss_hot and hot-tap offsets of 0.25 to 0.46 mV. The repairs that were found at a crossing have rows of their own in CI: offset_hot_tap, preamp_cm_hot_low, decision_glitches_hot_low, vref_load and tap_leak at 125 C and 1.62 V.
