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

v = (CAL ? 0 : TAP − VREF) + comp_offset + offset_v − trim_step × (TRIM − 16) − (CAL ? 0 : half_step) + noise × n

where n is a fresh standard normal draw. The decision is the sign of v. The latch then regenerates for

t_regen = regen_tau × ln(1 + latch_swing / (preamp_gain × |v|))

and OUT follows after t_regen plus delay_rise or delay_fall. A decision whose regeneration alone is still running when the clock falls is dropped, and OUT keeps its value.

| plusarg | meaning | where it comes from |
|---|---|---|
| ratio1..3 | tap over VBAT | 0.9 V over each tap's threshold in the divider run, with the comparators loading it |
| lag1..3_ns | time constant of each tap | the same divider run |
| comp_offset_mv | systematic input offset | minus the null with CAL high, which is the preamp output at code 16 over the gain |
| trim_step_mv | trim step | end-to-end span of the nulls over 31 |
| half_step_mv | shift of the trim reference when CAL falls | null at code 16 with CAL low minus the null with CAL high |
| preamp_gain | small-signal gain at code 16 | DC run of the preamp |
| latch_swing_v, regen_tau_ns, delay_rise_ns, delay_fall_ns | delay law | fit to the transistor delays |
| noise_mv | rms decision noise | schematic estimate of the noise bench |
| untrimmed_sigma_mv | sigma of the untrimmed offset | 20 mismatch seeds; the model does not read it, the statistics bench draws dice with it |
| offset1..3_mv | offset of this die | set by the testbench, or directly in `offset_v` |
| seed | noise sequence | set by the testbench |

## Fitting

The command bench `model` (scripts/model.tcl, run by `signoff sim` on the extracted comparator and the divider schematic) fits every parameter at one corner and writes model.plusargs into its run folder. We run it through `make model-params`, which covers tt, ss_cold and ff_hot and, at tt, the temperatures −40 and 125 C and the supplies 1.62 and 1.98 V (with `--at`, which carries the new `.temp` or `vdd` into the run's header).

The DC run finds the preamp null at each of the 32 codes with CAL low and the output with CAL high at code 16. The step is the span from code 0 to code 31 over 31, and the half step and the systematic offset follow from the CAL-high output as in the table. The same DC run is repeated with the kit's mismatch switched on for 20 seeds, and the sigma of the null at code 16 over those seeds is the untrimmed sigma. The noise is the input-referred rms of the noise bench. The divider run gives each tap's threshold and time constant, and the bench refuses a threshold more than 2 % from its design value.

The delay law t = t_dir + tau × ln(1 + u / v), with u the latch swing over the preamp gain, is fitted to the transistor delays at overdrives of 1, 2, 5, 10, 20 and 50 mV in both directions. Each overdrive is measured once in each direction, each time right after a decision of the other sign. For every u on a log grid, tau and the two t_dir are a linear least-squares fit, and the u with the least error is kept. The bench then runs the model alone through the same inputs and compares its delay at 5 mV with the transistor's. It writes the two columns into delays.dat and the nulls at every code into nulls.dat.

## Limits

The model is only as good as the runs it is fitted to, and some behaviour is left out on purpose.

- The latch's resolution limit is coarser in the model than in the transistors. At ss_cold the extracted comparator missed the 1 mV decision in the falling direction within the clock's high phase of 2.53 ns, while the model resolved it in about 3.0 ns (1.49 ns of regeneration plus 1.52 ns of fall delay). The model drops a decision only when its regeneration alone outlasts the high phase, which at ss_cold happens below about 0.29 mV and at tt only below about 11 uV. A decision that lands after the clock has fallen is thus kept by the model and lost by the transistors.
- A dropped decision leaves OUT at its old value, and the logic reads that as a decision. Near the null this bends the trim search. With the decision noise off, the search at ss_cold leaves a residual sigma of 0.41 mV and a worst case of 0.82 mV, where tt and ff_hot give 0.30 mV and about half a step, as a rounding search should (see Calibration statistics). With the noise on, the noise mostly covers the effect, but the code histogram at ss_cold is still uneven. Because the transistor latch misses at larger overdrives than the model, the true effect at ss_cold is likely larger than the model shows.
- The same rule disturbs the model's own null search in the model bench. At ss_cold it finds the end codes at ±15.625 mV, where the model's equation gives −15.83 and +15.86 mV, and the trim range figure of the model_trim_cover row is taken from that search.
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

Run: `make model-params`, which runs `signoff sim signoff/turc.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/model_params`, then `--corner tt --at temp=-40,125` into build/model_params/temp and `--corner tt --at vdd=1.62,1.98` into build/model_params/vdd, commit 7851bc2, 2026-12-25. The comparator is the layout extracted by Magic, the divider its schematic.

| point | temp (C) | VDD (V) | sigma (mV) | noise (mV rms) | systematic (mV) | step (mV) | half step (mV) | gain | swing (mV) | tau (ps) | rise (ps) | fall (ps) | fit rms (ps) | lags (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.80 | 2.185 | 0.291 | +0.0000 | 1.0247 | 0.5229 | 6.79 | 34.8 | 409 | 678 | 981 | 8.3 | 30.0 / 33.2 / 34.8 |
| ss_cold | -40 | 1.62 | 2.189 | 0.277 | +0.0001 | 1.0222 | 0.5269 | 6.23 | 23.1 | 959 | 993 | 1522 | 25.2 | 35.8 / 39.9 / 41.5 |
| ff_hot | 125 | 1.98 | 2.202 | 0.318 | +0.0002 | 1.0207 | 0.5213 | 7.25 | 195.0 | 182 | 525 | 719 | 18.7 | 24.5 / 27.6 / 30.5 |
| tt_temp_-40.0 | -40 | 1.80 | 2.184 | 0.269 | +0.0000 | 1.0248 | 0.5274 | 6.49 | 19.6 | 537 | 633 | 977 | 29.4 | 29.5 / 32.8 / 33.7 |
| tt_temp_125.0 | 125 | 1.80 | 2.204 | 0.323 | +0.0004 | 1.0151 | 0.5198 | 7.05 | 75.5 | 322 | 768 | 1054 | 19.7 | 30.8 / 35.6 / 39.3 |
| tt_vdd_1.62 | 27 | 1.62 | 2.185 | 0.294 | +0.0000 | 1.0245 | 0.5229 | 6.68 | 19.7 | 752 | 885 | 1289 | 22.8 | 29.6 / 32.9 / 36.1 |
| tt_vdd_1.98 | 27 | 1.98 | 2.185 | 0.287 | +0.0000 | 1.0250 | 0.5229 | 6.90 | 70.6 | 243 | 555 | 805 | 12.5 | 30.2 / 33.5 / 34.4 |

The trim range is the smaller end of the model's nulls, once as its own delay bench measures them (the figure of the model_trim_cover row) and once from its equation with the fitted parameters.

| point | delay at 5 mV, transistor (ns) | model (ns) | trim range, model bench (mV) | from the equation (mV) | range over sigma | taps (V) |
|---|---|---|---|---|---|---|
| tt | 1.260 | 1.270 | 15.869 | 15.873 | 7.26 | 2.7000 / 3.3000 / 4.2000 |
| ss_cold | 2.058 | 2.055 | 15.625 | 15.828 | 7.14 | 2.7000 / 3.3000 / 4.2000 |
| ff_hot | 1.073 | 1.057 | 15.810 | 15.810 | 7.18 | 2.7000 / 3.3000 / 4.2001 |
| tt_temp_-40.0 | 1.220 | 1.231 | 15.845 | 15.869 | 7.26 | 2.7000 / 3.3000 / 4.2000 |
| tt_temp_125.0 | 1.406 | 1.423 | 15.723 | 15.722 | 7.13 | 2.7000 / 3.3000 / 4.2001 |
| tt_vdd_1.62 | 1.631 | 1.638 | 15.820 | 15.869 | 7.24 | 2.7000 / 3.3000 / 4.2000 |
| tt_vdd_1.98 | 1.069 | 1.075 | 15.877 | 15.877 | 7.27 | 2.7000 / 3.3000 / 4.2000 |

At ss_cold the transistor comparator missed 2 of the measured decisions in its delay run (1 mV fall, 1 mV rise), with a clock high phase of 2.53 ns. A decision right after a missed one counts as missed too, because it starts from the wrong OUT level. The model's own delay run missed 0.

<!-- generated by make model-params through scripts/model_record.tcl: end -->

<!-- generated by make model-trip through scripts/model_record.tcl: begin -->
## Trip points under a ramp

This section is written by `make model-trip` (scripts/model_record.tcl), which replaces it on every run.

Run: `make model-trip`, which runs for each point of model-params `vvp -n build/model_trip/model_trip.vvp` with the point's model.plusargs and `+point=POINT +repeats=5 +table=build/model_trip/POINT.dat`, commit 391058a, 2026-12-25.

The model is calibrated once per point with no die offset, so only the fitted systematic offset and the decision noise act. VBAT is then parked 3 % of the threshold away on the side where the ABOVE bit must be settled, held for 60 clock periods, and ramped through the threshold. The trip point is VBAT at the first change of that threshold's ABOVE bit during the ramp, which stops there. A ramp that gets 5 % past the threshold without a change, or an ABOVE bit on the wrong side before the ramp, is a miss. Each case runs 5 times and the table gives the mean error with the smallest and largest, in % of the nominal threshold (2.7, 3.3, 4.2 V).

Errors range from -2.670 % to +2.670 %, with 0 misses. By ramp rate over every point, threshold and direction:

| ramp (%/us) | smallest error (%) | largest error (%) |
|---|---|---|
| 0.6 | -0.081 | +0.117 |
| 6.0 | -0.327 | +0.417 |
| 60.0 | -2.670 | +2.670 |

| point | temp (C) | VDD (V) | threshold (V) | ramp | 0.6 %/us | 6 %/us | 60 %/us |
|---|---|---|---|---|---|---|---|
| tt | 27 | 1.80 | 2.7 | rise | +0.032 (+0.015 to +0.051) | +0.273 (+0.237 to +0.297) | +2.070 (+2.070 to +2.070) |
| tt | 27 | 1.80 | 2.7 | fall | +0.082 (+0.063 to +0.099) | -0.141 (-0.177 to -0.087) | -2.070 (-2.070 to -2.070) |
| tt | 27 | 1.80 | 3.3 | rise | +0.045 (+0.027 to +0.057) | +0.297 (+0.267 to +0.327) | +2.370 (+2.370 to +2.370) |
| tt | 27 | 1.80 | 3.3 | fall | +0.072 (+0.042 to +0.090) | -0.183 (-0.207 to -0.177) | -2.190 (-2.370 to -2.070) |
| tt | 27 | 1.80 | 4.2 | rise | +0.038 (+0.024 to +0.057) | +0.297 (+0.267 to +0.327) | +2.370 (+2.370 to +2.370) |
| tt | 27 | 1.80 | 4.2 | fall | +0.076 (+0.054 to +0.096) | -0.207 (-0.237 to -0.177) | -2.250 (-2.370 to -2.070) |
| ss_cold | -40 | 1.62 | 2.7 | rise | +0.091 (+0.054 to +0.117) | +0.369 (+0.327 to +0.417) | +2.370 (+2.370 to +2.370) |
| ss_cold | -40 | 1.62 | 2.7 | fall | +0.036 (+0.021 to +0.060) | -0.207 (-0.237 to -0.177) | -2.370 (-2.370 to -2.370) |
| ss_cold | -40 | 1.62 | 3.3 | rise | +0.083 (+0.060 to +0.111) | +0.351 (+0.327 to +0.387) | +2.670 (+2.670 to +2.670) |
| ss_cold | -40 | 1.62 | 3.3 | fall | +0.033 (+0.024 to +0.048) | -0.249 (-0.267 to -0.237) | -2.550 (-2.670 to -2.370) |
| ss_cold | -40 | 1.62 | 4.2 | rise | +0.087 (+0.051 to +0.111) | +0.381 (+0.357 to +0.387) | +2.670 (+2.670 to +2.670) |
| ss_cold | -40 | 1.62 | 4.2 | fall | +0.023 (-0.003 to +0.042) | -0.273 (-0.327 to -0.237) | -2.670 (-2.670 to -2.670) |
| ff_hot | 125 | 1.98 | 2.7 | rise | +0.032 (+0.015 to +0.051) | +0.231 (+0.177 to +0.267) | +1.890 (+1.770 to +2.070) |
| ff_hot | 125 | 1.98 | 2.7 | fall | +0.091 (+0.084 to +0.108) | -0.111 (-0.117 to -0.087) | -1.770 (-1.770 to -1.770) |
| ff_hot | 125 | 1.98 | 3.3 | rise | +0.024 (+0.021 to +0.027) | +0.267 (+0.207 to +0.327) | +2.070 (+2.070 to +2.070) |
| ff_hot | 125 | 1.98 | 3.3 | fall | +0.081 (+0.066 to +0.102) | -0.129 (-0.147 to -0.087) | -2.010 (-2.070 to -1.770) |
| ff_hot | 125 | 1.98 | 4.2 | rise | +0.036 (-0.027 to +0.057) | +0.309 (+0.267 to +0.357) | +2.130 (+2.070 to +2.370) |
| ff_hot | 125 | 1.98 | 4.2 | fall | +0.070 (+0.054 to +0.078) | -0.147 (-0.177 to -0.117) | -2.070 (-2.070 to -2.070) |
| tt_temp_-40.0 | -40 | 1.80 | 2.7 | rise | +0.057 (+0.036 to +0.069) | +0.255 (+0.237 to +0.297) | +2.070 (+2.070 to +2.070) |
| tt_temp_-40.0 | -40 | 1.80 | 2.7 | fall | +0.073 (+0.033 to +0.090) | -0.165 (-0.177 to -0.147) | -2.070 (-2.070 to -2.070) |
| tt_temp_-40.0 | -40 | 1.80 | 3.3 | rise | +0.050 (+0.027 to +0.072) | +0.285 (+0.267 to +0.297) | +2.370 (+2.370 to +2.370) |
| tt_temp_-40.0 | -40 | 1.80 | 3.3 | fall | +0.064 (+0.048 to +0.093) | -0.177 (-0.207 to -0.147) | -2.070 (-2.070 to -2.070) |
| tt_temp_-40.0 | -40 | 1.80 | 4.2 | rise | +0.036 (+0.012 to +0.066) | +0.297 (+0.267 to +0.327) | +2.370 (+2.370 to +2.370) |
| tt_temp_-40.0 | -40 | 1.80 | 4.2 | fall | +0.071 (+0.054 to +0.099) | -0.159 (-0.207 to -0.087) | -2.190 (-2.370 to -2.070) |
| tt_temp_125.0 | 125 | 1.80 | 2.7 | rise | +0.032 (+0.015 to +0.051) | +0.273 (+0.237 to +0.327) | +2.130 (+2.070 to +2.370) |
| tt_temp_125.0 | 125 | 1.80 | 2.7 | fall | +0.082 (+0.063 to +0.087) | -0.141 (-0.177 to -0.087) | -2.070 (-2.070 to -2.070) |
| tt_temp_125.0 | 125 | 1.80 | 3.3 | rise | +0.044 (+0.024 to +0.057) | +0.297 (+0.267 to +0.357) | +2.370 (+2.370 to +2.370) |
| tt_temp_125.0 | 125 | 1.80 | 3.3 | fall | +0.072 (+0.042 to +0.090) | -0.189 (-0.237 to -0.117) | -2.370 (-2.370 to -2.370) |
| tt_temp_125.0 | 125 | 1.80 | 4.2 | rise | +0.036 (+0.024 to +0.057) | +0.321 (+0.267 to +0.357) | +2.670 (+2.670 to +2.670) |
| tt_temp_125.0 | 125 | 1.80 | 4.2 | fall | +0.080 (+0.054 to +0.096) | -0.225 (-0.267 to -0.207) | -2.490 (-2.670 to -2.370) |
| tt_vdd_1.62 | 27 | 1.62 | 2.7 | rise | +0.057 (+0.036 to +0.069) | +0.285 (+0.237 to +0.327) | +2.070 (+2.070 to +2.070) |
| tt_vdd_1.62 | 27 | 1.62 | 2.7 | fall | +0.068 (+0.033 to +0.084) | -0.171 (-0.207 to -0.147) | -2.070 (-2.070 to -2.070) |
| tt_vdd_1.62 | 27 | 1.62 | 3.3 | rise | -0.061 (-0.081 to -0.039) | +0.189 (+0.177 to +0.207) | +2.310 (+2.070 to +2.370) |
| tt_vdd_1.62 | 27 | 1.62 | 3.3 | fall | -0.052 (-0.075 to -0.021) | -0.315 (-0.327 to -0.267) | -2.370 (-2.370 to -2.370) |
| tt_vdd_1.62 | 27 | 1.62 | 4.2 | rise | +0.061 (+0.036 to +0.072) | +0.321 (+0.267 to +0.357) | +2.430 (+2.370 to +2.670) |
| tt_vdd_1.62 | 27 | 1.62 | 4.2 | fall | +0.053 (+0.033 to +0.075) | -0.195 (-0.237 to -0.117) | -2.370 (-2.370 to -2.370) |
| tt_vdd_1.98 | 27 | 1.98 | 2.7 | rise | +0.032 (+0.015 to +0.051) | +0.273 (+0.237 to +0.297) | +2.070 (+2.070 to +2.070) |
| tt_vdd_1.98 | 27 | 1.98 | 2.7 | fall | +0.082 (+0.063 to +0.099) | -0.141 (-0.177 to -0.087) | -2.070 (-2.070 to -2.070) |
| tt_vdd_1.98 | 27 | 1.98 | 3.3 | rise | +0.045 (+0.027 to +0.057) | +0.297 (+0.267 to +0.327) | +2.370 (+2.370 to +2.370) |
| tt_vdd_1.98 | 27 | 1.98 | 3.3 | fall | +0.072 (+0.042 to +0.090) | -0.183 (-0.207 to -0.177) | -2.190 (-2.370 to -2.070) |
| tt_vdd_1.98 | 27 | 1.98 | 4.2 | rise | +0.038 (+0.024 to +0.057) | +0.285 (+0.267 to +0.327) | +2.370 (+2.370 to +2.370) |
| tt_vdd_1.98 | 27 | 1.98 | 4.2 | fall | +0.076 (+0.054 to +0.096) | -0.189 (-0.207 to -0.147) | -2.310 (-2.370 to -2.070) |

Static trip points after the calibration (VBAT at which the decision input is zero without noise):

| point | 2.7 V | 3.3 V | 4.2 V |
|---|---|---|---|
| tt | 2.7016 V (+0.058 %) | 3.3019 V (+0.058 %) | 4.2024 V (+0.058 %) |
| ss_cold | 2.7016 V (+0.059 %) | 3.3019 V (+0.058 %) | 4.2025 V (+0.059 %) |
| ff_hot | 2.7016 V (+0.059 %) | 3.3020 V (+0.059 %) | 4.2025 V (+0.059 %) |
| tt_temp_-40.0 | 2.7016 V (+0.059 %) | 3.3019 V (+0.058 %) | 4.2025 V (+0.059 %) |
| tt_temp_125.0 | 2.7016 V (+0.059 %) | 3.3020 V (+0.059 %) | 4.2025 V (+0.059 %) |
| tt_vdd_1.62 | 2.7016 V (+0.058 %) | 3.2982 V (-0.056 %) | 4.2024 V (+0.058 %) |
| tt_vdd_1.98 | 2.7016 V (+0.058 %) | 3.3019 V (+0.058 %) | 4.2024 V (+0.058 %) |

<!-- generated by make model-trip through scripts/model_record.tcl: end -->

<!-- generated by make model-sweep through scripts/model_record.tcl: begin -->
## Ratio outputs over a full VBAT sweep

This section is written by `make model-sweep` (scripts/model_record.tcl), which replaces it on every run.

Run: `make model-sweep`, which runs `vvp -n build/model_sweep/model_sweep.vvp` with the model.plusargs of tt and `+seed=1 +rate_v_us=0.01 +changes=build/model_sweep/changes.dat`, commit 391058a, 2026-12-25.

The model is calibrated with VBAT at 0 V. Under CAL the comparator inputs are shorted to VREF and the model ignores the taps, so this calibration is the same as at any other VBAT. VBAT then ramps to 5.5 V and back to 0 at 0.01 V/us (550 us each way), with no die offset.

| figure | value |
|---|---|
| ratio after CAL_DONE at 0 V | UV |
| ratio at 5.5 V | R21 |
| ratio back at 0 V | UV |
| changes of the ratio outputs | 154 |
| changes that skipped a ratio | 0 |
| changes to a state that is not one-hot | 0 |
| clock periods not one-hot | 0 of 220040 |
| ratios seen (UV, R43, R32, R21) | 1111 |

Changes across each threshold. Noise makes the outputs toggle while the tap is near the threshold, so the first and last change bound the band in which they did.

| threshold | ramp | changes | first at (V) | last at (V) | band (% of threshold) |
|---|---|---|---|---|---|
| 2.7 V | up | 25 | 2.7011 | 2.7033 | +0.040 to +0.124 |
| 2.7 V | down | 25 | 2.7031 | 2.6992 | +0.115 to -0.030 |
| 3.3 V | up | 19 | 3.3005 | 3.3033 | +0.015 to +0.101 |
| 3.3 V | down | 25 | 3.3024 | 3.3005 | +0.074 to +0.017 |
| 4.2 V | up | 35 | 4.2008 | 4.2062 | +0.020 to +0.147 |
| 4.2 V | down | 25 | 4.2036 | 4.1994 | +0.087 to -0.013 |

Every change, with VBAT at the moment the outputs changed:

| time (ns) | VBAT (V) | ramp | from | to | one-hot |
|---|---|---|---|---|---|
| 270357.51 | 2.70109 | up | UV | R43 | yes |
| 270362.51 | 2.70114 | up | R43 | UV | yes |
| 270372.51 | 2.70124 | up | UV | R43 | yes |
| 270377.51 | 2.70129 | up | R43 | UV | yes |
| 270397.51 | 2.70149 | up | UV | R43 | yes |
| 270407.51 | 2.70159 | up | R43 | UV | yes |
| 270412.51 | 2.70164 | up | UV | R43 | yes |
| 270417.51 | 2.70169 | up | R43 | UV | yes |
| 270427.51 | 2.70179 | up | UV | R43 | yes |
| 270437.51 | 2.70189 | up | R43 | UV | yes |
| 270442.51 | 2.70194 | up | UV | R43 | yes |
| 270447.51 | 2.70199 | up | R43 | UV | yes |
| 270452.51 | 2.70204 | up | UV | R43 | yes |
| 270472.51 | 2.70224 | up | R43 | UV | yes |
| 270477.51 | 2.70229 | up | UV | R43 | yes |
| 270487.51 | 2.70239 | up | R43 | UV | yes |
| 270492.51 | 2.70244 | up | UV | R43 | yes |
| 270502.51 | 2.70254 | up | R43 | UV | yes |
| 270507.51 | 2.70259 | up | UV | R43 | yes |
| 270522.51 | 2.70274 | up | R43 | UV | yes |
| 270527.51 | 2.70279 | up | UV | R43 | yes |
| 270552.51 | 2.70304 | up | R43 | UV | yes |
| 270557.51 | 2.70309 | up | UV | R43 | yes |
| 270577.51 | 2.70329 | up | R43 | UV | yes |
| 270582.51 | 2.70334 | up | UV | R43 | yes |
| 330297.51 | 3.30049 | up | R43 | R32 | yes |
| 330302.51 | 3.30054 | up | R32 | R43 | yes |
| 330382.51 | 3.30134 | up | R43 | R32 | yes |
| 330387.51 | 3.30139 | up | R32 | R43 | yes |
| 330412.51 | 3.30164 | up | R43 | R32 | yes |
| 330417.51 | 3.30169 | up | R32 | R43 | yes |
| 330452.51 | 3.30204 | up | R43 | R32 | yes |
| 330457.51 | 3.30209 | up | R32 | R43 | yes |
| 330462.51 | 3.30214 | up | R43 | R32 | yes |
| 330467.51 | 3.30219 | up | R32 | R43 | yes |
| 330472.51 | 3.30224 | up | R43 | R32 | yes |
| 330477.51 | 3.30229 | up | R32 | R43 | yes |
| 330492.51 | 3.30244 | up | R43 | R32 | yes |
| 330497.51 | 3.30249 | up | R32 | R43 | yes |
| 330507.51 | 3.30259 | up | R43 | R32 | yes |
| 330522.51 | 3.30274 | up | R32 | R43 | yes |
| 330527.51 | 3.30279 | up | R43 | R32 | yes |
| 330572.51 | 3.30324 | up | R32 | R43 | yes |
| 330582.51 | 3.30334 | up | R43 | R32 | yes |
| 420332.51 | 4.20084 | up | R32 | R21 | yes |
| 420342.51 | 4.20094 | up | R21 | R32 | yes |
| 420377.51 | 4.20129 | up | R32 | R21 | yes |
| 420382.51 | 4.20134 | up | R21 | R32 | yes |
| 420402.51 | 4.20154 | up | R32 | R21 | yes |
| 420412.51 | 4.20164 | up | R21 | R32 | yes |
| 420442.51 | 4.20194 | up | R32 | R21 | yes |
| 420457.51 | 4.20209 | up | R21 | R32 | yes |
| 420482.51 | 4.20234 | up | R32 | R21 | yes |
| 420492.51 | 4.20244 | up | R21 | R32 | yes |
| 420497.51 | 4.20249 | up | R32 | R21 | yes |
| 420502.51 | 4.20254 | up | R21 | R32 | yes |
| 420522.51 | 4.20274 | up | R32 | R21 | yes |
| 420527.51 | 4.20279 | up | R21 | R32 | yes |
| 420542.51 | 4.20294 | up | R32 | R21 | yes |
| 420547.51 | 4.20299 | up | R21 | R32 | yes |
| 420552.51 | 4.20304 | up | R32 | R21 | yes |
| 420572.51 | 4.20324 | up | R21 | R32 | yes |
| 420582.51 | 4.20334 | up | R32 | R21 | yes |
| 420612.51 | 4.20364 | up | R21 | R32 | yes |
| 420617.51 | 4.20369 | up | R32 | R21 | yes |
| 420622.51 | 4.20374 | up | R21 | R32 | yes |
| 420627.51 | 4.20379 | up | R32 | R21 | yes |
| 420632.51 | 4.20384 | up | R21 | R32 | yes |
| 420637.51 | 4.20389 | up | R32 | R21 | yes |
| 420662.51 | 4.20414 | up | R21 | R32 | yes |
| 420667.51 | 4.20419 | up | R32 | R21 | yes |
| 420677.51 | 4.20429 | up | R21 | R32 | yes |
| 420682.51 | 4.20434 | up | R32 | R21 | yes |
| 420692.51 | 4.20444 | up | R21 | R32 | yes |
| 420697.51 | 4.20449 | up | R32 | R21 | yes |
| 420732.51 | 4.20484 | up | R21 | R32 | yes |
| 420737.51 | 4.20489 | up | R32 | R21 | yes |
| 420862.51 | 4.20614 | up | R21 | R32 | yes |
| 420867.51 | 4.20619 | up | R32 | R21 | yes |
| 679982.51 | 4.20365 | down | R21 | R32 | yes |
| 679987.51 | 4.20360 | down | R32 | R21 | yes |
| 679997.51 | 4.20350 | down | R21 | R32 | yes |
| 680007.51 | 4.20340 | down | R32 | R21 | yes |
| 680057.51 | 4.20290 | down | R21 | R32 | yes |
| 680062.51 | 4.20285 | down | R32 | R21 | yes |
| 680067.51 | 4.20280 | down | R21 | R32 | yes |
| 680077.51 | 4.20270 | down | R32 | R21 | yes |
| 680107.51 | 4.20240 | down | R21 | R32 | yes |
| 680117.51 | 4.20230 | down | R32 | R21 | yes |
| 680122.51 | 4.20225 | down | R21 | R32 | yes |
| 680142.51 | 4.20205 | down | R32 | R21 | yes |
| 680147.51 | 4.20200 | down | R21 | R32 | yes |
| 680162.51 | 4.20185 | down | R32 | R21 | yes |
| 680167.51 | 4.20180 | down | R21 | R32 | yes |
| 680187.51 | 4.20160 | down | R32 | R21 | yes |
| 680202.51 | 4.20145 | down | R21 | R32 | yes |
| 680212.51 | 4.20135 | down | R32 | R21 | yes |
| 680217.51 | 4.20130 | down | R21 | R32 | yes |
| 680222.51 | 4.20125 | down | R32 | R21 | yes |
| 680227.51 | 4.20120 | down | R21 | R32 | yes |
| 680292.51 | 4.20055 | down | R32 | R21 | yes |
| 680297.51 | 4.20050 | down | R21 | R32 | yes |
| 680397.51 | 4.19950 | down | R32 | R21 | yes |
| 680402.51 | 4.19945 | down | R21 | R32 | yes |
| 770102.51 | 3.30245 | down | R32 | R43 | yes |
| 770107.51 | 3.30240 | down | R43 | R32 | yes |
| 770112.51 | 3.30235 | down | R32 | R43 | yes |
| 770117.51 | 3.30230 | down | R43 | R32 | yes |
| 770132.51 | 3.30215 | down | R32 | R43 | yes |
| 770142.51 | 3.30205 | down | R43 | R32 | yes |
| 770157.51 | 3.30190 | down | R32 | R43 | yes |
| 770162.51 | 3.30185 | down | R43 | R32 | yes |
| 770167.51 | 3.30180 | down | R32 | R43 | yes |
| 770182.51 | 3.30165 | down | R43 | R32 | yes |
| 770202.51 | 3.30145 | down | R32 | R43 | yes |
| 770207.51 | 3.30140 | down | R43 | R32 | yes |
| 770212.51 | 3.30135 | down | R32 | R43 | yes |
| 770217.51 | 3.30130 | down | R43 | R32 | yes |
| 770227.51 | 3.30120 | down | R32 | R43 | yes |
| 770232.51 | 3.30115 | down | R43 | R32 | yes |
| 770237.51 | 3.30110 | down | R32 | R43 | yes |
| 770242.51 | 3.30105 | down | R43 | R32 | yes |
| 770247.51 | 3.30100 | down | R32 | R43 | yes |
| 770252.51 | 3.30095 | down | R43 | R32 | yes |
| 770257.51 | 3.30090 | down | R32 | R43 | yes |
| 770277.51 | 3.30070 | down | R43 | R32 | yes |
| 770282.51 | 3.30065 | down | R32 | R43 | yes |
| 770287.51 | 3.30060 | down | R43 | R32 | yes |
| 770292.51 | 3.30055 | down | R32 | R43 | yes |
| 830037.51 | 2.70310 | down | R43 | UV | yes |
| 830042.51 | 2.70305 | down | UV | R43 | yes |
| 830102.51 | 2.70245 | down | R43 | UV | yes |
| 830107.51 | 2.70240 | down | UV | R43 | yes |
| 830127.51 | 2.70220 | down | R43 | UV | yes |
| 830137.51 | 2.70210 | down | UV | R43 | yes |
| 830172.51 | 2.70175 | down | R43 | UV | yes |
| 830182.51 | 2.70165 | down | UV | R43 | yes |
| 830192.51 | 2.70155 | down | R43 | UV | yes |
| 830197.51 | 2.70150 | down | UV | R43 | yes |
| 830202.51 | 2.70145 | down | R43 | UV | yes |
| 830207.51 | 2.70140 | down | UV | R43 | yes |
| 830212.51 | 2.70135 | down | R43 | UV | yes |
| 830222.51 | 2.70125 | down | UV | R43 | yes |
| 830237.51 | 2.70110 | down | R43 | UV | yes |
| 830277.51 | 2.70070 | down | UV | R43 | yes |
| 830287.51 | 2.70060 | down | R43 | UV | yes |
| 830307.51 | 2.70040 | down | UV | R43 | yes |
| 830312.51 | 2.70035 | down | R43 | UV | yes |
| 830322.51 | 2.70025 | down | UV | R43 | yes |
| 830327.51 | 2.70020 | down | R43 | UV | yes |
| 830332.51 | 2.70015 | down | UV | R43 | yes |
| 830337.51 | 2.70010 | down | R43 | UV | yes |
| 830422.51 | 2.69925 | down | UV | R43 | yes |
| 830427.51 | 2.69920 | down | R43 | UV | yes |

<!-- generated by make model-sweep through scripts/model_record.tcl: end -->

<!-- generated by make model-stats through scripts/model_record.tcl: begin -->
## Calibration statistics

This section is written by `make model-stats` (scripts/model_record.tcl), which replaces it on every run.

Run: `make model-stats`, which runs for each corner `vvp -n build/model_stats/model_stats.vvp` with the corner's model.plusargs and `+dice=10000 +die_seed=1 +seed=1 +histogram=build/model_stats/CORNER/noisy/histogram.dat +codes=build/model_stats/CORNER/noisy/codes.dat`, and once more with `+noise_mv=0` ahead of the plusargs into build/model_stats/CORNER/quiet, commit 391058a, 2026-12-25. Parameters from build/model_params (comparator from the extracted layout).

Every die draws three offsets from a normal distribution with the corner's untrimmed sigma and is calibrated through the model top, with the decision noise on and again with it off. The model's systematic offset acts in both. The residual is the decision input at the trip point with CAL low and no noise, from the die's offset and the code it ended at. A comparator is outside the trim range when the code that would centre its residual lies below 0 or above 31.

| corner | noise | dice | drawn sigma (mV) | residual mean (mV) | residual sigma (mV) | worst (mV) | beyond 1 mV | beyond 2 mV | comparators outside range | dice outside range | wrong CAL_DONE |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | on | 10000 | 2.182 | -0.0058 | 0.3549 | 1.201 | 0.07 % (22) | 0.000 % (0) | 0 | 0 | 0 |
| tt | off | 10000 | 2.182 | -0.0067 | 0.2960 | 0.534 | 0.00 % (0) | 0.000 % (0) | 0 | 0 | 0 |
| ss_cold | on | 10000 | 2.185 | -0.0126 | 0.3541 | 1.283 | 0.10 % (29) | 0.000 % (0) | 0 | 0 | 0 |
| ss_cold | off | 10000 | 2.185 | +0.0059 | 0.4125 | 0.822 | 0.00 % (0) | 0.000 % (0) | 0 | 0 | 0 |
| ff_hot | on | 10000 | 2.198 | -0.0073 | 0.3652 | 1.215 | 0.16 % (48) | 0.000 % (0) | 0 | 0 | 0 |
| ff_hot | off | 10000 | 2.198 | -0.0073 | 0.2949 | 0.521 | 0.00 % (0) | 0.000 % (0) | 0 | 0 | 0 |

Worst comparator of each corner, noise on:

- tt: die 2957 comparator 1, offset +2.396 mV, code 19 (ideal 18), residual -1.201 mV
- ss_cold: die 8337 comparator 2, offset +2.310 mV, code 19 (ideal 18), residual -1.283 mV
- ff_hot: die 7974 comparator 3, offset -5.797 mV, code 11 (ideal 10), residual -1.215 mV

Residual histogram with the noise on, comparators per 0.1 mV bin (all three comparators of every die):

| bin (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| -1.3 to -1.2 | 1 | 2 | 2 |
| -1.2 to -1.1 | 2 | 3 | 8 |
| -1.1 to -1.0 | 11 | 13 | 19 |
| -1.0 to -0.9 | 55 | 48 | 83 |
| -0.9 to -0.8 | 131 | 135 | 187 |
| -0.8 to -0.7 | 361 | 390 | 419 |
| -0.7 to -0.6 | 746 | 771 | 819 |
| -0.6 to -0.5 | 1338 | 1367 | 1339 |
| -0.5 to -0.4 | 1822 | 1868 | 1767 |
| -0.4 to -0.3 | 2270 | 2317 | 2233 |
| -0.3 to -0.2 | 2655 | 2645 | 2624 |
| -0.2 to -0.1 | 2857 | 2850 | 2777 |
| -0.1 to +0.0 | 2903 | 2925 | 2907 |
| +0.0 to +0.1 | 2817 | 2851 | 2827 |
| +0.1 to +0.2 | 2843 | 2841 | 2769 |
| +0.2 to +0.3 | 2677 | 2656 | 2635 |
| +0.3 to +0.4 | 2399 | 2397 | 2310 |
| +0.4 to +0.5 | 1763 | 1703 | 1750 |
| +0.5 to +0.6 | 1189 | 1146 | 1209 |
| +0.6 to +0.7 | 686 | 612 | 731 |
| +0.7 to +0.8 | 304 | 314 | 354 |
| +0.8 to +0.9 | 119 | 100 | 148 |
| +0.9 to +1.0 | 43 | 35 | 64 |
| +1.0 to +1.1 | 7 | 9 | 14 |
| +1.1 to +1.2 | 1 | 2 | 5 |

Final codes, comparators per code (the three comparators added), with the noise on and off:

| code | tt | ss_cold | ff_hot | tt, quiet | ss_cold, quiet | ff_hot, quiet |
|---|---|---|---|---|---|---|
| 7 | 0 | 2 | 0 | 1 | 4 | 1 |
| 8 | 12 | 15 | 15 | 13 | 18 | 15 |
| 9 | 61 | 70 | 62 | 57 | 88 | 61 |
| 10 | 200 | 166 | 214 | 189 | 86 | 213 |
| 11 | 649 | 597 | 677 | 643 | 492 | 682 |
| 12 | 1445 | 1754 | 1481 | 1463 | 2382 | 1439 |
| 13 | 2977 | 2387 | 2968 | 2843 | 1216 | 2913 |
| 14 | 4374 | 4248 | 4358 | 4418 | 4004 | 4417 |
| 15 | 5264 | 5793 | 5211 | 5397 | 7245 | 5271 |
| 16 | 5454 | 5859 | 5376 | 5548 | 6315 | 5444 |
| 17 | 4469 | 4282 | 4455 | 4383 | 3994 | 4365 |
| 18 | 2688 | 2223 | 2712 | 2637 | 1129 | 2727 |
| 19 | 1478 | 1740 | 1491 | 1497 | 2333 | 1486 |
| 20 | 643 | 590 | 669 | 623 | 487 | 653 |
| 21 | 213 | 178 | 226 | 207 | 92 | 230 |
| 22 | 58 | 76 | 66 | 66 | 88 | 66 |
| 23 | 12 | 16 | 15 | 11 | 22 | 13 |
| 24 | 3 | 4 | 4 | 4 | 5 | 4 |

<!-- generated by make model-stats through scripts/model_record.tcl: end -->
