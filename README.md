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

The figures below come from one run of `.ci/run` on a clean clone of commit 37699e9 on 2026-12-25 (8 cores), which ran `signoff run` on signoff/turc_comp.toml and signoff/turc.toml and ended SIGNOFF PASS and SIGNOFF OPEN. turc_comp is drawn: signoff/turc_comp.toml passed DRC (KLayout and Magic), LVS and extraction, its delay row on the extraction and its planted layout fault. Every bench of signoff/turc.toml that instantiates turc_comp simulated its extraction (circuit column "extracted"); the other blocks are simulated from their schematics, since only turc_comp is drawn, and signoff's own lines therefore say "on the schematic". In the logic column, RTL means turc_logic ran as SystemVerilog in Icarus through d_cosim, cells means the synthesised logic ran as kit cells at transistor level, model means the logic ran inside the behavioural model in Icarus, routed means the stock OpenROAD flow, and none means the bench has no logic.

Everything that failed is on the list in signoff/pending: tap_recovery, a row of our own, and the fourth ratio and hysteresis control, which are not built yet. The datasheet (doc/datasheet.md) gives the figures an integrator needs, each with its corner, source and run.

| row | limit | tt | ss_cold | ff_hot | circuit | logic | status |
|---|---|---|---|---|---|---|---|
| delay, 5 mV about the comparator's own trip point, worse polarity | at most 2.5 ns (stretch 1.5) | 0.70 | 0.94 | 0.63 | extracted | none | met, stretch met |
| delay_hot_low (own), the same at ss, 125 C, 1.62 V | at most 2.5 ns (stretch 1.5) | | 1.04 | | extracted | none | met, stretch met |
| unresolved_band (own), inputs about the trip whose latch outputs are under VDD/2 apart at the clock's fall, also at ss, 125 C, 1.62 V | at most 0.1 mV | 0 | 0 / 0 | 0 | extracted | none | met (zero means under 2 uV) |
| offset, residual after calibration, worst of 20 seeds | at most 2 mV (stretch 1) | 1.05 | 1.14 | 0.92 | extracted | RTL | met; stretch missed |
| offset_hot_low (own), the same at ss, 125 C, 1.62 V | at most 2 mV | | 1.26 | | extracted | RTL | met |
| offset_unresolved, offset_unresolved_hot_low (own), unresolved votes and trials in those runs | 0 | 0 | 0 / 0 | 0 | extracted | RTL | met |
| untrimmed_sigma (own), 20 seeds | at most 3.5 mV | 2.79 | 2.73 | 2.76 | extracted | RTL | met |
| offset_hot_tap (own), calibration with the tap at 1.833 V, 125 C, 1.62 V | at most 2 mV | 0.90 | 0.90 | 0.87 | extracted | RTL | met |
| held_code_offset (own), 5 seeds, -40 C / 125 C | at most 2 mV | 1.26 / 1.02 | | | extracted | RTL | met |
| function_tt and function, wrong ratio outputs | 0 errors | 0 | 0 | 0 | extracted | RTL | met |
| trip, error at 2.7 / 3.3 / 4.2 V | at most 1 % | 0.18 / 0.21 / 0.21 | 0.27 / 0.30 / 0.30 | 0.15 / 0.18 / 0.18 | extracted | RTL | met |
| calibration, release to CAL_DONE | at most 48 cycles | 45 | 45 | 45 | extracted | cells | met |
| power at VBAT 3.7 V | at most 2 mW | 1.54 | | | extracted | cells | met |
| noise, input-referred | at most 0.6 mV rms | 0.29 | 0.28 | 0.32 | schematic | none | met |
| startup, bias within 5 % | at most 2 us | 0.51 | 0.65 | 0.22 | schematic | none | met |
| logic_reset | 0 unknowns | 0 (Icarus) | | | | RTL | met |
| model_delay, model against transistor delay at 5 mV | within 15 % | 0.17 | 0.22 | 2.39 | model and extracted | none | met |
| model_trim_step / model_trim_cover (own), the model's step and range over sigma | 0.9 to 1.2 mV, at least 4 | 1.025 / 6.43 | 1.022 / 6.37 | 1.022 / 6.41 | model and extracted | none | met |
| logic_bench, failing cases of 16 | 0 | 0 | | | | model | met |
| flow_setup / flow_hold / flow_route, 200 MHz, slow and fast with 5 % derate | at least 0 ns, at least 0 ns, 0 | 0.568 / 0.090 / 0 | | | | routed | met |
| handover (own), errors at 2.65 and 4.3 V | 0 | 0 / 0 | 0 / 0 | 0 / 0 | extracted | RTL | met |
| tap_recovery (own), TAP3 shortfall at the edge of the first registered decision | at most 4.5 mV | 4.15 | 5.53 | 2.51 | extracted | RTL | open (signoff/pending) |
| early_reset / own_offsets (own) | at most 1 code, at most 1.5 mV | 0 / 0.73 | 0 / 0.43 | 0 / 0.73 | extracted | RTL | met |
| trim_step / range / drift (own) | 0.9 to 1.2, at least 14, at most 1 mV | 1.025 / 15.86 / 0.18 | 1.022 / 15.81 / 0.17 | 1.022 / 15.81 / 0.19 | schematic | none | met |
| trim_monotonic, trim_half_step, trim_step_min (own) | 0 codes, 0.4 to 0.65 mV, at least 0.5 mV | 0 / 0.523 / 0.98 | 0 / 0.526 / 0.96 | 0 / 0.517 / 1.00 | schematic | none | met |
| powerup_back, 100 ns and 100 us ramps (own) | at most 1 uA | 4.8e-12 | 5.6e-12 | 9.3e-12 | extracted | RTL | met |
| powerup_function (own) | 0 errors | 0 | 0 | 0 | extracted | RTL | met |
| preamp_cm / gain / pole (own) | at least 1.1 V, 6 to 10, at least 300 MHz | 1.44 / 6.57 / 372 | 1.34 / 6.11 / 305 | 1.50 / 6.90 / 442 | schematic | none | met |
| preamp_cm_hot_low, 125 C and 1.62 V (own) | at least 1.1 V | 1.16 | 1.17 | 1.14 | schematic | none | met |
| decision_glitches / decision_slack (own) | 0, at least 0.5 ns | 0 / 3.92 | 0 / 3.46 | 0 / 3.84 | extracted | none | met |
| decision_glitches_hot_low, ff, 125 C, 1.62 V (own) | 0 | | | 0 | extracted | none | met |
| vref_load / tap_leak, 125 C and 1.62 V (own) | at most 4 uA, at most 100 nA | 2.53 / 2.2 | 2.30 / 1.9 | 2.87 / 0.6 | schematic | none | met |
| clock_edge (own) | at most 100 ps | 68 | 83 | 66 | schematic | none | met |

vref_load counts three trim strings. Each string is 12% more resistive than in the first drawn comparator, so that a fourth will still fit the 4 uA (2.87 uA times four thirds is 3.83 uA).

A third draw of offset seeds was run outside CI (doc/comparator.md, Results): worst residual 1.16 mV at ss_cold and 1.02 mV at ss, 125 C, 1.62 V, with no unresolved vote or trial. The crossings of the specification's ranges were run once outside CI on this drawing (doc/verification.md, Crossings), and every row held there. The planted faults are [[fault]] entries, each a patch applied to a copy: bias_no_kick (must fail the startup row), layout_main_finger (LVS of turc_comp), trim_tail_fingers (model_trim_step, through the trim step that the model takes from the extracted comparator) and logic_majority_twice (the logic bench).

## Pins

| pin | direction | range | meaning |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 125 C | core supply and ground |
| VBAT | analog in | 2.5 to 5.5 V | battery; may be present while VDD is off |
| VREF | analog in | 0.9 V | reference from the bench; may be driven while VDD is off |
| CLK | in | 200 MHz, VDD levels | the converter's phase clock; the comparators decide on its rising edge |
| RST_N | in | VDD levels | asynchronous active-low reset. RST_N must be low until VDD reaches 1.62 V. On a supply ramp of 100 ns it may be released as VDD crosses 1.62 V, and on a slower ramp once VDD has settled. Calibration starts at its release, or when BIAS_OK rises if that is later |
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

The `.ci/run` on a clean clone of commit 37699e9 (8 cores, comparator simulated from its extraction) took 35.2 minutes of wall time and 237 minutes of user CPU (239 with system time), for the builds, the tests and both sign-off runs. The run of commit c4afbba just before it gave the same figures in 27.9 minutes and 209 CPU-minutes, but its trim_tail_fingers fault stopped at its patch, which saves about 5 CPU-minutes, so the two runs differ by about 12% on the same work. The target of 231 CPU-minutes (the review's measurement) was met in the first run and missed by 8 CPU-minutes in the second, and the 40-minute limit on 8 cores was met in both. A single offset run took 34 to 41 s in the first and 42 to 59 s in the second, with the same deck and results, and a run of two offset seeds side by side with and without the deck's gmin and source step options took 108 and 109 s, so the options cost nothing. On a machine with 2 cores the CPU time would take 120 minutes or more of wall time, at CI's limit; this is an estimate that was not run.

New in these runs are the 20 offset seeds at ss, 125 C and 1.62 V (about 15 CPU-minutes) and the delay bench's trip search (5 s a run). The offset search has nine bits instead of ten and the trip ramp starts at 0.985 of the threshold instead of 0.98, which by an estimate from the shorter runs (not measured apart) saves about 10 CPU-minutes. The sign-off runs each ngspice simulation on one thread, and the flow uses two cores. A run's time below is from the first file of its run folder being written to the last, so it is wall time with eight runs side by side, close to its CPU time.

| bench (extracted turc_comp, commit 37699e9) | runs | time of all runs | longest run |
|---|---|---|---|
| offset | 83 | 3954 s | 59 s |
| trip | 9 | 1921 s | 226 s |
| powerup | 6 | 1210 s | 281 s |
| function | 3 | 1086 s | 383 s |
| early_reset | 3 | 934 s | 415 s |
| held_code | 10 | 884 s | 95 s |
| handover | 6 | 832 s | 147 s |
| decision | 4 | 798 s | 212 s |
| calibration | 3 | 762 s | 269 s |
| model | 3 | 522 s | 223 s |
| power | 1 | 313 s | 313 s |
| clock | 3 | 129 s | 44 s |
| trim | 3 | 116 s | 47 s |
| flow | 1 | 92 s | 92 s |
| other benches (vrefload, startup, delay, preamp, noise, logic, reset) | 21 | 155 s | 22 s |

The planted faults took 323 s more, most of it in the model bench that trim_tail_fingers reruns at three corners.

The long records run outside CI. `make model-params` took 12.2 minutes of wall time on three cores and 37 CPU-minutes (commit 7851bc2), and on commit 391058a `make model-stats model-trip model-sweep` took 4 minutes (11 CPU-minutes) and `make flow` 1.8 minutes.

Against the CI preview of commit 5f1af2b (63.6 minutes, 440 CPU-minutes), the time went down because the cosim decks give the analog part ngspice's default trtol back (`set xtrtol=7`), the trip ramp starts at 0.98 of the threshold instead of 0.97, the offset search starts two cycles after CAL_DONE unless the tap was held away from VREF and its run stops when the search is done, and early_reset's late release follows the first CAL_DONE instead of a fixed 1.65 us. Before the dummies of the trim string were tied, the calibration and power runs on the extraction had no operating point and ran into their time-outs.
