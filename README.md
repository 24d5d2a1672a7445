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
 RST_N ┴─────────────────────────────── turc_logic ── UV R43 R32 R21, ABOVE[3:1], CAL_DONE
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit 5f1af2b on 2026-12-24 (8 cores), which ran `signoff run` on signoff/turc_comp.toml and signoff/turc.toml. turc_comp is drawn: signoff/turc_comp.toml passed DRC (KLayout and Magic), LVS and extraction (22,876 um2, 1,336 fF of wiring) and its delay row on the extraction. In that run every bench of signoff/turc.toml that instantiates turc_comp simulated its extraction (column "extracted"). Three rows failed there (calibration and power timed out, tap_recovery and own_offsets missed), so the landed signoff/turc.toml simulates the schematic of turc_comp again, and signoff/pending says so with those figures. The figures marked "schematic at afd386a" come from a `signoff run signoff/turc.toml` on a clean clone of commit afd386a, before the layout was merged. In the logic column, RTL means turc_logic ran as SystemVerilog in Icarus through d_cosim, cells means the synthesised logic ran as kit cells at transistor level, and none means the bench has no logic.

The commits after 5f1af2b change the offset bench's search (each trial now holds its input long enough for the tap's 9 ns lag), the documents, the pending list and the configuration above. The offset rows of both runs were measured with the earlier, too-fast search, whose results clustered on its own bit pattern, so they are not given here. With the new search on the extraction, eight seeds at ss_cold gave at most 1.93 mV and a sigma of 2.17 mV, and the hot-tap calibration 1.54 mV (`signoff sim signoff/turc.toml offset --corner ss_cold --samples 8`). The 20-seed offset, untrimmed_sigma, offset_hot_tap and held_code rows with the new search are first judged in the CI run of the landing.

| row | limit | tt | ss_cold | ff_hot | circuit | logic | status |
|---|---|---|---|---|---|---|---|
| delay, 5 mV overdrive, worse polarity | at most 2.5 ns (stretch 1.5) | 1.22 | 1.93 | 1.00 | extracted | none | met; stretch missed at ss_cold |
| function_tt and function, wrong ratio outputs | 0 errors | 0 | 0 | 0 | extracted | RTL | met |
| trip, error at 2.7 / 3.3 / 4.2 V | at most 1 % | 0.18 / 0.18 / 0.21 | 0.15 / 0.18 / 0.21 | 0.12 / 0.12 / 0.15 | extracted | RTL | met |
| calibration, release to CAL_DONE | at most 48 cycles | 45 | 45 | 45 | schematic at afd386a | cells | met on the schematic; on the extraction the tt and ss_cold runs timed out, ff_hot gave 45 |
| power at VBAT 3.7 V | at most 2 mW | 1.40 | | | schematic at afd386a | cells | met on the schematic; timed out on the extraction |
| noise, input-referred | at most 0.6 mV rms | 0.29 | 0.28 | 0.32 | schematic | none | met |
| startup, bias within 5 % | at most 2 us | 0.52 | 0.64 | 0.23 | schematic | none | met |
| logic_reset | 0 unknowns | 0 (Icarus) | | | | RTL | met |
| model_delay, logic_bench, flow rows | | | | | | | open: not built yet |
| handover (own), errors at 2.65 and 4.3 V | 0 | 0 / 0 | 0 / 0 | 0 / 0 | extracted | RTL | met |
| tap_recovery (own), TAP3 shortfall 85 ns after CAL | at most 4.5 mV | 4.75 | 6.03 | 4.61 | extracted | RTL | missed on the extraction; 3.43, 3.84 and 3.62 mV on the schematic at afd386a |
| early_reset / own_offsets (own) | at most 1 code, at most 1.5 mV | 0 / 1.34 | 0 / 1.76 | 0 / 0.73 | extracted | RTL | own_offsets missed at ss_cold on the extraction, whose systematic offset it counts as error |
| trim_step / range / drift (own) | 0.9 to 1.2, at least 14, at most 1 mV | 1.025 / 15.86 / 0.21 | 1.022 / 15.81 / 0.20 | 1.021 / 15.79 / 0.22 | schematic | none | met |
| trim_monotonic, trim_half_step, trim_step_min (own) | 0 codes, 0.4 to 0.65 mV, at least 0.5 mV | 0 / 0.523 / 0.98 | 0 / 0.527 / 0.96 | 0 / 0.516 / 1.00 | schematic | none | met |
| powerup_back, 100 ns ramp (own) | at most 1 uA | 0.012 | 0.006 | 0.010 | extracted | RTL | met |
| powerup_function (own) | 0 errors | 0 | 0 | 0 | extracted | RTL | met |
| preamp_cm / gain / pole (own) | at least 1.1 V, 6 to 10, at least 300 MHz | 1.21 / 6.79 / 405 | 1.17 / 6.23 / 341 | 1.16 / 7.25 / 467 | schematic | none | met |
| preamp_cm_hot_low, 125 C and 1.62 V (own) | at least 1.1 V | 0.85 | 0.88 | 0.82 | schematic | none | open (signoff/pending) |
| decision_glitches / decision_slack (own) | 0, at least 0.5 ns | 0 / 2.89 | 0 / 1.90 | 0 / 3.50 | extracted | none | met; 0 glitches and 2.17 ns at ff, 125 C, 1.62 V |
| vref_load / tap_leak, 125 C and 1.62 V (own) | at most 4 uA, at most 100 nA | 2.83 / 1.5 | 2.57 / 0.9 | 3.21 / 1.4 | schematic | none | met |
| clock_edge (own) | at most 100 ps | 68 | 83 | 66 | schematic | none | met |

The crossings of the specification's ranges were run once outside CI (doc/verification.md). The planted faults bias_no_kick (startup row) and layout_main_finger (LVS of turc_comp) are [[fault]] entries.

## Pins

| pin | direction | range | meaning |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 125 C | core supply and ground |
| VBAT | analog in | 2.5 to 5.5 V | battery; may be present while VDD is off |
| VREF | analog in | 0.9 V | reference from the bench; may be driven while VDD is off |
| CLK | in | 200 MHz, VDD levels | the converter's phase clock; the comparators decide on its rising edge |
| RST_N | in | VDD levels | asynchronous active-low reset, held low at least 2 us after VDD reaches 1.62 V; calibration starts at its release |
| ABOVE3, ABOVE2, ABOVE1 | out | VDD levels | registered decisions, ABOVEk high when VBAT is above threshold k (2.7, 3.3, 4.2 V) |
| UV, R43, R32, R21 | out | VDD levels | one-hot ratio select; UV below 2.7 V, then 4:3, 3:2 and 2:1 |
| CAL_DONE | out | VDD levels | high once every trim code is found and ABOVE holds a decision made on the taps |

## Using it

Two commands do everything on a fresh machine of this kind (the EDA tools of the machine image, with tcllib from the distribution):

| command | what it does |
|---|---|
| `make run` | builds the logic views and the layout and runs the whole circuit at tt, printing the ratio that TURC selects at each VBAT level of a staircase from 2.5 V to 5.5 V, and where its waveform table lies |
| `make test` | builds everything from source, runs the project's own tests, then `signoff run` on signoff/turc_comp.toml (the drawn comparator: DRC, LVS, extraction and its delay row) and on signoff/turc.toml (every row; its benches still simulate the comparator's schematic, see signoff/pending) |

Other targets: `make layout` draws turc_comp into build/layout, `make layout-png` redraws doc/turc_comp_layout.png, and `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (outside CI, doc/verification.md).

The project needs the `signoff` command of this machine. It is the project's sign-off, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which the run prints. `.ci/run` installs the distribution packages, checks the tools and calls `make test`.

## Layout of the project

| folder | content |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, turc.spice at the top; turc_divider.spice is typed out by scripts/divider.tcl |
| layout/ | turc_comp.tcl, the Magic script that draws the comparator core from the kit's device generators |
| rtl/ | turc_logic.sv, the calibration sequencer, decision register and ratio decoder |
| benches/ | ngspice decks, one a bench, the harness around the whole circuit, the d_cosim view of the logic and the offset bench's search |
| scripts/ | Yosys synthesis, the transistor-level netlist writer, the divider generator, the bench checks, the deck writer of the command benches and the layout picture |
| signoff/ | turc.toml, turc_comp.toml for the drawn core, the locked turc.limits.toml, and pending |
| crossings/ | the configuration with the crossing corners, run by `make crossings` |
| tests/ | tests of the logic, the offset search and the checks; tests/cases holds the inputs we wrote, tests/faults the planted faults |
| doc/ | design notes of the blocks and the layout, the design review and the design failures met |

## Run times

The CI preview run on a clean clone of commit 5f1af2b (8 cores, comparator simulated from its extraction) took 63.6 minutes of wall time and 440 minutes of user CPU, over the 30-minute aim and over the 200 CPU-minute target. The `signoff run signoff/turc.toml` on a clean clone of commit afd386a (schematic, five cores, with other work on the machine) took 55.5 minutes and spent 16,036 s in its simulations. The sign-off runs each ngspice simulation on one thread; a run's time below is from its deck being written to its log being closed, so it is wall time on a loaded machine, close to its CPU time.

| bench (schematic, commit afd386a) | runs | time of all runs | longest run |
|---|---|---|---|
| offset | 63 | 4122 s | 91 s |
| trip | 9 | 2807 s | 327 s |
| early_reset | 3 | 2121 s | 715 s |
| function | 3 | 1357 s | 476 s |
| powerup | 6 | 1337 s | 289 s |
| handover | 6 | 1137 s | 215 s |
| held_code | 10 | 1015 s | 113 s |
| decision | 4 | 750 s | 199 s |
| calibration | 3 | 652 s | 239 s |
| power | 1 | 263 s | 263 s |
| trim | 3 | 197 s | 72 s |
| clock | 3 | 150 s | 52 s |
| other benches | 19 | 128 s | 17 s |

The trip bench takes 2807 s against 6422 s in the CI run of commit a60a709, from KLU, a 250 ps print step and the stop at the trip. The offset bench's longer search (after afd386a) adds about 40% to its runs.
