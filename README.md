# TURC

TURC is a self-calibrating three-threshold ratio selector for a SKY130 power-management chip. It watches the 2.5 V to 5.5 V battery input of a reconfigurable switched-capacitor converter and tells the converter whether to run 4:3, 3:2 or 2:1, or that the battery is below its 2.7 V floor. A res_high_po divider from VBAT puts three taps on one scale, so that each tap crosses the 0.9 V reference exactly when VBAT crosses its threshold (2.7 V, 3.3 V and 4.2 V). Three clocked comparators compare the taps with VREF on every rising edge of the converter's 200 MHz phase clock. Each comparator is a preamplifier, a StrongARM latch and a set-reset output buffer, and each carries a 5-bit trim DAC. After every reset the logic shorts the preamplifier inputs to VREF and runs a successive-approximation search on all three trim codes at once, so the comparator offsets are cancelled at every power-up.

```
 VBAT ─┬─ R_d ─┬─ TAP1 ─ R_c ─┬─ TAP2 ─ R_b ─┬─ TAP3 ─ R_a ─ VSS
       │       = C_f          = C_f          = C_f
       │    ┌──┴──────────┐ ┌─┴───────────┐ ┌┴────────────┐
 VREF ─┼────┤ turc_comp 1 │ │ turc_comp 2 │ │ turc_comp 3 │  switches, preamp with trim pair,
       │    │             │ │             │ │             │  trim DAC, latch, output buffer
 CLK ──┼─ clkbuf ─────────┴─┴─────────────┴─┴──┬──────────┘
       │  bias ─ IB1..3, BIAS_OK   TRIM, CAL ▲  │ ABOVE_RAW[3:1]
 RST_N ┴─────────────── HYST[1:0] ──── turc_logic ── UV R43 R32 R21, ABOVE[3:1], CAL_DONE
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit 87444b9 on 2026-12-25 (8 cores), which ran `signoff run` on signoff/turc_comp.toml and signoff/turc.toml and ended SIGNOFF PASS and SIGNOFF OPEN. turc_comp is drawn: signoff/turc_comp.toml passed DRC (KLayout and Magic), LVS and extraction, its delay row on the extraction and its planted layout fault. Every bench of signoff/turc.toml that instantiates turc_comp simulated its extraction (circuit column "extracted"); the other blocks are simulated from their schematics, since only turc_comp is drawn, and signoff's own lines therefore say "on the schematic". In the logic column, RTL means turc_logic ran as SystemVerilog in Icarus through d_cosim, cells means the synthesised logic ran as kit cells at transistor level, model means the logic ran inside the behavioural model in Icarus, routed means the stock OpenROAD flow, and none means the bench has no logic.

Everything that failed is on the list in signoff/pending: tap_recovery, a row of our own, and the fourth ratio, which is not built yet. The datasheet (doc/datasheet.md) gives the figures an integrator needs, each with its corner, source and run.

| row | limit | tt | ss_cold | ff_hot | circuit | logic | status |
|---|---|---|---|---|---|---|---|
| delay, 5 mV about the comparator's own trip point, worse polarity | at most 2.5 ns (stretch 1.5) | 0.70 | 0.94 | 0.63 | extracted | none | met, stretch met |
| delay_hot_low (own), the same at ss, 125 C, 1.62 V | at most 2.5 ns (stretch 1.5) | | 1.05 | | extracted | none | met, stretch met |
| unresolved_band (own), inputs about the trip whose latch outputs are under VDD/2 apart at the clock's fall, also at ss, 125 C, 1.62 V | at most 0.1 mV | 0 | 0 / 0 | 0 | extracted | none | met (zero means under 2 uV) |
| offset, residual after calibration, worst of 20 seeds | at most 2 mV (stretch 1) | 1.05 | 1.27 | 0.94 | extracted | RTL | met; stretch missed |
| offset_hot_low (own), the same at ss, 125 C, 1.62 V | at most 2 mV | | 1.26 | | extracted | RTL | met |
| offset_unresolved, offset_unresolved_hot_low (own), unresolved votes and trials in those runs | 0 | 0 | 0 / 0 | 0 | extracted | RTL | met |
| untrimmed_sigma (own), 20 seeds | at most 3.5 mV | 2.77 | 2.74 | 2.76 | extracted | RTL | met |
| offset_hot_tap (own), calibration with the tap at 1.833 V, 125 C, 1.62 V | at most 2 mV | 0.92 | 0.90 | 0.87 | extracted | RTL | met |
| held_code_offset (own), 5 seeds, -40 C / 125 C | at most 2 mV | 1.27 / 1.02 | | | extracted | RTL | met |
| function_tt and function, wrong ratio outputs | 0 errors | 0 | 0 | 0 | extracted | RTL | met |
| trip, error at 2.7 / 3.3 / 4.2 V | at most 1 % | 0.18 / 0.21 / 0.21 | 0.27 / 0.30 / 0.30 | 0.15 / 0.18 / 0.18 | extracted | RTL | met |
| calibration, release to CAL_DONE | at most 48 cycles | 46 | 46 | 46 | extracted | cells | met |
| power at VBAT 3.7 V, once the search clock has stopped | at most 2 mW | 1.46 | | | extracted | cells | met |
| noise, input-referred | at most 0.6 mV rms | 0.29 | 0.28 | 0.32 | schematic | none | met |
| startup, bias within 5 % | at most 2 us | 0.51 | 0.65 | 0.22 | schematic | none | met |
| logic_reset | 0 unknowns | 0 (Icarus) | | | | RTL | met |
| model_delay, model against transistor delay at 5 mV, not among the fitted overdrives | within 15 % | 0.41 | 0.02 | 0.11 | model and extracted | none | met |
| model_delay_unfitted (own), largest error at 0.2, 0.5, 5 and 20 mV | at most 15 % | 0.72 | 0.96 | 0.83 | model and extracted | none | met |
| model_missed (own), model's missed decisions against the transistors', 0.2 to 50 mV | 0 | 0 | 0 | 0 | model and extracted | none | met (neither side missed any) |
| model_param_drift (own), fresh fit against model/params | at most 10 % | 0 | 0 | 0 | model and extracted | none | met |
| model_trim_step / model_trim_cover (own), the model's step and range over sigma | 0.9 to 1.2 mV, at least 4 | 1.025 / 6.43 | 1.022 / 6.37 | 1.022 / 6.41 | model and extracted | none | met |
| logic_bench, failing cases of 28 at each of the three corners' parameters, outside the listed misses | 0 | 0 | | | | model | met; 8 listed misses (tests/cases/logic_bench_misses.txt) |
| flow_setup / flow_hold / flow_route, 200 MHz, slow and fast with 5 % derate, with the clock gates | at least 0 ns, at least 0 ns, 0 | 0.112 / 0.101 / 0 | | | | routed | met |
| handover (own), errors at 2.65 and 4.3 V | 0 | 0 / 0 | 0 / 0 | 0 / 0 | extracted | RTL | met |
| tap_recovery (own), TAP3 shortfall at the edge of the first registered decision | at most 4.5 mV | 4.15 | 5.52 | 2.51 | extracted | RTL | open (signoff/pending) |
| early_reset / own_offsets (own) | at most 1 code, at most 1.5 mV | 0 / 0.73 | 0 / 0.43 | 0 / 0.73 | extracted | RTL | met |
| trim_step / range / drift (own) | 0.9 to 1.2, at least 14, at most 1 mV | 1.025 / 15.86 / 0.18 | 1.022 / 15.81 / 0.17 | 1.022 / 15.81 / 0.19 | schematic | none | met |
| trim_monotonic, trim_half_step, trim_step_min (own) | 0 codes, 0.4 to 0.65 mV, at least 0.5 mV | 0 / 0.523 / 0.98 | 0 / 0.526 / 0.96 | 0 / 0.517 / 1.00 | schematic | none | met |
| powerup_back, 100 ns and 100 us ramps (own) | at most 1 uA | 2.5e-12 | 5.3e-12 | 4.6e-12 | extracted | RTL | met |
| powerup_function (own) | 0 errors | 0 | 0 | 0 | extracted | RTL | met |
| preamp_cm / gain / pole (own) | at least 1.1 V, 6 to 10, at least 300 MHz | 1.44 / 6.57 / 372 | 1.34 / 6.11 / 305 | 1.50 / 6.90 / 442 | schematic | none | met |
| preamp_cm_hot_low, 125 C and 1.62 V (own) | at least 1.1 V | 1.16 | 1.17 | 1.14 | schematic | none | met |
| decision_glitches / decision_slack (own) | 0, at least 0.5 ns | 0 / 3.91 | 0 / 3.45 | 0 / 3.83 | extracted | none | met |
| decision_glitches_hot_low, ff, 125 C, 1.62 V (own) | 0 | | | 0 | extracted | none | met |
| vref_load / tap_leak, 125 C and 1.62 V (own) | at most 4 uA, at most 100 nA | 2.53 / 2.2 | 2.30 / 1.9 | 2.87 / 0.6 | schematic | none | met |
| clock_edge (own) | at most 100 ps | 62 | 76 | 59 | schematic | none | met |
| hysteresis_rise / hysteresis_fall (own), HYST = 3, trip error against the threshold times 1 plus or minus 0.68 % | at most 1 % | 0.012 / 0.038 | 0.040 / 0.000 | 0.009 / 0.025 | extracted | RTL | met |
| hysteresis_width (own), against 12 steps of 1.02 mV | within 15 % | 2.0 | 2.9 | 1.2 | extracted | RTL | met |
| hysteresis_hold_rise / hysteresis_hold_centre (own), changes of ABOVE in 200 edges under a ripple of a quarter of the width | at most 1 | 1 / 0 | 1 / 0 | 1 / 0 | extracted | RTL | met |
| function_hysteresis (own), HYST = 3, staircase up and down through each threshold | 0 errors | 0 | | | extracted | RTL | met |

Hysteresis control (HYST[1:0], doc/logic.md) shifts each comparator's calibrated code by 0, 2, 4 or 6 steps against its last decision. Its rows above were run on comparator 2 with the logic and on the whole circuit at tt. The search state, the HYST setting and each comparator's effective code run from the kit's clock gate sky130_fd_sc_hd__dlclkp_1. On the power bench at tt the gates saved 0.247 mW: 1.456 mW with them and 1.703 mW with every gate enable tied to 1 (tests/cases/logic_ungated_clocks.patch), both `signoff sim signoff/turc.toml power --corner tt --samples 0` on the working tree before commit df29f59, with the power window after the search clock has stopped. The model's delay law is now fitted at 1, 2, 10 and 50 mV and judged at the others, and the model bench and the logic bench read each corner's parameters from model/params. With the trim DAC's settling in the model, bit 2 of the search now waits three edges, which brings the calibration to 46 cycles (doc/logic.md, Sequence).

vref_load counts three trim strings. Each string is 12% more resistive than in the first drawn comparator, so that a fourth will still fit the 4 uA (2.87 uA times four thirds is 3.83 uA).

A third draw of offset seeds was run outside CI on the search before bit 2 waited a third edge (doc/comparator.md, Results): worst residual 1.16 mV at ss_cold and 1.02 mV at ss, 125 C, 1.62 V, with no unresolved vote or trial. The crossings of the specification's ranges were run once outside CI on this drawing at commit 37699e9, before the hysteresis logic (doc/verification.md, Crossings), and every row held there. The planted faults are [[fault]] entries, each a patch applied to a copy: bias_no_kick (must fail the startup row), layout_main_finger (LVS of turc_comp), trim_tail_fingers (model_trim_step, through the trim step that the model takes from the extracted comparator), logic_majority_twice (the logic bench) and hysteresis_sign (the hysteresis shift with the wrong sign, hysteresis_hold_centre). All five were caught in this run.

## Pins

| pin | direction | range | meaning |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 125 C | core supply and ground |
| VBAT | analog in | 2.5 to 5.5 V | battery; may be present while VDD is off |
| VREF | analog in | 0.9 V | reference from the bench; may be driven while VDD is off |
| CLK | in | 200 MHz, VDD levels | the converter's phase clock; the comparators decide on its rising edge |
| RST_N | in | VDD levels | asynchronous active-low reset. RST_N must be low until VDD reaches 1.62 V, and every reset must hold it low for at least ten clock cycles (50 ns). On a supply ramp of 100 ns it may be released as VDD crosses 1.62 V, and on a slower ramp once VDD has settled. Calibration starts at its release, or when BIAS_OK rises if that is later |
| HYST1, HYST0 | in | VDD levels | hysteresis of 0, 2, 4 or 6 trim steps (0, 0.45, 0.91 or 1.36 % of each threshold), static or changed at any time; synchronised inside |
| ABOVE3, ABOVE2, ABOVE1 | out | VDD levels | registered decisions, ABOVEk high when VBAT is above threshold k (2.7, 3.3, 4.2 V) |
| UV, R43, R32, R21 | out | VDD levels | one-hot ratio select; UV below 2.7 V, then 4:3, 3:2 and 2:1 |
| CAL_DONE | out | VDD levels | high once every trim code is found and ABOVE holds a decision made on the taps |

## Placing TURC in a chip

The IP is the subcircuit turc in circuits/turc.spice, with the ports of the pin table in the order VDD VSS VBAT VREF CLK RST_N HYST1 HYST0 ABOVE3 ABOVE2 ABOVE1 UV R43 R32 R21 CAL_DONE. It needs these files:

| view | files |
|---|---|
| netlist | every circuits/*.spice: turc and the blocks below it (turc_divider, turc_bias, turc_clkbuf and turc_comp with turc_inswitch, turc_preamp, turc_trimdac, turc_latch and turc_buffer) |
| logic | build/logic/turc_logic.spice, written by `make logic` from sky130_fd_sc_hd cells, for LVS and transistor-level simulation, or rtl/turc_logic.sv to synthesise turc_logic in the chip's own flow. The RTL instantiates the kit's clock gate sky130_fd_sc_hd__dlclkp_1 five times, so its simulation needs the kit's Verilog cell models |
| layout | layout/, the Magic scripts that draw the comparator turc_comp into build/layout when `make layout` runs. The divider, bias, clock buffer and the top level are not drawn yet |

The netlists hold kit devices only. The wire loads that we estimated for the top level are bench loads in benches/turc_harness.spice, so an LVS of the placed IP meets no capacitor of ours and its extraction replaces them. The benches assume the following around turc, and a placement that departs from it should be simulated again:

| net | what the benches assume |
|---|---|
| VREF | 0.9 V behind 100 Ohm, the only source impedance simulated; the datasheet (Operating conditions) gives the current it must supply |
| CLK | 200 MHz, 50 % duty cycle, 50 ps edges from a 50 Ohm source in the whole-circuit benches (80 ps in the delay, decision and model benches) |
| VDD, VBAT, RST_N, HYST1, HYST0 | 0.5 Ohm, 0.2 Ohm and 1 kOhm sources |
| outputs | the input of one sky130_fd_sc_hd__buf_1 each in the transistor benches, 10 fF in the logic flow |
| wiring inside turc | 15 fF on each tap, 30 fF on VREF and CAL, 10 fF on CK1 to CK3, CKL, BIAS_OK and each bias output, 12 fF on each decision and trim bit, 5 fF on the bias mirror gates and the clock buffer's inner node. This is about 80 um of minimum-width metal at 0.15 fF/um between comparators placed 60 um apart beside the logic |

## Using it

Two commands do everything on a fresh machine of this kind (the EDA tools of the machine image, with tcllib from the distribution):

| command | what it does |
|---|---|
| `make run` | builds the logic views, draws the layout and runs the function bench of signoff/turc.toml at tt, printing the ratio that TURC selects at each VBAT level of a staircase from 2.5 V to 5.5 V, and where its waveform table lies. The run simulates turc_comp from the Magic extraction of the drawn layout (its [[cell]] entry in signoff/turc.toml), the other blocks from their schematics in circuits/ and the logic as RTL through d_cosim. The netlist it used is build/run/spec/function/tt/cells.spice |
| `make test` | builds everything from source, runs the project's own tests, then `signoff run` on signoff/turc_comp.toml (the drawn comparator: DRC, LVS, extraction and its delay row) and on signoff/turc.toml (every row, with the comparator simulated from its extraction) |

Other targets:

| target | what it does |
|---|---|
| `make layout` | draws turc_comp into build/layout |
| `make layout-png` | redraws doc/turc_comp_layout.png |
| `make logic-bench` | runs the self-checking logic bench around the behavioural model in Icarus (doc/logic.md) |
| `make flow` | runs the stock OpenROAD flow on turc_logic into build/flow and prints its slacks and violations (doc/logic.md) |
| `make output-timing` | times each output of the routed logic from its clock pin at the flow's slow and fast corners (OpenSTA on the results of `make flow`) |
| `make test-model` | calibrates the model with the committed ss_cold parameters, with the search as built and with bit 3 waiting two edges (part of `make test`) |
| `make model-params` | fits the model's parameters to transistor runs at tt, ss_cold and ff_hot and at tt with -40 C, 125 C, 1.62 V and 1.98 V, and writes the corners' parameters into model/params, where the model bench and the logic bench read them in CI |
| `make model-stats`, `make model-trip`, `make model-sweep` | the model's long records: 10,000 calibrations a corner with the hysteresis widths and clamps, trip points against ramp rate, temperature and supply at HYST = 0 and 3, and a VBAT sweep from 0 V to 5.5 V and back under a ripple at each HYST setting |
| `make datasheet-plots` | redraws the datasheet's plots from those records (needs gnuplot, which CI does not install) |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges (doc/verification.md) |
| `make trip-gates` | runs the trip bench at ss_cold and 3.3 V with the synthesised logic at transistor level (doc/verification.md) |

Every target in this table except `make test-model` runs outside CI. The model's records write their results into doc/model.md, failures too, with the command and the commit.

The project needs the `signoff` command of this machine. It is the project's sign-off, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which the run prints. `.ci/run` installs the distribution packages, checks the tools and calls `make test`.

## Layout of the project

| folder | content |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, turc.spice at the top; turc_divider.spice is typed out by scripts/divider.tcl |
| layout/ | one Magic script a block of the comparator core (turc_inswitch, turc_preamp, turc_trimdac, turc_latch, turc_buffer), the drawing procedures they share (draw.tcl), and turc_comp.tcl, which places the block cells and wires them |
| rtl/ | turc_logic.sv, the calibration sequencer, hysteresis control, decision register and ratio decoder |
| model/ | the real-number SystemVerilog model: divider, comparator and the top around rtl/turc_logic.sv; model/params holds each corner's fitted parameters, written by `make model-params` |
| flow/ | the script, configuration and constraints of the stock OpenROAD flow for turc_logic |
| benches/ | ngspice decks, one a bench (trip_gates.sp is typed out from trip.sp), the harness around the whole circuit, the d_cosim view of the logic, the offset bench's search, and the model's testbenches (logic_bench.sv and the model_*.sv records) with the decks of the model bench (model_*.sp) |
| scripts/ | Yosys synthesis, the transistor-level netlist writer, the divider generator, the writer of the transistor-level trip deck, the bench checks, the deck writer of the command benches, the layout picture, the model bench with its fit (model.tcl), the writer of the model's records (model_record.tcl) and the datasheet plots |
| signoff/ | turc.toml, turc_comp.toml for the drawn core, the locked turc.limits.toml, and pending |
| crossings/ | the configuration with the crossing corners, run by `make crossings` |
| tests/ | tests of the logic, the offset search and the checks; tests/cases holds the inputs we wrote, tests/faults the planted faults |
| doc/ | the datasheet (doc/datasheet.md), design notes of the blocks, the model and the layout, the design review and the design failures met |

## Run times

The `.ci/run` on a clean clone of commit 87444b9 (8 cores, comparator simulated from its extraction) took 53.4 minutes of wall time and 327 minutes of user CPU (331 with system time), for the builds, the tests and both sign-off runs. This misses the 30-minute aim of the specification and the 40 minutes that the runs of commit 37699e9 met (35.2 minutes, 237 CPU-minutes). Of the extra 90 CPU-minutes, about 28 are the new hysteresis benches with function_hysteresis, about 25 the logic at transistor level, which grew from 36 to 67 flip-flops and 5 clock gates and which the power bench now runs for 570 ns instead of 400 ns so that its window starts after the search clock has stopped (calibration, power and clock), and about 4 the model bench's trip search and trim transient. The rest is spread over benches whose decks did not change (offset 8, powerup 8 and early_reset 6 CPU-minutes more), which now compile the kit's cell models with the RTL, and may also be run-to-run spread, which was 12 % between the two runs of commits c4afbba and 37699e9. The wall time also has a tail: function_hysteresis, a single run of 559 s, started among the last runs. On a machine with 2 cores the CPU time would take about 165 minutes of wall time; this is an estimate that was not run.

The sign-off runs each ngspice simulation on one thread, and the flow uses two cores. A run's time below is from the first file of its run folder being written to the last, so it is wall time with eight runs side by side, close to its CPU time.

| bench (extracted turc_comp, commit 87444b9) | runs | time of all runs | longest run |
|---|---|---|---|
| offset | 83 | 4444 s | 73 s |
| trip | 9 | 1931 s | 224 s |
| powerup | 6 | 1669 s | 408 s |
| calibration | 3 | 1555 s | 538 s |
| early_reset | 3 | 1295 s | 566 s |
| function | 3 | 1140 s | 418 s |
| held_code | 10 | 915 s | 105 s |
| power | 1 | 861 s | 861 s |
| decision | 4 | 832 s | 221 s |
| handover | 6 | 793 s | 136 s |
| model | 3 | 744 s | 287 s |
| hysteresis | 3 | 707 s | 247 s |
| function_hysteresis | 1 | 559 s | 559 s |
| hysteresis_centre | 3 | 407 s | 145 s |
| clock | 3 | 320 s | 108 s |
| flow | 1 | 229 s | 229 s |
| other benches (trim, vrefload, startup, delay, logic, preamp, noise, reset) | 24 | 300 s | 46 s |

The planted faults took 418 s more, most of it in the model bench that trim_tail_fingers reruns at three corners and the hysteresis_centre runs of hysteresis_sign.

The long records run outside CI. `make model-params` took 12.2 minutes of wall time on three cores and 37 CPU-minutes on commit 7851bc2; its run for commit df29f59 went at two and one runs side by side and was not timed. On commit df29f59 the records of `make model-stats`, `make model-trip` and `make model-sweep` (now at several HYST settings) took about a quarter of an hour together on four cores, an estimate from the session, not a measurement, and `make flow` 3.8 minutes in CI.

Against the CI preview of commit 5f1af2b (63.6 minutes, 440 CPU-minutes), the time went down because the cosim decks give the analog part ngspice's default trtol back (`set xtrtol=7`), the trip ramp starts at 0.98 of the threshold instead of 0.97, the offset search starts two cycles after CAL_DONE unless the tap was held away from VREF and its run stops when the search is done, and early_reset's late release follows the first CAL_DONE instead of a fixed 1.65 us. Before the dummies of the trim string were tied, the calibration and power runs on the extraction had no operating point and ran into their time-outs.
