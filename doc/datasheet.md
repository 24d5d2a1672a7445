# TURC datasheet

TURC tells a reconfigurable switched-capacitor converter which conversion ratio suits its battery input. It compares VBAT with three thresholds (2.7 V, 3.3 V and 4.2 V) on every rising edge of the converter's 200 MHz phase clock and drives one of four one-hot outputs: UV below 2.7 V, then R43, R32 and R21. It cancels its own comparator offsets after every reset, so the trip points hold within 1 % without trimming at test.

A res_high_po divider of about 92 kOhm runs from VBAT to ground and is always on. Its three taps carry a 0.33 pF MIM filter capacitor each and cross the 0.9 V reference exactly when VBAT crosses a threshold. Each tap feeds a clocked comparator (a preamplifier with a 5-bit trim DAC, a StrongARM latch and a set-reset output buffer) that decides while CLK is high. The logic registers the three decisions on the next rising edge and decodes them. After reset the logic shorts each preamplifier input to VREF, runs a successive-approximation search on all three trim codes at once, and only then asserts CAL_DONE and a ratio output.

## Sources of the figures

Every figure below names its corner, its source and the run that made it. The corners are tt (typical, 1.8 V, 27 C), ss_cold (slow, 1.62 V, -40 C, high R and C) and ff_hot (fast, 1.98 V, 125 C, low R and C).

| source | meaning |
|---|---|
| extracted | turc_comp simulated from its Magic extraction (capacitance only), the other blocks from their schematics |
| schematic | the hand-written subcircuits with junction areas, and the estimated wire loads that the benches add |
| model | the real-number SystemVerilog model of doc/model.md, with parameters fitted at the named corner |
| routed | the logic after the stock OpenROAD flow, timed on its extracted parasitics |

| run | what it is |
|---|---|
| CI 87444b9 | `.ci/run` on a clean clone of commit 87444b9, 2026-12-25: `signoff run` on signoff/turc_comp.toml and signoff/turc.toml, which also ran the model, logic, flow and hysteresis benches |
| model-params df29f59 | `make model-params` on the working tree that became commit df29f59, 2026-12-25 (doc/model.md, Fitted parameters), on the comparator of commit 37699e9; its corner files are model/params |
| model-stats, model-trip, model-sweep df29f59 | the model's long records on commit df29f59, 2026-12-25 (doc/model.md), with the parameters of model-params df29f59 |
| output-timing df29f59 | `make output-timing` on the routed logic of `make flow`, on the working tree that became commit df29f59 |
| reset-pulse | a run outside CI that no bench of the project repeats, reported in the issue "Datasheet: the low time of RST_N that a recalibration needs": ss_cold, mismatch seed 6, logic as RTL, RST_N low for 100 ns and then for 2 ns in operation, residuals found by an input search on the taps after CAL_DONE. The commit it ran on is not recorded |
| seed 3 | the offset bench with a third draw of 20 seeds at every corner and at ss, 125 C, 1.62 V, outside CI, on the working tree that became commit c4afbba (doc/comparator.md, Results) |
| crossings 37699e9 | `make crossings` on the working tree that holds commit 37699e9, 2026-12-25, extracted comparator (doc/verification.md, Crossings) |

## Pins

| pin | direction | range | meaning |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | core supply of the bias, comparators and logic |
| VSS | supply | 0 V | ground, also the body of the divider resistors |
| VBAT | analog in | 2.5 to 5.5 V | battery input; the divider loads it whether VDD is on or not |
| VREF | analog in | 0.9 V | reference; feeds the trim DAC strings and the comparator's reference input, and may be driven while VDD is off |
| CLK | in | 200 MHz, VDD levels | phase clock; the comparators decide while it is high, and the logic registers on its rising edge |
| RST_N | in | VDD levels | asynchronous active-low reset, held low for at least ten clock cycles (50 ns); calibration starts when it is released and the bias is good |
| HYST1, HYST0 | in | VDD levels | hysteresis of 2 x HYST trim steps about each calibrated trip point (Hysteresis below); static or changed at any time |
| ABOVE1, ABOVE2, ABOVE3 | out | VDD levels | registered decisions, ABOVEk high when VBAT was above threshold k (2.7, 3.3, 4.2 V) one edge earlier; low until CAL_DONE |
| UV, R43, R32, R21 | out | VDD levels | one-hot ratio select decoded from ABOVE; all low until CAL_DONE |
| CAL_DONE | out | VDD levels | high once the trim codes are found and ABOVE holds a decision made on the taps |

The outputs are flip-flop outputs or gates after them, and were loaded with a kit buffer input (sky130_fd_sc_hd__buf_1) in every transistor bench and with 10 fF in the flow. TRIM1 to TRIM3, CAL and BIAS_OK are internal.

## Operating conditions

| parameter | min | typ | max | note |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 V | |
| temperature | -40 | | 125 C | junction |
| VBAT | 2.5 | | 5.5 V | the outputs are right down to 0 V in the model sweep (model-sweep df29f59, tt); the transistor benches start at 2.5 V |
| VREF | | 0.9 | V | see accuracy below |
| VREF source impedance | | 100 | Ohm | the only value simulated |
| VREF load | | | 2.87 uA | worst of the vref_load row, ff_hot process at 125 C and 1.62 V, schematic, CI 87444b9 (2.30 uA at ss, 2.53 uA at tt) |
| CLK frequency | | 200 | MHz | every bench ran at 200 MHz |
| CLK duty cycle | | 50 | % | the only value simulated; the latch has the high phase to decide in |
| CLK edges | | 50 | ps | from a 50 Ohm source in the whole-circuit benches; the delay, decision and model benches use 80 ps |

The trip points are the divider ratios times VREF, so an error in VREF moves every trip point by the same percentage. The trip row was met with an exact 0.9 V behind 100 Ohm and a worst error of 0.30 % (ss_cold, 3.3 V, extracted, CI 87444b9). A VREF within plus or minus 0.7 % therefore keeps every trip point within 1 %, and a VREF that is exact to 0.1 % leaves 0.6 % for the rest.

The clock's high phase is the window in which the latch must resolve. At 5 mV of overdrive about the comparator's own trip point the decision takes up to 0.94 ns at ss_cold and 1.05 ns at ss, 125 C, 1.62 V (extracted, CI 87444b9) of the 2.5 ns high phase, and no static input more than 2 uV from the trip point left the latch unresolved when the clock fell (unresolved_band rows, the same run). A clock with a shorter high phase has not been simulated. A decision that has not resolved when the clock falls is dropped by the buffer, which keeps its last value, so a short high phase costs resolution near the threshold and not a wrong output level.

## Power-up and reset

RST_N must be low until VDD reaches 1.62 V. On a supply ramp of 100 ns it may be released as VDD crosses 1.62 V, and on a slower ramp once VDD has settled.

The logic holds every output low and the comparators in calibration until both RST_N and BIAS_OK have passed two-flop synchronisers, so the bias start-up needs no wait of its own. The early_reset row releases RST_N as VDD crosses 1.62 V on a 100 ns ramp, with VREF ramping alongside and VBAT at 3.7 V, pulls it low again after the first calibration and compares the two sets of codes, which agreed exactly at every corner (extracted, CI 87444b9). The powerup_function row releases it 2 us after the end of a 100 ns and of a 100 us ramp (extracted, CI 87444b9). A release while VDD is still rising on a ramp slower than 100 ns has not been simulated.

| figure | tt | ss_cold | ff_hot | source, run |
|---|---|---|---|---|
| bias current within 5 % after VDD reaches 1.62 V, worse of a 100 ns and a 100 us ramp | 0.51 us | 0.65 us | 0.22 us | schematic, CI 87444b9 |
| rising edges from the release of RST_N (bias up) to CAL_DONE | 46 | 46 | 46 | extracted, logic as kit cells on transistors, CI 87444b9 |
| that time at 200 MHz | 230 ns | 230 ns | 230 ns | |

BIAS_OK rose 0.29 to 0.93 us after VDD reached 1.62 V at the four crossing corners (schematic, crossings 37699e9).

If BIAS_OK rises after RST_N is released, the 46 edges count from its rise. During those edges CAL is high for the first 28, the trim codes change on edges 5, 12, 18, 23 and 28, and the inputs then have 18 edges to recover from the switch charge. Every output is low until CAL_DONE rises, so the converter must hold its ratio while no ratio output is asserted.

A low level on RST_N clears the logic asynchronously and starts a new calibration on its release. A loss of BIAS_OK does the same three edges after it falls. Both were run in the logic bench around the model (logic row, CI 87444b9) and in the logic's own Icarus tests. For the calibration figures to hold, RST_N must stay low for at least ten clock cycles (50 ns, as in the early_reset row), so that each trim DAC reaches code 16 before bit 4 is tried. A recalibration after a low pulse of 2 ns in operation missed the 2 mV residual-offset limit at ss_cold on the extracted comparator (2.76 mV, reset-pulse).

## Output timing

The comparator decides on the rising edge of CLK, and turc_logic loads the decision into ABOVE on the next rising edge. The ratio outputs are gates after the ABOVE flip-flops. So ABOVE and the ratio outputs at edge n carry the comparison made at edge n - 1.

| figure | tt | ss_cold | ff_hot | source, run |
|---|---|---|---|---|
| clock edge to comparator output at mid-supply, 5 mV about the trip point, worse polarity | 0.70 ns | 0.94 ns | 0.63 ns | extracted, CI 87444b9 |
| the same in the model, against the transistor delay of the same run (5 mV is not among the fitted overdrives) | 0.691 / 0.694 ns | 0.929 / 0.929 ns | 0.619 / 0.620 ns | model and extracted, model-params df29f59 |
| margin of the decision to the logic's sampling edge (decision_slack row) | 3.91 ns | 3.45 ns | 3.83 ns | extracted, CI 87444b9 |
| setup slack of the routed logic at 200 MHz, slow and fast corners with a 5 % derate | 0.112 ns | | | routed, CI 87444b9 |
| hold slack, the same | 0.101 ns | | | routed, CI 87444b9 |

Measured from the CLK pin, an output follows the clock buffer (CLK to CKL, schematic) and then the routed logic's clock tree, flip-flop and output buffer (OpenSTA on the routed netlist, `make output-timing`). The logic's part was timed at the flow's two corners, which are the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty views, not the transistor corners.

| figure | slow | fast | source, run |
|---|---|---|---|
| CKL to ABOVE1 to ABOVE3, latest and earliest | 2.98 ns, 2.50 ns | 1.07 ns, 0.89 ns | routed, output-timing df29f59 |
| CKL to UV, R43, R32 and R21, latest and earliest | 3.61 ns, 2.59 ns | 1.26 ns, 0.92 ns | the same |
| CKL to CAL_DONE, latest and earliest | 2.90 ns, 2.59 ns | 1.02 ns, 0.92 ns | the same |

| figure | tt | ss_cold | ff_hot | source, run |
|---|---|---|---|---|
| CLK pin to CKL, rising edge at mid-supply | 101 ps | 131 ps | 86 ps | schematic, CI 87444b9 |
| load of the CLK pin, charge of a rising edge over VDD | 13.7 fF | 12.3 fF | 14.8 fF | schematic, CI 87444b9 |

So ABOVE and the ratio outputs settle within about 3.8 ns of the rising CLK edge at the slow corner and no earlier than about 1 ns after it at the fast corner. The two parts come from different corners (the logic's Liberty corners and the clock buffer's transistor corners), so the sum is an estimate. The only load on CLK is the clock buffer's first inverter, 8 um of PMOS and 3 um of NMOS gate at 0.15 um length.

The flow times the comparator outputs as arriving 2.5 ns after the edge (the delay limit) and requires every output 1 ns before the next edge into 10 fF, so ABOVE, CAL_DONE and the ratio outputs are valid within 4 ns of the edge at the slow corner. Because the ratio outputs are decoded after the flip-flops, two of them can overlap or both be low for a gate delay when the ratio changes. Sample them on the following rising edge.

The taps lag VBAT through the divider's resistance and filter capacitors. The model fits each tap with a single time constant, which the following table gives (schematic divider loaded by the extracted comparators, model-params df29f59).

| tap | threshold | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| TAP1 | 2.7 V | 29.9 ns | 35.7 ns | 24.3 ns |
| TAP2 | 3.3 V | 33.2 ns | 39.9 ns | 27.1 ns |
| TAP3 | 4.2 V | 34.1 ns | 41.5 ns | 28.0 ns |

A step of VBAT from V0 to V1 across threshold k brings its tap across VREF after about tau_k × ln((V1 - V0) / (V1 - V_k)). The comparator then decides on the next rising edge, and ABOVE and the ratio outputs follow one edge later, so up to two clock periods (10 ns) come on top. For example, a step from 3.2 V to 3.4 V shows as R32 within 23 ns + 10 ns at tt and 28 ns + 10 ns at ss_cold. A fall from 5.5 V to 3.1 V takes 2.5 tau_2 before R43, about 100 ns at ss_cold, and the function bench therefore skips 110 ns after each step of its staircase.

Under a ramp the trip point moves by the ramp rate times the tap lag. The trip row, a ramp of 6 % of the threshold per microsecond, gave errors of 0.15 % to 0.30 % (extracted, CI 87444b9). The model gives -0.27 % to +0.39 % for 6 %/us in either direction and up to 2.7 % either way for 60 %/us (model-trip df29f59, HYST = 0, the smallest and largest of single ramps, five a case). At HYST = 11 the trip points move out by their design 0.68 %, and the model's single ramps give -0.64 % to +0.76 % at 0.6 %/us and -0.93 % to +1.08 % at 6 %/us, over every point of model-params.

## Behaviour near a threshold

Without hysteresis (HYST = 0) each edge is a fresh comparison, with an input-referred noise of 0.28 to 0.32 mV rms (a .noise estimate, schematic, CI 87444b9), which is 0.03 % to 0.04 % of VREF. While VBAT stays within about 0.1 % of a trip point, the outputs can then change on any edge, between the two neighbouring ratios only. A converter that switches its ratio steps its own input current, and VBAT steps with it by that current times the battery's resistance, so near a threshold the outputs can change on every edge. HYST is there to stop this.

## Hysteresis

HYST1 and HYST0 set a hysteresis h of 2 × HYST trim steps about each calibrated trip point. Comparator k runs at its calibrated code plus h while ABOVEk is low and minus h while it is high, so VBAT must rise h steps above the calibrated trip point to set ABOVEk and fall h steps below it to clear it. The step is a resistor ratio times a transconductance ratio, so the width holds over corners and temperature.

| HYST | h (steps) | width, % of each threshold | width at 3.3 V | rising and falling trip points |
|---|---|---|---|---|
| 00 | 0 | 0 | 0 | the calibrated trip point |
| 01 | 2 | 0.45 % | 15 mV | threshold × (1 ± 0.23 %) |
| 10 | 4 | 0.91 % | 30 mV | threshold × (1 ± 0.45 %) |
| 11 | 6 | 1.36 % | 45 mV | threshold × (1 ± 0.68 %) |

These are design values from the step of 1.02 mV at the tap. The measured figures at HYST = 11 are in the next table. The widths at the other settings and the share of dice whose width a clamp narrows come from the model's statistics (doc/model.md, Calibration statistics), which the model's limits there qualify.

| figure at HYST = 11, comparator 2 | tt | ss_cold | ff_hot | source, run |
|---|---|---|---|---|
| rising trip point, error against the threshold × 1.0068 | -0.012 % | +0.040 % | -0.009 % | extracted, RTL, CI 87444b9 |
| falling trip point, error against the threshold × 0.9932 | -0.038 % | +0.000 % | -0.025 % | the same run |
| width at the tap (design 12.24 mV) | 12.48 mV | 12.60 mV | 12.39 mV | the same run |
| changes of ABOVE2 in 200 edges, tap held at the rising trip point under a ripple of a quarter of the width | 1 | 1 | 1 | the same run |
| the same with the tap at the threshold | 0 | 0 | 0 | the same run |

The trip points are read on the tap under a ramp of 8 mV/us (0.9 % of the threshold per microsecond), single runs at each corner, and they include the comparator's residual offset after calibration. At the rising trip point the one change is the expected one, from below to above. The ripple was a random ±3.06 mV at the divider source, new every 5.3 ns, of which the filtered tap kept 4.4 to 5.1 mV peak to peak. In the whole circuit at tt with HYST = 11 (function_hysteresis row), VBAT at 3.3 V selected R43 when it came from below and R32 when it came from above, and the same held at 2.7 V and 4.2 V.

The rules:

| situation | behaviour |
|---|---|
| calibration | h is 0 whatever HYST says, so the codes found do not depend on it |
| the first 32 edges after CAL_DONE | h is still 0, so the taps recover from the charge of the input switches first, and the first decisions follow the centre trip point |
| ABOVEk changes while h is not 0 | the change is passed on at once, and the next two decisions of comparator k are not loaded, so a reversal takes at least three edges. The decision after a change is made with the old code, and the trim DAC needs about a cycle to settle half of a code change at ss_cold, so loading those two would let the outputs alternate |
| HYST changed in operation | two synchroniser flops, then the value is taken only after it has read the same on two consecutive edges, so the new width applies 3 to 5 edges after the pins change and a change of both bits never passes an intermediate setting. ABOVE changes only if VBAT lies between the old and the new trip point, and then once |
| a code beyond 0 or 31 | clamped, which narrows the width on that side. At HYST = 11 a comparator must lie more than 10 codes from mid-scale, beyond about 4 sigma of the untrimmed offset |
| reset, loss of BIAS_OK | codes to mid-scale, h to 0, a new calibration |

What the converter sees near a threshold with HYST = 11: its ratio changes once when VBAT crosses the rising trip point, and changes back only when VBAT has fallen 1.36 % of the threshold. A step of VBAT caused by the converter's own ratio change that is smaller than that width does not undo the change. In the model's sweep of VBAT from 0 V to 5.5 V and back with a random ripple of a quarter of that width (doc/model.md, Ratio outputs over a full VBAT sweep), the outputs changed once at each threshold in each direction at HYST = 11.

## Calibration accuracy

| figure | tt | ss_cold | ff_hot | source, run |
|---|---|---|---|---|
| residual offset after calibration, worst of 20 mismatch seeds | 1.05 mV | 1.27 mV | 0.94 mV | extracted, RTL, CI 87444b9 |
| the same, held-out seeds, before bit 2's third wait edge | 1.00 mV | 1.16 mV | 0.82 mV | extracted, RTL, seed 3 |
| the same at ss, 125 C, 1.62 V, CI seeds and held-out seeds | | 1.26 mV, 1.02 mV | | extracted, RTL, CI 87444b9 and seed 3 |
| untrimmed offset sigma, 20 seeds | 2.77 mV | 2.74 mV | 2.76 mV | extracted, CI 87444b9 |
| trim step | 1.025 mV | 1.022 mV | 1.022 mV | schematic, CI 87444b9 |
| trim range, smaller end | 15.86 mV | 15.81 mV | 15.81 mV | schematic, CI 87444b9 |
| residual sigma over 10,000 dice (30,000 comparators) | 0.366 mV | 0.406 mV | 0.379 mV | model, model-stats df29f59 |
| worst comparator of those | 1.29 mV | 1.32 mV | 1.29 mV | model, model-stats df29f59 |
| comparators beyond 1 mV / beyond 2 mV | 0.21 % / 0 | 0.70 % / 0 | 0.38 % / 0 | model, model-stats df29f59 |
| comparators whose offset lies outside the trim range | 0 | 0 | 0 | model, model-stats df29f59 |

The trim range covers 6.4 sigma of the preamp null's untrimmed spread (model_trim_cover row, CI 87444b9). The model's statistics carry its limits (doc/model.md, Limits): the trim DAC settles with one time constant, the slowest of four code steps, which may be pessimistic for the small steps of the last bits; the trim DAC is linear, while the extracted nulls bow by up to 0.19 mV at ss_cold; the noise is white and from a schematic estimate; and the dice are drawn with the sigma of 20 seeds, itself uncertain by about 16 %. With the decision noise off the worst comparators are 0.62, 0.81 and 0.64 mV.

## Battery drain and power

| figure | value | corner, source, run |
|---|---|---|
| total power, 1.8 V supply plus divider at VBAT 3.7 V, 200 MHz, in operation once the search clock has stopped | 1.46 mW | tt, extracted, logic as kit cells, CI 87444b9 |
| of which the divider | 0.148 mW (40.0 uA from VBAT) | the same run |
| battery current at 5.5 V | about 59.5 uA | the same run's divider current scaled to 5.5 V, not simulated there |
| VREF current | 2.68 uA at tt in operation (power run), 2.30 to 2.87 uA at 125 C and 1.62 V (vref_load row) | extracted and schematic, CI 87444b9 |

The divider draws from VBAT whether VDD is on or not, and the res_high_po sheet resistance moves that current by its process spread.

## Beyond the operating range

VBAT above 5.5 V has not been simulated. TAP1 then rises above 1.83 V, the highest tap voltage for which the input switches were designed and simulated, and the divider's top resistors hold more than 5.5 V from poly to substrate across the field oxide. Keep VBAT at or below 5.5 V.

With VDD held at zero for 300 ns while VBAT sits at 5.5 V and VREF at 0.9 V, the current back into VDD stays below 1e-10 uA, and the circuit calibrates and selects the right ratio once VDD comes up on a 100 ns or a 100 us ramp (powerup_back and powerup_function rows, extracted, CI 87444b9). The p+ diffusions on the taps and on the VREF string sit in wells of their own for this reason. A VDD outside 1.62 to 1.98 V has not been simulated.

## Specification rows

Each row of the specification, with its limit and the worst figure of the three corners. The project's own rows are in the README's results table.

| row | limit | worst | corner | source | run |
|---|---|---|---|---|---|
| decision delay, 5 mV overdrive | at most 2.5 ns | 0.94 ns | ss_cold | extracted | CI 87444b9 |
| decision delay, stretch | at most 1.5 ns | 0.94 ns, met | ss_cold | extracted | CI 87444b9 |
| residual offset, worst of 20 seeds | at most 2 mV | 1.27 mV | ss_cold | extracted, RTL | CI 87444b9 |
| residual offset, stretch | at most 1 mV | 1.27 mV, missed in 3 of 60 runs | ss_cold | extracted, RTL | CI 87444b9 |
| calibration time | at most 48 cycles | 46 cycles | all three | extracted, kit cells | CI 87444b9 |
| trip point, 6 % per us ramp | within 1 % | 0.30 % | ss_cold, 3.3 V | extracted, RTL | CI 87444b9 |
| input-referred noise | at most 0.6 mV rms | 0.32 mV rms, an estimate | ff_hot | schematic | CI 87444b9 |
| total power at VBAT 3.7 V | at most 2 mW | 1.46 mW | tt | extracted, kit cells | CI 87444b9 |
| wrong ratio outputs, staircase 2.5 to 5.5 V | 0 | 0 | all three | extracted, RTL | CI 87444b9 |
| bias start-up, within 5 % | at most 2 us | 0.65 us | ss_cold | schematic | CI 87444b9 |
| model delay against the transistors, 5 mV, not a fitted point | within 15 % | 0.41 % | tt | model and extracted | CI 87444b9 |
| logic bench failures, three corners' parameters, outside the 8 listed misses | 0 | 0 | | model, RTL | CI 87444b9 |
| unknown outputs after reset | 0 | 0 | | RTL in Icarus | CI 87444b9 |
| setup slack at 200 MHz, slow and fast, 5 % derate | at least 0 | 0.112 ns | slow | routed | CI 87444b9 |
| hold slack, the same | at least 0 | 0.101 ns | fast | routed | CI 87444b9 |
| routing, DRC and antenna violations | 0 | 0 | | routed | CI 87444b9 |

## Plots

| plot | |
|---|---|
| ![delay against overdrive](delay_overdrive.png) | Decision delay against overdrive in both directions, extracted comparator (points) and the model's law (lines) fitted at 1, 2, 10 and 50 mV, model-params df29f59. Every decision resolved within the clock's high phase, down to 0.2 mV. |
| ![trip error against temperature](trip_temperature.png) | Trip error at 6 %/us against temperature, rising and falling ramps, model at tt and 1.8 V, HYST = 0, model-trip df29f59 |
| ![residual offset](residual_histogram.png) | Residual offset after calibration over 10,000 dice a corner, model, model-stats df29f59 |
| ![trim transfer](trim_transfer.png) | Preamplifier null against trim code, extracted comparator (points) and the model (lines), model-params df29f59 |
| ![layout of turc_comp](turc_comp_layout.png) | The drawn comparator core, 13,442 um2, `make layout-png` on commit 87444b9 |

`make datasheet-plots` redraws the first four from the records of those runs (scripts/datasheet_plots.tcl with gnuplot), and `make layout-png` the last.
