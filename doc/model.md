# TURC behavioural model

The behavioural model is TURC in real-number SystemVerilog, so Icarus can run what the transistor benches cannot afford: ten thousand calibrations a corner and sweeps of VBAT that last milliseconds. The divider and the three comparators are models whose parameters are fitted to transistor runs at each corner. The logic around them is the product's turc_logic, unchanged, so the calibration and the ratio outputs are the real ones.

| file | module | what it models |
|---|---|---|
| model/turc_divider.sv | `turc_divider` | res_high_po divider from VBAT with the filter capacitor on each tap |
| model/turc_comp.sv | `turc_comp #(INDEX)` | input switch, preamp with trim DAC, StrongARM latch and output buffer |
| model/turc.sv | `turc` | the top: divider, comp1 to comp3 and `control` (turc_logic) |

## Equations

Each tap follows its share of VBAT through a first-order lag. The divider updates every 0.25 ns with the exact solution for an input that moves linearly over the step, so under a ramp a tap lags by exactly its time constant.

tap_k(t) settles to ratio_k × VBAT with time constant lag_k

On every rising clock edge a comparator takes the input-referred difference

v = (CAL ? 0 : TAP − VREF) + comp_offset + offset_v − trim_step × (trim − 16) − (CAL ? 0 : half_step) + noise × n

where n is a fresh standard normal draw and trim is the DAC's present value, which moves towards each new TRIM code as TRIM + (trim − TRIM) × exp(−t / trim_tau). The decision is the sign of v. The latch then regenerates for

t_regen = regen_tau × ln(1 + latch_swing / (preamp_gain × |v|))

and OUT follows after t_regen plus delay_rise or delay_fall. A decision whose latch outputs would not be VDD/2 apart by the clock's fall (capture plus t_regen, below) is dropped, and OUT keeps its value.

| plusarg | meaning | where it comes from |
|---|---|---|
| ratio1..3 | tap over VBAT | 0.9 V over each tap's threshold in the divider run, with the comparators loading it |
| lag1..3_ns | time constant of each tap | the same divider run |
| comp_offset_mv | systematic input offset | minus the null with CAL high, which is the preamp output at code 16 over the gain |
| trim_step_mv | trim step | end-to-end span of the nulls over 31 |
| half_step_mv | shift of the trim reference when CAL falls | null at code 16 with CAL low minus the null with CAL high |
| preamp_gain | small-signal gain at code 16 | DC run of the preamp |
| latch_swing_v, regen_tau_ns, delay_rise_ns, delay_fall_ns | delay law | fit to the transistor delays at 1, 2, 10 and 50 mV |
| capture_ns | intercept of the time at which the latch outputs come VDD/2 apart | latch separation times at the fitted overdrives |
| trim_tau_ns | time constant of a trim code change | slowest of four code steps on the extracted comparator |
| noise_mv | rms decision noise | schematic estimate of the noise bench |
| untrimmed_sigma_mv | sigma of the untrimmed offset | 20 mismatch seeds; the model does not read it, the statistics bench draws dice with it |
| offset1..3_mv | offset of this die | set by the testbench, or directly in `offset_v` |
| seed | noise sequence | set by the testbench |

## Fitting

The command bench `model` (scripts/model.tcl, run by `signoff sim` on the extracted comparator and the divider schematic) fits every parameter at one corner and writes model.plusargs into its run folder. We run it through `make model-params`, which covers tt, ss_cold and ff_hot and, at tt, the temperatures −40 and 125 C and the supplies 1.62 and 1.98 V (with `--at`, which carries the new `.temp` or `vdd` into the run's header).

The DC run finds the preamp null at each of the 32 codes with CAL low and the output with CAL high at code 16. The step is the span from code 0 to code 31 over 31, and the half step and the systematic offset follow from the CAL-high output as in the table. The same DC run is repeated with the kit's mismatch switched on for 20 seeds, and the sigma of the null at code 16 over those seeds is the untrimmed sigma. The noise is the input-referred rms of the noise bench. The divider run gives each tap's threshold and time constant, and the bench refuses a threshold more than 2 % from its design value.

The delay law t = t_dir + tau × ln(1 + u / v), with u the latch swing over the preamp gain, is fitted to the transistor delays in both directions. For every u on a log grid, tau and the two t_dir are a linear least-squares fit, and the u with the least error is kept. The overdrives, the judged points and the trim settling are described in the next section. The bench writes the transistor and model delays into delays.dat and the nulls at every code into nulls.dat.

## Delay law, missed decisions and trim settling

The delay law is fitted on some overdrives and judged on the others, the model drops the decisions that the transistor latch would not resolve in time, and a new trim code reaches the model's input with the time constant of the extracted trim DAC.

### Transistor decisions

benches/model_delay.sp holds the reference static in every transient, as the delay bench does. It first finds the trip point at code 16 by bisection to 2 uV. Each trial is a short transient from the operating point, read at the first clock fall, and an unresolved trial bounds a band whose edges are then bisected. The search runs twice, once with the latch outputs started so that the buffer holds OUT low and once high, because 2 ns after the start the two trips still differ: +0.21 and −0.21 mV at ss_cold. In a run by hand on a copy of the deck with the first edge 12 ns after the start, both lay near +0.26 mV at ss_cold. We did not probe which node holds the difference. Each decision is then one transient at its own side's trip plus or minus the overdrive, starting with OUT the other way, at 0.2, 0.5, 1, 2, 5, 10, 20 and 50 mV in both directions. For each decision the deck prints the delay from the clock edge to OUT and the time at which the latch outputs came VDD/2 apart, or "missed" when they were less than VDD/2 apart at the clock fall.

### Fit and judged points

The delay law is fitted at 1, 2, 10 and 50 mV only, and judged at 0.2, 0.5, 5 and 20 mV, so no judged figure is a residual of the fit. delay_error_pct compares the slower direction at 5 mV (model_delay row), and unfitted_error_pct is the largest error over every judged decision that both sides resolved (model_delay_unfitted row, at most 15 %). The model bench in Icarus finds the model's own trip by the same bisection with the noise off, and takes each decision at that trip plus or minus the overdrive, right after a decision of 50 mV the other way.

### Missed decisions

A decision is dropped when the latch outputs are not yet VDD/2 apart at the clock fall. We judge it there and not at OUT, because once the latch outputs are apart the buffer's set-reset stage has taken the decision and holds it through the reset, so OUT may still move after the fall. A latch reset before that point leaves the buffer at its last value. The model's capture time is

t_capture = capture + regen_tau × ln(1 + latch_swing / (preamp_gain × |v|))

with regen_tau and latch_swing from the delay law, and capture the mean intercept of the latch separation times at the fitted overdrives. A decision whose capture time outlasts the clock's high phase is dropped, and OUT keeps its value. The bench counts the missed decisions at each overdrive on both sides, and missed_difference adds up their differences (model_missed row, at most 0). The drawn comparator resolves every decision of the delay runs at all three corners, down to 0.2 mV, and the model drops none of them either.

### Trim settling

benches/model_trim.sp holds the latch in reset (clock low) with CAL high, as in the search, and steps the code through kit buffers from 16 to 24, back to 16, to 8 and back to 16, 60 ns apart. For each step the fraction of the change of PREP − PREN still to come is fitted with exp(−t / tau) through the moment of the change, over every sample with 50 % to 2 % left after the last one above 50 %. The slowest of the four steps gives trim_tau_ns. The 63 % time is printed as well, but not used, because the first nanoseconds hold a kick from the tree's switches (at ff_hot past the final value), and it is the slow tail after it that the votes see 10 to 30 ns after a change. At ss_cold the 16 to 24 step fits 7.45 ns, against a 63 % time of 8.8 ns, and the fit leaves 13 % and 3.5 % of the change at 15 and 25 ns, where the four transistor steps leave 8 to 15 % and 2.0 to 3.6 %. The model moves its trim value towards each new code as target + (present − target) × exp(−t / trim_tau), so a change during settling starts from the value of that moment.

The logic takes the majority of three votes, which for a code that settles one way is the middle one. Bit 3 votes 20, 25 and 30 ns after its change, bit 2 15, 20 and 25 ns after its own, and bits 1 and 0, which wait two edges, 10, 15 and 20 ns after theirs. `make test-model` calibrates the model with the committed ss_cold parameters and no noise, once with the logic as built and once with a patched copy in which bit 3 waits two edges (tests/model/test_trim_settling.sv, tests/cases/bit3_two_edges.patch). On 100 dice whose offsets lie 0.35 to 0.8 steps inside bit 3's boundaries, the product's search ends all 300 comparators on their best code, and the two-edge variant ends none of them there (worst residual 1.34 mV). On 100 dice spread over plus and minus 14 steps, the search with bit 2 waiting two edges left 54 of the 300 comparators a code off, with a worst residual of 1.03 mV and none beyond 2 mV, because bit 2's change of four codes was still half a step short at its second vote at ss_cold. Bit 2 now waits three edges (doc/logic.md, Sequence), and the same dice leave 44 comparators a code off, with a worst residual of 0.79 mV. The rest come from bits 1 and 0, whose changes are at most a quarter of a step short at the second vote, and such a code is the neighbour of a near tie. The offset rows of the drawn comparator showed residuals of up to about 1.1 mV before the change, which fits a code off at some seeds.

### Committed parameters

`make model-params` copies the plusargs of tt, ss_cold and ff_hot into model/params/CORNER.plusargs, behind two comment lines that name the target. The model bench reads the file of its own corner (the last element of its run folder) and prints param_drift_pct, the largest deviation of its fresh fit from the committed value over every parameter (model_param_drift row, at most 10 %). The deviation is relative, except for comp_offset_mv and half_step_mv. The systematic offset lies between a few tens of nanovolts and a few tenths of a microvolt, where a relative figure means nothing, and the half step is itself a fraction of the step, so both are taken over the committed trim step. A missing or garbled file at tt, ss_cold or ff_hot, or one with other parameters than the fit, prints no figure, and the row fails. The temperature and supply points of `make model-params` have no committed file and print no drift. `make model-params` itself judges its runs by every other row, since the drift row is what it renews.

| plusarg | meaning | where it comes from |
|---|---|---|
| capture_ns | intercept of the time at which the latch outputs come VDD/2 apart | latch separation times at the fitted overdrives, with the delay law's tau and swing |
| trim_tau_ns | time constant of a trim code change | slowest of the four steps of the trim transient |

### Figures

Runs of `signoff sim signoff/turc.toml model --corner CORNER --samples 0 --out build/h_model/...` on the extracted comparator, after `make model-params`, uncommitted working tree of 2026-12-25. Delays are at 5 mV in the slower direction.

| corner | delay, transistor / model (ns) | delay_error_pct | unfitted_error_pct | missed, transistor / model | trips from OUT low / high (mV) | model trip (mV) | capture_ns | trim_tau_ns | param_drift_pct |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.694 / 0.691 | 0.41 | 0.72 (20 mV fall) | 0 / 0 | +0.261 / −0.474 | 0.523 | 0.175 | 4.86 (16 to 8) | 0 |
| ss_cold | 0.929 / 0.929 | 0.025 | 0.96 (0.2 mV fall) | 0 / 0 | +0.210 / −0.206 | 0.527 | 0.174 | 7.45 (16 to 24) | 0 |
| ff_hot | 0.620 / 0.619 | 0.11 | 0.83 (0.2 mV rise) | 0 / 0 | +0.245 / −0.374 | 0.522 | 0.195 | 5.19 (16 to 8) | 0 |

No decision was missed at any overdrive on either side. The separation times lie 13 to 19 ps rms from the capture law at the fitted overdrives. The model's trip does not depend on how a run starts and sits at its DC half step, so the transistor trips of these runs lie 0.26 to 1.0 mV below it. A run takes 4.5 to 5.7 minutes of one core. The .ci/run of commit 87444b9 gave the same figures (model rows at tt, ss_cold and ff_hot: 0.41, 0.025 and 0.11 % at 5 mV; 0.72, 0.96 and 0.83 % unfitted; no missed decision; no drift), in 744 s of runs over the three corners.

## Limits

The model is only as good as the runs it is fitted to, and some behaviour is left out on purpose.

- The model judges a decision missed at the latch separation, with one capture law for both directions. The drawn comparator resolved every decision of the delay runs down to 0.2 mV at all three corners, so the drop rule has been checked against the transistors only where neither side drops anything.
- A dropped decision leaves OUT at its old value, and the logic reads that as a decision, as it does on the transistors.
- The trim DAC settles with one time constant, the slowest of four code steps, for every change. The transistors settle the smaller steps of bits 2 to 0 with a kick and a tail (Trim settling), so the model may be pessimistic for them.
- The model's own null search in the model bench finds the end codes from its decisions, and the trim range figure of the model_trim_cover row is taken from that search.
- The trim DAC is linear in the model. The nulls of the extracted comparator bow away from the straight line through the end codes by up to +0.18 and −0.19 mV at ss_cold (±0.12 mV at tt, ±0.07 mV at ff_hot), largest near codes 7 and 25, so the model's residuals are optimistic by up to that much for those codes.
- The noise is white and Gaussian, independent from edge to edge, and taken from a schematic estimate. There is no flicker noise and no kickback onto the taps.
- The divider is linear and first order. The charge the input switches share onto the taps when CAL falls is not modelled, so the model's taps recover at once and the logic's settling wait is never tested by the model.
- Every parameter is fixed within a run. A change of temperature or supply needs another set of plusargs, and the offset does not move with the tap's common mode.
- The die offsets of the statistics are drawn from a normal distribution with the sigma of 20 seeds, whose own uncertainty is about 16 %.

## Plots

The plots are drawn by `make datasheet-plots` (scripts/datasheet_plots.tcl with gnuplot) from the runs recorded below, and each one names the run in its title.

| plot | what it shows | source |
|---|---|---|
| ![delay](delay_overdrive.png) | delay from the clock edge to OUT against overdrive, both directions, three corners | extracted layout (points) and the model's law with the fitted parameters (lines), model-params |
| ![trip](trip_temperature.png) | trip error at the specification's ramp of 6 %/us against temperature at tt, 1.8 V | model, model-trip |
| ![residual](residual_histogram.png) | residual offset after calibration, three corners | model, model-stats |
| ![trim](trim_transfer.png) | null against trim code with CAL low | extracted layout (points, nulls.dat) and the model's equation (lines), model-params |
| ![layout](turc_comp_layout.png) | drawn comparator core | layout, `make layout-png` |

<!-- generated by make model-params through scripts/model_record.tcl: begin -->
## Fitted parameters

This section is written by `make model-params` (scripts/model_record.tcl), which replaces it on every run.

Run: `make model-params`, which runs `signoff sim signoff/turc.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/model_params`, then `--corner tt --at temp=-40,125` into build/model_params/temp and `--corner tt --at vdd=1.62,1.98` into build/model_params/vdd, commit e94ff59 plus uncommitted changes, 2026-12-25. The comparator is the layout extracted by Magic, the divider its schematic.

| point | temp (C) | VDD (V) | sigma (mV) | noise (mV rms) | systematic (mV) | step (mV) | half step (mV) | gain | swing (mV) | tau (ps) | rise (ps) | fall (ps) | fit rms (ps) | lags (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.80 | 2.468 | 0.294 | +0.0000 | 1.0250 | 0.5230 | 6.57 | 255.5 | 73 | 445 | 531 | 0.5 | 29.9 / 33.2 / 34.1 |
| ss_cold | -40 | 1.62 | 2.484 | 0.279 | +0.0001 | 1.0218 | 0.5266 | 6.11 | 119.1 | 107 | 621 | 759 | 1.7 | 35.7 / 39.9 / 41.5 |
| ff_hot | 125 | 1.98 | 2.469 | 0.323 | +0.0002 | 1.0223 | 0.5221 | 6.90 | 268.4 | 81 | 374 | 443 | 1.2 | 24.3 / 27.1 / 28.0 |
| tt_temp_-40.0 | -40 | 1.80 | 2.470 | 0.273 | +0.0000 | 1.0243 | 0.5270 | 6.26 | 180.6 | 68 | 422 | 509 | 1.2 | 29.4 / 32.7 / 33.7 |
| tt_temp_125.0 | 125 | 1.80 | 2.478 | 0.326 | +0.0004 | 1.0171 | 0.5208 | 6.87 | 273.6 | 91 | 481 | 569 | 1.7 | 30.6 / 34.2 / 36.6 |
| tt_vdd_1.62 | 27 | 1.62 | 2.468 | 0.298 | +0.0000 | 1.0248 | 0.5230 | 6.49 | 196.0 | 95 | 549 | 657 | 1.4 | 29.6 / 32.8 / 34.2 |
| tt_vdd_1.98 | 27 | 1.98 | 2.468 | 0.291 | +0.0000 | 1.0253 | 0.5230 | 6.64 | 409.5 | 62 | 370 | 444 | 1.3 | 30.1 / 33.5 / 34.4 |

The trim range is the smaller end of the model's nulls, once as its own delay bench measures them (the figure of the model_trim_cover row) and once from its equation with the fitted parameters.

| point | delay at 5 mV, transistor (ns) | model (ns) | trim range, model bench (mV) | from the equation (mV) | range over sigma | taps (V) |
|---|---|---|---|---|---|---|
| tt | 0.694 | 0.691 | 15.877 | 15.877 | 6.43 | 2.7000 / 3.3000 / 4.2000 |
| ss_cold | 0.929 | 0.929 | 15.822 | 15.822 | 6.37 | 2.7000 / 3.3000 / 4.2000 |
| ff_hot | 0.620 | 0.619 | 15.835 | 15.835 | 6.41 | 2.7000 / 3.3000 / 4.2001 |
| tt_temp_-40.0 | 0.644 | 0.639 | 15.862 | 15.862 | 6.42 | 2.7000 / 3.3000 / 4.2000 |
| tt_temp_125.0 | 0.771 | 0.770 | 15.754 | 15.754 | 6.36 | 2.7000 / 3.3000 / 4.2001 |
| tt_vdd_1.62 | 0.844 | 0.843 | 15.873 | 15.873 | 6.43 | 2.7000 / 3.3000 / 4.2000 |
| tt_vdd_1.98 | 0.606 | 0.604 | 15.882 | 15.882 | 6.43 | 2.7000 / 3.3000 / 4.2000 |

<!-- generated by make model-params through scripts/model_record.tcl: end -->

<!-- generated by make model-trip through scripts/model_record.tcl: begin -->
## Trip points under a ramp

This section is written by `make model-trip` (scripts/model_record.tcl), which replaces it on every run.

Run: `make model-trip`, which runs for each point of model-params and for HYST = 0 and 3 `vvp -n build/model_trip/model_trip.vvp` with the point's model.plusargs and `+point=POINT +repeats=5 +hyst=HYST +table=build/model_trip/POINT_hystHYST.dat`, commit df29f59, 2026-12-25.

The model is calibrated once per point with no die offset, so only the fitted systematic offset and the decision noise act. VBAT is then parked 3 % of the threshold away on the side where the ABOVE bit must be settled, held for 60 clock periods, and ramped through the threshold. The trip point is VBAT at the first change of that threshold's ABOVE bit during the ramp, which stops there. A ramp that gets 5 % past the threshold without a change, or an ABOVE bit on the wrong side before the ramp, is a miss. Each case runs 5 times and the table gives the mean error with the smallest and largest, in % of the nominal threshold (2.7, 3.3, 4.2 V). At HYST = 3 the design trip points are +0.68 % rising and -0.68 % falling (6 steps of 0.113 %), which the errors include.

### HYST = 0

Errors range from -2.670 % to +2.670 %, with 0 misses. By ramp rate over every point, threshold and direction:

| ramp (%/us) | smallest error (%) | largest error (%) |
|---|---|---|
| 0.6 | +0.003 | +0.114 |
| 6.0 | -0.267 | +0.387 |
| 60.0 | -2.670 | +2.670 |

| point | temp (C) | VDD (V) | threshold (V) | ramp | 0.6 %/us | 6 %/us | 60 %/us |
|---|---|---|---|---|---|---|---|
| tt | 27 | 1.80 | 2.7 | rise | +0.046 (+0.009 to +0.069) | +0.261 (+0.237 to +0.297) | +2.070 (+2.070 to +2.070) |
| tt | 27 | 1.80 | 2.7 | fall | +0.077 (+0.054 to +0.102) | -0.153 (-0.177 to -0.087) | -2.070 (-2.070 to -2.070) |
| tt | 27 | 1.80 | 3.3 | rise | +0.052 (+0.039 to +0.066) | +0.309 (+0.267 to +0.357) | +2.370 (+2.370 to +2.370) |
| tt | 27 | 1.80 | 3.3 | fall | +0.074 (+0.060 to +0.096) | -0.159 (-0.177 to -0.117) | -2.070 (-2.070 to -2.070) |
| tt | 27 | 1.80 | 4.2 | rise | +0.054 (+0.048 to +0.066) | +0.309 (+0.297 to +0.357) | +2.370 (+2.370 to +2.370) |
| tt | 27 | 1.80 | 4.2 | fall | +0.077 (+0.069 to +0.090) | -0.195 (-0.207 to -0.177) | -2.310 (-2.370 to -2.070) |
| ss_cold | -40 | 1.62 | 2.7 | rise | +0.057 (+0.045 to +0.066) | +0.309 (+0.267 to +0.357) | +2.370 (+2.370 to +2.370) |
| ss_cold | -40 | 1.62 | 2.7 | fall | +0.073 (+0.033 to +0.090) | -0.207 (-0.237 to -0.177) | -2.370 (-2.370 to -2.370) |
| ss_cold | -40 | 1.62 | 3.3 | rise | +0.053 (+0.030 to +0.072) | +0.327 (+0.297 to +0.357) | +2.670 (+2.670 to +2.670) |
| ss_cold | -40 | 1.62 | 3.3 | fall | +0.069 (+0.045 to +0.084) | -0.231 (-0.267 to -0.207) | -2.370 (-2.370 to -2.370) |
| ss_cold | -40 | 1.62 | 4.2 | rise | +0.038 (+0.021 to +0.060) | +0.363 (+0.357 to +0.387) | +2.670 (+2.670 to +2.670) |
| ss_cold | -40 | 1.62 | 4.2 | fall | +0.063 (+0.054 to +0.072) | -0.231 (-0.267 to -0.207) | -2.670 (-2.670 to -2.670) |
| ff_hot | 125 | 1.98 | 2.7 | rise | +0.031 (+0.015 to +0.048) | +0.231 (+0.177 to +0.267) | +1.770 (+1.770 to +1.770) |
| ff_hot | 125 | 1.98 | 2.7 | fall | +0.091 (+0.084 to +0.108) | -0.111 (-0.117 to -0.087) | -1.770 (-1.770 to -1.770) |
| ff_hot | 125 | 1.98 | 3.3 | rise | +0.025 (+0.021 to +0.030) | +0.267 (+0.207 to +0.297) | +2.070 (+2.070 to +2.070) |
| ff_hot | 125 | 1.98 | 3.3 | fall | +0.081 (+0.066 to +0.102) | -0.129 (-0.147 to -0.087) | -1.830 (-2.070 to -1.770) |
| ff_hot | 125 | 1.98 | 4.2 | rise | +0.038 (+0.003 to +0.057) | +0.267 (+0.237 to +0.327) | +2.070 (+2.070 to +2.070) |
| ff_hot | 125 | 1.98 | 4.2 | fall | +0.097 (+0.075 to +0.114) | -0.129 (-0.207 to -0.087) | -2.010 (-2.070 to -1.770) |
| tt_temp_-40.0 | -40 | 1.80 | 2.7 | rise | +0.056 (+0.045 to +0.069) | +0.255 (+0.237 to +0.297) | +2.070 (+2.070 to +2.070) |
| tt_temp_-40.0 | -40 | 1.80 | 2.7 | fall | +0.072 (+0.033 to +0.090) | -0.165 (-0.177 to -0.117) | -2.070 (-2.070 to -2.070) |
| tt_temp_-40.0 | -40 | 1.80 | 3.3 | rise | +0.038 (+0.015 to +0.057) | +0.309 (+0.267 to +0.357) | +2.370 (+2.370 to +2.370) |
| tt_temp_-40.0 | -40 | 1.80 | 3.3 | fall | +0.075 (+0.066 to +0.084) | -0.159 (-0.177 to -0.117) | -2.070 (-2.070 to -2.070) |
| tt_temp_-40.0 | -40 | 1.80 | 4.2 | rise | +0.054 (+0.048 to +0.066) | +0.297 (+0.267 to +0.327) | +2.370 (+2.370 to +2.370) |
| tt_temp_-40.0 | -40 | 1.80 | 4.2 | fall | +0.068 (+0.051 to +0.081) | -0.159 (-0.207 to -0.087) | -2.190 (-2.370 to -2.070) |
| tt_temp_125.0 | 125 | 1.80 | 2.7 | rise | +0.031 (+0.015 to +0.048) | +0.273 (+0.237 to +0.327) | +2.070 (+2.070 to +2.070) |
| tt_temp_125.0 | 125 | 1.80 | 2.7 | fall | +0.082 (+0.063 to +0.087) | -0.141 (-0.177 to -0.087) | -2.070 (-2.070 to -2.070) |
| tt_temp_125.0 | 125 | 1.80 | 3.3 | rise | +0.045 (+0.024 to +0.057) | +0.297 (+0.267 to +0.327) | +2.370 (+2.370 to +2.370) |
| tt_temp_125.0 | 125 | 1.80 | 3.3 | fall | +0.076 (+0.057 to +0.093) | -0.153 (-0.207 to -0.117) | -2.250 (-2.370 to -2.070) |
| tt_temp_125.0 | 125 | 1.80 | 4.2 | rise | +0.031 (+0.003 to +0.072) | +0.303 (+0.297 to +0.327) | +2.370 (+2.370 to +2.370) |
| tt_temp_125.0 | 125 | 1.80 | 4.2 | fall | +0.074 (+0.057 to +0.084) | -0.195 (-0.237 to -0.147) | -2.370 (-2.370 to -2.370) |
| tt_vdd_1.62 | 27 | 1.62 | 2.7 | rise | +0.031 (+0.015 to +0.048) | +0.249 (+0.207 to +0.297) | +2.070 (+2.070 to +2.070) |
| tt_vdd_1.62 | 27 | 1.62 | 2.7 | fall | +0.082 (+0.063 to +0.087) | -0.141 (-0.177 to -0.087) | -2.070 (-2.070 to -2.070) |
| tt_vdd_1.62 | 27 | 1.62 | 3.3 | rise | +0.047 (+0.036 to +0.057) | +0.297 (+0.267 to +0.327) | +2.370 (+2.370 to +2.370) |
| tt_vdd_1.62 | 27 | 1.62 | 3.3 | fall | +0.072 (+0.042 to +0.090) | -0.183 (-0.207 to -0.177) | -2.070 (-2.070 to -2.070) |
| tt_vdd_1.62 | 27 | 1.62 | 4.2 | rise | +0.039 (+0.024 to +0.057) | +0.285 (+0.207 to +0.357) | +2.370 (+2.370 to +2.370) |
| tt_vdd_1.62 | 27 | 1.62 | 4.2 | fall | +0.076 (+0.060 to +0.093) | -0.189 (-0.207 to -0.147) | -2.190 (-2.370 to -2.070) |
| tt_vdd_1.98 | 27 | 1.98 | 2.7 | rise | +0.046 (+0.009 to +0.069) | +0.279 (+0.267 to +0.297) | +2.070 (+2.070 to +2.070) |
| tt_vdd_1.98 | 27 | 1.98 | 2.7 | fall | +0.077 (+0.054 to +0.102) | -0.165 (-0.207 to -0.117) | -2.070 (-2.070 to -2.070) |
| tt_vdd_1.98 | 27 | 1.98 | 3.3 | rise | +0.049 (+0.039 to +0.066) | +0.309 (+0.267 to +0.357) | +2.370 (+2.370 to +2.370) |
| tt_vdd_1.98 | 27 | 1.98 | 3.3 | fall | +0.074 (+0.060 to +0.096) | -0.177 (-0.207 to -0.147) | -2.130 (-2.370 to -2.070) |
| tt_vdd_1.98 | 27 | 1.98 | 4.2 | rise | +0.052 (+0.039 to +0.066) | +0.309 (+0.297 to +0.357) | +2.370 (+2.370 to +2.370) |
| tt_vdd_1.98 | 27 | 1.98 | 4.2 | fall | +0.077 (+0.069 to +0.090) | -0.195 (-0.207 to -0.177) | -2.310 (-2.370 to -2.070) |

Static trip points after the calibration, at the code found (VBAT at which the decision input is zero without noise):

| point | 2.7 V | 3.3 V | 4.2 V |
|---|---|---|---|
| tt | 2.7016 V (+0.058 %) | 3.3019 V (+0.058 %) | 4.2024 V (+0.058 %) |
| ss_cold | 2.7016 V (+0.059 %) | 3.3019 V (+0.058 %) | 4.2025 V (+0.059 %) |
| ff_hot | 2.7016 V (+0.060 %) | 3.3020 V (+0.059 %) | 4.2025 V (+0.059 %) |
| tt_temp_-40.0 | 2.7016 V (+0.059 %) | 3.3019 V (+0.058 %) | 4.2025 V (+0.059 %) |
| tt_temp_125.0 | 2.7016 V (+0.059 %) | 3.3020 V (+0.059 %) | 4.2025 V (+0.059 %) |
| tt_vdd_1.62 | 2.7016 V (+0.058 %) | 3.3019 V (+0.058 %) | 4.2024 V (+0.058 %) |
| tt_vdd_1.98 | 2.7016 V (+0.058 %) | 3.3019 V (+0.058 %) | 4.2024 V (+0.058 %) |
### HYST = 3

Errors range from -3.570 % to +3.570 %, with 0 misses. By ramp rate over every point, threshold and direction:

| ramp (%/us) | smallest error (%) | largest error (%) |
|---|---|---|
| 0.6 | -0.639 | +0.759 |
| 6.0 | -0.927 | +1.077 |
| 60.0 | -3.570 | +3.570 |

| point | temp (C) | VDD (V) | threshold (V) | ramp | 0.6 %/us | 6 %/us | 60 %/us |
|---|---|---|---|---|---|---|---|
| tt | 27 | 1.80 | 2.7 | rise | +0.734 (+0.723 to +0.744) | +0.921 (+0.897 to +0.957) | +2.970 (+2.970 to +2.970) |
| tt | 27 | 1.80 | 2.7 | fall | -0.609 (-0.615 to -0.603) | -0.849 (-0.867 to -0.837) | -2.670 (-2.670 to -2.670) |
| tt | 27 | 1.80 | 3.3 | rise | +0.720 (+0.702 to +0.747) | +0.975 (+0.927 to +1.017) | +3.030 (+2.970 to +3.270) |
| tt | 27 | 1.80 | 3.3 | fall | -0.591 (-0.618 to -0.573) | -0.879 (-0.897 to -0.867) | -2.970 (-2.970 to -2.970) |
| tt | 27 | 1.80 | 4.2 | rise | +0.732 (+0.714 to +0.747) | +0.969 (+0.927 to +0.987) | +3.090 (+2.970 to +3.270) |
| tt | 27 | 1.80 | 4.2 | fall | -0.615 (-0.639 to -0.576) | -0.861 (-0.897 to -0.837) | -2.970 (-2.970 to -2.970) |
| ss_cold | -40 | 1.62 | 2.7 | rise | +0.734 (+0.723 to +0.744) | +0.987 (+0.957 to +1.047) | +3.270 (+3.270 to +3.270) |
| ss_cold | -40 | 1.62 | 2.7 | fall | -0.609 (-0.615 to -0.603) | -0.861 (-0.897 to -0.837) | -3.030 (-3.270 to -2.970) |
| ss_cold | -40 | 1.62 | 3.3 | rise | +0.717 (+0.684 to +0.741) | +1.005 (+0.987 to +1.047) | +3.390 (+3.270 to +3.570) |
| ss_cold | -40 | 1.62 | 3.3 | fall | -0.606 (-0.624 to -0.573) | -0.879 (-0.927 to -0.867) | -3.270 (-3.270 to -3.270) |
| ss_cold | -40 | 1.62 | 4.2 | rise | +0.734 (+0.714 to +0.747) | +1.053 (+1.047 to +1.077) | +3.570 (+3.570 to +3.570) |
| ss_cold | -40 | 1.62 | 4.2 | fall | -0.609 (-0.624 to -0.576) | -0.903 (-0.927 to -0.897) | -3.330 (-3.570 to -3.270) |
| ff_hot | 125 | 1.98 | 2.7 | rise | +0.733 (+0.723 to +0.741) | +0.933 (+0.927 to +0.957) | +2.670 (+2.670 to +2.670) |
| ff_hot | 125 | 1.98 | 2.7 | fall | -0.607 (-0.621 to -0.594) | -0.789 (-0.837 to -0.747) | -2.550 (-2.670 to -2.370) |
| ff_hot | 125 | 1.98 | 3.3 | rise | +0.721 (+0.690 to +0.759) | +0.945 (+0.927 to +0.987) | +2.670 (+2.670 to +2.670) |
| ff_hot | 125 | 1.98 | 3.3 | fall | -0.593 (-0.639 to -0.570) | -0.801 (-0.837 to -0.777) | -2.670 (-2.670 to -2.670) |
| ff_hot | 125 | 1.98 | 4.2 | rise | +0.722 (+0.705 to +0.738) | +0.933 (+0.897 to +0.987) | +2.790 (+2.670 to +2.970) |
| ff_hot | 125 | 1.98 | 4.2 | fall | -0.585 (-0.609 to -0.552) | -0.831 (-0.867 to -0.777) | -2.670 (-2.670 to -2.670) |
| tt_temp_-40.0 | -40 | 1.80 | 2.7 | rise | +0.734 (+0.723 to +0.744) | +0.921 (+0.897 to +0.957) | +2.970 (+2.970 to +2.970) |
| tt_temp_-40.0 | -40 | 1.80 | 2.7 | fall | -0.609 (-0.615 to -0.603) | -0.849 (-0.867 to -0.837) | -2.670 (-2.670 to -2.670) |
| tt_temp_-40.0 | -40 | 1.80 | 3.3 | rise | +0.731 (+0.720 to +0.741) | +0.957 (+0.927 to +0.987) | +2.970 (+2.970 to +2.970) |
| tt_temp_-40.0 | -40 | 1.80 | 3.3 | fall | -0.606 (-0.624 to -0.573) | -0.879 (-0.927 to -0.837) | -2.970 (-2.970 to -2.970) |
| tt_temp_-40.0 | -40 | 1.80 | 4.2 | rise | +0.737 (+0.726 to +0.750) | +0.981 (+0.927 to +1.017) | +3.030 (+2.970 to +3.270) |
| tt_temp_-40.0 | -40 | 1.80 | 4.2 | fall | -0.618 (-0.624 to -0.609) | -0.855 (-0.927 to -0.837) | -2.970 (-2.970 to -2.970) |
| tt_temp_125.0 | 125 | 1.80 | 2.7 | rise | +0.733 (+0.723 to +0.741) | +0.951 (+0.897 to +1.017) | +2.970 (+2.970 to +2.970) |
| tt_temp_125.0 | 125 | 1.80 | 2.7 | fall | -0.607 (-0.621 to -0.594) | -0.849 (-0.867 to -0.837) | -2.790 (-2.970 to -2.670) |
| tt_temp_125.0 | 125 | 1.80 | 3.3 | rise | +0.708 (+0.690 to +0.738) | +0.993 (+0.957 to +1.017) | +3.090 (+2.970 to +3.270) |
| tt_temp_125.0 | 125 | 1.80 | 3.3 | fall | -0.593 (-0.639 to -0.570) | -0.867 (-0.927 to -0.837) | -2.970 (-2.970 to -2.970) |
| tt_temp_125.0 | 125 | 1.80 | 4.2 | rise | +0.728 (+0.708 to +0.744) | +1.005 (+0.957 to +1.017) | +3.270 (+3.270 to +3.270) |
| tt_temp_125.0 | 125 | 1.80 | 4.2 | fall | -0.582 (-0.600 to -0.561) | -0.867 (-0.897 to -0.837) | -3.030 (-3.270 to -2.970) |
| tt_vdd_1.62 | 27 | 1.62 | 2.7 | rise | +0.734 (+0.723 to +0.744) | +0.921 (+0.897 to +0.957) | +2.970 (+2.970 to +2.970) |
| tt_vdd_1.62 | 27 | 1.62 | 2.7 | fall | -0.609 (-0.615 to -0.603) | -0.849 (-0.867 to -0.837) | -2.670 (-2.670 to -2.670) |
| tt_vdd_1.62 | 27 | 1.62 | 3.3 | rise | +0.720 (+0.702 to +0.747) | +0.975 (+0.927 to +1.017) | +2.970 (+2.970 to +2.970) |
| tt_vdd_1.62 | 27 | 1.62 | 3.3 | fall | -0.591 (-0.618 to -0.573) | -0.879 (-0.897 to -0.867) | -2.970 (-2.970 to -2.970) |
| tt_vdd_1.62 | 27 | 1.62 | 4.2 | rise | +0.726 (+0.714 to +0.747) | +0.981 (+0.927 to +1.017) | +3.090 (+2.970 to +3.270) |
| tt_vdd_1.62 | 27 | 1.62 | 4.2 | fall | -0.583 (-0.600 to -0.552) | -0.879 (-0.927 to -0.837) | -2.970 (-2.970 to -2.970) |
| tt_vdd_1.98 | 27 | 1.98 | 2.7 | rise | +0.734 (+0.723 to +0.744) | +0.969 (+0.927 to +0.987) | +2.970 (+2.970 to +2.970) |
| tt_vdd_1.98 | 27 | 1.98 | 2.7 | fall | -0.609 (-0.615 to -0.603) | -0.843 (-0.867 to -0.807) | -2.670 (-2.670 to -2.670) |
| tt_vdd_1.98 | 27 | 1.98 | 3.3 | rise | +0.727 (+0.705 to +0.741) | +0.957 (+0.927 to +1.017) | +2.970 (+2.970 to +2.970) |
| tt_vdd_1.98 | 27 | 1.98 | 3.3 | fall | -0.606 (-0.624 to -0.573) | -0.879 (-0.927 to -0.837) | -2.970 (-2.970 to -2.970) |
| tt_vdd_1.98 | 27 | 1.98 | 4.2 | rise | +0.722 (+0.705 to +0.732) | +0.999 (+0.957 to +1.017) | +3.150 (+2.970 to +3.270) |
| tt_vdd_1.98 | 27 | 1.98 | 4.2 | fall | -0.607 (-0.630 to -0.585) | -0.879 (-0.927 to -0.837) | -2.970 (-2.970 to -2.970) |

Static trip points after the calibration, at the code found (VBAT at which the decision input is zero without noise):

| point | 2.7 V | 3.3 V | 4.2 V |
|---|---|---|---|
| tt | 2.7016 V (+0.058 %) | 3.3019 V (+0.058 %) | 4.2024 V (+0.058 %) |
| ss_cold | 2.7016 V (+0.059 %) | 3.3019 V (+0.058 %) | 4.2025 V (+0.059 %) |
| ff_hot | 2.7016 V (+0.060 %) | 3.3020 V (+0.059 %) | 4.2025 V (+0.059 %) |
| tt_temp_-40.0 | 2.7016 V (+0.059 %) | 3.3019 V (+0.058 %) | 4.2025 V (+0.059 %) |
| tt_temp_125.0 | 2.7016 V (+0.059 %) | 3.3020 V (+0.059 %) | 4.2025 V (+0.059 %) |
| tt_vdd_1.62 | 2.7016 V (+0.058 %) | 3.3019 V (+0.058 %) | 4.2024 V (+0.058 %) |
| tt_vdd_1.98 | 2.7016 V (+0.058 %) | 3.3019 V (+0.058 %) | 4.2024 V (+0.058 %) |

<!-- generated by make model-trip through scripts/model_record.tcl: end -->

<!-- generated by make model-sweep through scripts/model_record.tcl: begin -->
## Ratio outputs over a full VBAT sweep

This section is written by `make model-sweep` (scripts/model_record.tcl), which replaces it on every run.

Run: `make model-sweep`, which runs `vvp -n build/model_sweep/model_sweep.vvp` with the model.plusargs of tt and `+seed=1 +rate_v_us=0.01 +hyst=HYST +ripple_pct=0.34 +ripple_ns=40 +ripple_seed=1 +changes=build/model_sweep/changes_hystHYST.dat` for HYST = 0 to 3, commit df29f59, 2026-12-25.

The model is calibrated with VBAT at 0 V. Under CAL the comparator inputs are shorted to VREF and the model ignores the taps, so this calibration is the same as at any other VBAT. VBAT then ramps to 5.5 V and back to 0 at 0.01 V/us (550 us each way), with no die offset. On top of the ramp VBAT carries a ripple that stands in for the converter's input current steps: a uniform draw within plus and minus 0.34 % of the ramp's level, new every 40 ns, from a fixed seed. 0.34 % is a quarter of the width at HYST = 3. The taps filter the ripple with their lag of about 35 ns.

| HYST | start at 0 V | at 5.5 V | back at 0 V | changes | skipped a ratio | to a state not one-hot | periods not one-hot | ratios seen |
|---|---|---|---|---|---|---|---|---|
| 0 | UV | R21 | UV | 218 | 0 | 0 | 0 of 220040 | 1111 |
| 1 | UV | R21 | UV | 8 | 0 | 0 | 0 of 220040 | 1111 |
| 2 | UV | R21 | UV | 6 | 0 | 0 | 0 of 220040 | 1111 |
| 3 | UV | R21 | UV | 6 | 0 | 0 | 0 of 220040 | 1111 |

Changes across each threshold, with the ramp's level (without the ripple) at the first and the last change. Without hysteresis the ripple and the noise make the outputs toggle while the tap is near the threshold, so these bound the band in which they did.

| HYST | threshold | ramp | changes | first at (V) | last at (V) | band (% of threshold) |
|---|---|---|---|---|---|---|
| 0 | 2.7 V | up | 33 | 2.6943 | 2.7047 | -0.211 to +0.176 |
| 0 | 2.7 V | down | 23 | 2.7067 | 2.6982 | +0.248 to -0.065 |
| 0 | 3.3 V | up | 35 | 3.2959 | 3.3095 | -0.123 to +0.288 |
| 0 | 3.3 V | down | 37 | 3.3117 | 3.2931 | +0.353 to -0.209 |
| 0 | 4.2 V | up | 59 | 4.1931 | 4.2131 | -0.163 to +0.312 |
| 0 | 4.2 V | down | 31 | 4.2116 | 4.1951 | +0.277 to -0.118 |
| 1 | 2.7 V | up | 1 | 2.7043 | 2.7043 | +0.161 to +0.161 |
| 1 | 2.7 V | down | 1 | 2.6977 | 2.6977 | -0.085 to -0.085 |
| 1 | 3.3 V | up | 1 | 3.3067 | 3.3067 | +0.203 to +0.203 |
| 1 | 3.3 V | down | 1 | 3.3005 | 3.3005 | +0.014 to +0.014 |
| 1 | 4.2 V | up | 1 | 4.2082 | 4.2082 | +0.196 to +0.196 |
| 1 | 4.2 V | down | 3 | 4.2024 | 4.1976 | +0.058 to -0.057 |
| 2 | 2.7 V | up | 1 | 2.7073 | 2.7073 | +0.272 to +0.272 |
| 2 | 2.7 V | down | 1 | 2.6926 | 2.6926 | -0.276 to -0.276 |
| 2 | 3.3 V | up | 1 | 3.3115 | 3.3115 | +0.350 to +0.350 |
| 2 | 3.3 V | down | 1 | 3.2925 | 3.2925 | -0.229 to -0.229 |
| 2 | 4.2 V | up | 1 | 4.2138 | 4.2138 | +0.330 to +0.330 |
| 2 | 4.2 V | down | 1 | 4.1927 | 4.1927 | -0.174 to -0.174 |
| 3 | 2.7 V | up | 1 | 2.7139 | 2.7139 | +0.514 to +0.514 |
| 3 | 2.7 V | down | 1 | 2.6856 | 2.6856 | -0.535 to -0.535 |
| 3 | 3.3 V | up | 1 | 3.3191 | 3.3191 | +0.578 to +0.578 |
| 3 | 3.3 V | down | 1 | 3.2860 | 3.2860 | -0.424 to -0.424 |
| 3 | 4.2 V | up | 1 | 4.2192 | 4.2192 | +0.458 to +0.458 |
| 3 | 4.2 V | down | 1 | 4.1821 | 4.1821 | -0.427 to -0.427 |

Every change at HYST = 3, with the ramp's level at the moment the outputs changed:

| time (ns) | level (V) | ramp | from | to | one-hot |
|---|---|---|---|---|---|
| 271642.51 | 2.71389 | up | UV | R43 | yes |
| 332162.51 | 3.31909 | up | R43 | R32 | yes |
| 422177.51 | 4.21924 | up | R32 | R21 | yes |
| 682147.51 | 4.18205 | down | R21 | R32 | yes |
| 771752.51 | 3.28600 | down | R32 | R43 | yes |
| 831797.51 | 2.68555 | down | R43 | UV | yes |

<!-- generated by make model-sweep through scripts/model_record.tcl: end -->

<!-- generated by make model-stats through scripts/model_record.tcl: begin -->
## Calibration statistics

This section is written by `make model-stats` (scripts/model_record.tcl), which replaces it on every run.

Run: `make model-stats`, which runs for each corner `vvp -n build/model_stats/model_stats.vvp` with the corner's model.plusargs and `+dice=10000 +die_seed=1 +seed=1 +histogram=build/model_stats/CORNER/noisy/histogram.dat +codes=build/model_stats/CORNER/noisy/codes.dat`, and once more with `+noise_mv=0` ahead of the plusargs into build/model_stats/CORNER/quiet, commit df29f59, 2026-12-25. Parameters from build/model_params (comparator from the extracted layout).

Every die draws three offsets from a normal distribution with the corner's untrimmed sigma and is calibrated through the model top, with the decision noise on and again with it off. The model's systematic offset acts in both. The residual is the decision input at the trip point with CAL low and no noise, from the die's offset and the code it ended at. A comparator is outside the trim range when the code that would centre its residual lies below 0 or above 31.

| corner | noise | dice | drawn sigma (mV) | residual mean (mV) | residual sigma (mV) | worst (mV) | beyond 1 mV | beyond 2 mV | comparators outside range | dice outside range | wrong CAL_DONE |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | on | 10000 | 2.465 | -0.0096 | 0.3655 | 1.289 | 0.21 % (63) | 0.000 % (0) | 0 | 0 | 0 |
| tt | off | 10000 | 2.465 | -0.0076 | 0.3029 | 0.616 | 0.00 % (0) | 0.000 % (0) | 0 | 0 | 0 |
| ss_cold | on | 10000 | 2.480 | -0.0152 | 0.4061 | 1.319 | 0.70 % (210) | 0.000 % (0) | 0 | 0 | 0 |
| ss_cold | off | 10000 | 2.480 | -0.0116 | 0.3505 | 0.808 | 0.00 % (0) | 0.000 % (0) | 0 | 0 | 0 |
| ff_hot | on | 10000 | 2.465 | -0.0118 | 0.3786 | 1.293 | 0.38 % (113) | 0.000 % (0) | 0 | 0 | 0 |
| ff_hot | off | 10000 | 2.465 | -0.0080 | 0.3051 | 0.636 | 0.00 % (0) | 0.000 % (0) | 0 | 0 | 0 |

Hysteresis from the calibrated codes, noise on. At HYST = 1 to 3 the logic runs a comparator at its code plus h below its trip point and minus h above it (h = 2, 4, 6 steps), clamped to 0 and 31, so the width is the difference of the two applied codes times the model's step. A comparator is clamped when either code reaches an end of the range, which narrows its width on one side. The first 100 dice of each run also check that the model's trim outputs at HYST = 3, 40 edges after CAL_DONE, are the codes this rule gives.

| corner | HYST | h (steps) | mean width (steps) | mean width (mV at the tap) | narrowest (steps) | comparators clamped | dice with one clamped | applied codes checked, wrong |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 2 | 4.000 | 4.10 | 4 | 0 (0.000 %) | 0 | 300, 0 |
| tt | 2 | 4 | 8.000 | 8.20 | 8 | 0 (0.000 %) | 0 | 300, 0 |
| tt | 3 | 6 | 12.000 | 12.30 | 12 | 0 (0.000 %) | 0 | 300, 0 |
| ss_cold | 1 | 2 | 4.000 | 4.09 | 4 | 0 (0.000 %) | 0 | 300, 0 |
| ss_cold | 2 | 4 | 8.000 | 8.17 | 8 | 0 (0.000 %) | 0 | 300, 0 |
| ss_cold | 3 | 6 | 12.000 | 12.26 | 12 | 0 (0.000 %) | 0 | 300, 0 |
| ff_hot | 1 | 2 | 4.000 | 4.09 | 4 | 0 (0.000 %) | 0 | 300, 0 |
| ff_hot | 2 | 4 | 8.000 | 8.18 | 8 | 0 (0.000 %) | 0 | 300, 0 |
| ff_hot | 3 | 6 | 12.000 | 12.27 | 12 | 0 (0.000 %) | 0 | 300, 0 |

Worst comparator of each corner, noise on:

- tt: die 8328 comparator 3, offset +2.837 mV, code 17 (ideal 18), residual +1.289 mV
- ss_cold: die 2396 comparator 3, offset +2.867 mV, code 17 (ideal 18), residual +1.319 mV
- ff_hot: die 8328 comparator 3, offset +2.837 mV, code 17 (ideal 18), residual +1.293 mV

Residual histogram with the noise on, comparators per 0.1 mV bin (all three comparators of every die):

| bin (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| -1.3 to -1.2 | 1 | 4 | 3 |
| -1.2 to -1.1 | 6 | 34 | 16 |
| -1.1 to -1.0 | 26 | 93 | 52 |
| -1.0 to -0.9 | 70 | 195 | 109 |
| -0.9 to -0.8 | 180 | 384 | 232 |
| -0.8 to -0.7 | 400 | 638 | 482 |
| -0.7 to -0.6 | 855 | 1019 | 899 |
| -0.6 to -0.5 | 1327 | 1397 | 1344 |
| -0.5 to -0.4 | 1850 | 1739 | 1842 |
| -0.4 to -0.3 | 2311 | 2108 | 2216 |
| -0.3 to -0.2 | 2588 | 2411 | 2551 |
| -0.2 to -0.1 | 2782 | 2671 | 2742 |
| -0.1 to +0.0 | 2854 | 2667 | 2789 |
| +0.0 to +0.1 | 2856 | 2743 | 2840 |
| +0.1 to +0.2 | 2718 | 2534 | 2664 |
| +0.2 to +0.3 | 2612 | 2373 | 2555 |
| +0.3 to +0.4 | 2292 | 2110 | 2221 |
| +0.4 to +0.5 | 1764 | 1639 | 1702 |
| +0.5 to +0.6 | 1212 | 1252 | 1230 |
| +0.6 to +0.7 | 704 | 898 | 757 |
| +0.7 to +0.8 | 367 | 553 | 426 |
| +0.8 to +0.9 | 144 | 304 | 197 |
| +0.9 to +1.0 | 51 | 155 | 89 |
| +1.0 to +1.1 | 21 | 59 | 33 |
| +1.1 to +1.2 | 5 | 12 | 5 |
| +1.2 to +1.3 | 4 | 6 | 4 |
| +1.3 to +1.4 | 0 | 2 | 0 |

Final codes, comparators per code (the three comparators added), with the noise on and off:

| code | tt | ss_cold | ff_hot | tt, quiet | ss_cold, quiet | ff_hot, quiet |
|---|---|---|---|---|---|---|
| 6 | 0 | 0 | 0 | 1 | 1 | 1 |
| 7 | 13 | 20 | 14 | 11 | 20 | 12 |
| 8 | 42 | 51 | 45 | 40 | 47 | 41 |
| 9 | 162 | 208 | 164 | 152 | 181 | 157 |
| 10 | 316 | 238 | 309 | 344 | 282 | 339 |
| 11 | 823 | 677 | 818 | 814 | 670 | 808 |
| 12 | 1979 | 2396 | 2035 | 1924 | 2352 | 1967 |
| 13 | 2401 | 1582 | 2289 | 2529 | 1692 | 2435 |
| 14 | 4245 | 4435 | 4272 | 4237 | 4430 | 4262 |
| 15 | 4982 | 5292 | 5001 | 4956 | 5303 | 4978 |
| 16 | 5168 | 5660 | 5206 | 5120 | 5551 | 5158 |
| 17 | 4294 | 4406 | 4324 | 4188 | 4369 | 4214 |
| 18 | 2282 | 1512 | 2172 | 2460 | 1624 | 2366 |
| 19 | 1939 | 2341 | 2002 | 1814 | 2262 | 1862 |
| 20 | 803 | 649 | 796 | 847 | 673 | 836 |
| 21 | 318 | 236 | 314 | 346 | 263 | 336 |
| 22 | 165 | 209 | 166 | 156 | 201 | 163 |
| 23 | 55 | 62 | 57 | 47 | 55 | 51 |
| 24 | 10 | 22 | 13 | 10 | 20 | 10 |
| 25 | 3 | 4 | 3 | 4 | 4 | 4 |

<!-- generated by make model-stats through scripts/model_record.tcl: end -->
