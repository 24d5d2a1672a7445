# TURC logic

The logic block (`turc_logic`, rtl/turc_logic.sv) finds the three trim codes after every reset and then turns the comparator decisions into the ratio select. It holds the comparators in calibration while RST_N is low or the bias is not yet good. Once both are released it runs a successive-approximation search on all three 5-bit codes at once, with the preamplifier inputs shorted to VREF. It then lets the inputs return to the taps, waits for the tap filters to recover, and enables the decision register, the one-hot ratio outputs and CAL_DONE together. In operation it shifts each comparator's code away from its decision by the hysteresis that HYST selects.

## Ports

The SPICE views flatten the buses in this order, most significant bit first (HYST1 and HYST0 follow BIAS_OK). ABOVE_RAWk is the OUT pin of comparator k.

| port | direction | function |
|---|---|---|
| CLK | in | logic clock (CKL from the clock buffer), 200 MHz |
| RST_N | in | asynchronous active-low reset |
| BIAS_OK | in | high once the bias current is good, synchronised in two flops |
| HYST1..0 | in | hysteresis setting, static or changed at any time, synchronised in two flops |
| ABOVE_RAW3..1 | in | comparator decisions, settled 2.5 ns after the rising edge that made them |
| CAL | out | high while the comparators are in calibration |
| TRIM1_4..0, TRIM2_4..0, TRIM3_4..0 | out | effective trim codes of comparators 1 to 3 (calibrated code plus or minus the hysteresis), 16 while held |
| ABOVE3..1 | out | registered decisions, low until CAL_DONE |
| UV, R43, R32, R21 | out | one-hot ratio select, all low until CAL_DONE |
| CAL_DONE | out | high once the codes are found and ABOVE holds a decision made on the taps |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Sequence

Two flops synchronise the release of RST_N, and two more synchronise BIAS_OK. Both pairs are cleared asynchronously by RST_N. While either is low the logic sits in its held state: CAL high, every code at 16, CAL_DONE low, ABOVE at zero and no ratio output asserted. A fall of BIAS_OK at any later time returns the logic to this state three edges later, and calibration starts again when it comes back.

A single counter then steps through the sequence. The edge that resolves one bit also sets the trial of the next bit in all three codes. The logic then ignores the decisions of a few edges while the trim DAC settles, and takes the majority of the next three. A high majority means the offset is still positive, so the bit is kept, and a low majority clears it. Bit 4 is tried at the held code 16, which already has it set, so its three votes start on the first edge. Bit 3 moves the code by eight steps, the largest change of the search, and waits four edges. Bit 2 moves it by four steps and waits three, and bits 1 and 0 wait two. The five bits take 3 + 7 + 6 + 5 + 5 = 26 edges.

The wait of bit 3 comes from the drawn comparator. At the low codes the trim DAC's output sits about 50 kOhm from VREF down its string, and with the extracted wiring it settles with a time constant of about 6 ns. With a two-edge wait, the votes of a comparator whose offset lay within 1 mV of a trip saw up to 0.7 mV less correction than the settled code gives, and it calibrated one code low at ss_cold (doc/comparator.md). Bit 4 needs no wait, so the two edges moved from bit 4 to bit 3 and the sequence kept its length.

The third edge of bit 2 comes from the model. With the trim DAC's settling in the model (a time constant of 7.4 ns at ss_cold, measured on the extracted comparator), a two-edge wait leaves 26 % of a trial's code change unsettled at the first vote and 13 % at the second, which for bit 2 is half a step at the second vote. Over 3000 dice at ss_cold with decision noise the model then left 1.39 % of the comparators beyond 1 mV (worst 1.68 mV, two codes off), and with bit 2 waiting three edges 0.69 % (worst 1.32 mV). Every second vote now sees at most about a quarter of a step unsettled. The edge brings the sequence to 46 edges, and a third edge for bits 1 and 0 as well (0.38 %, worst 1.33 mV) would have left no margin to the 48 allowed. These were runs of model_stats outside the records, on the uncommitted working tree of 2026-12-25 with the parameters of `make model-params`.

Edges are counted from the release of RST_N with BIAS_OK already high (or from the rise of BIAS_OK when it comes later). Edge n samples the decision the comparators made on edge n-1.

| edge | action |
|---|---|
| 1 | first flop of each synchroniser goes high |
| 2 | synchronisers released, search starts with code 16 (trial of bit 4) |
| 3, 4 | first and second votes for bit 4 stored |
| 5 | bit 4 resolved with the third vote, trial of bit 3 set |
| 6 to 9 | decisions ignored while the trim DAC settles |
| 10, 11, 12 | votes for bit 3, bit 3 resolved on 12, trial of bit 2 set |
| 13, 14, 15 | decisions ignored |
| 16, 17, 18 | votes for bit 2, bit 2 resolved on 18, trial of bit 1 set |
| 23 | bit 1 resolved after two ignored edges and three votes, trial of bit 0 set |
| 28 | bit 0 resolved, CAL falls |
| 29 to 45 | inputs back on the taps, decisions ignored |
| 46 | CAL_DONE rises, ABOVE loads its first decision, ratio outputs valid |
| 77 | counter reaches QUIET, its clock stops |
| 78 | the trim codes take the hysteresis shift |

The whole sequence is 2 + 26 + 18 = 46 edges, within the 48 allowed. The 18 is the parameter SETTLE, which counts edges from the one that lowers CAL to the one that first loads ABOVE. We wait this long because the comparator input nodes share charge onto the taps when CAL falls, and the tap filters need about 90 ns to recover. With a two-edge wait, a run at VBAT 4.3 V gave a wrong first ratio. Note that the decision loaded on edge 46 was made on edge 45, 17 cycles (85 ns) after CAL fell. If the full 90 ns must pass before the decision itself, SETTLE = 19 gives 47 edges.

The trim search rounds rather than truncates because of the analog trim DAC. While CAL is high the trim pair's reference sits on tap 16, and in normal operation it moves to the half-step tap between 15 and 16. The code found is the last one that still leaves the offset positive, and the half step then centres the residual within plus or minus half a step. For example, with a step of 1.03 mV an offset of +7 mV ends at code 22, which leaves +0.31 mV on the taps.

## Decision register and ratio decoder

ABOVE is loaded from ABOVE_RAW on every rising edge from edge 46 on, except on the two edges that follow a change of ABOVEk while a hysteresis shift is applied (Hysteresis control). The decoder works on the registered thermometer code and resolves a bubble to its highest set bit.

| ABOVE3 | ABOVE2 | ABOVE1 | output |
|---|---|---|---|
| 1 | x | x | R21 |
| 0 | 1 | x | R32 |
| 0 | 0 | 1 | R43 |
| 0 | 0 | 0 | UV |

All four are low while CAL_DONE is low.

## Hysteresis control

HYST sets a hysteresis h of 2 × HYST trim steps, so 0, 2, 4 or 6. In operation comparator k runs at its calibrated code plus h while ABOVEk is low and minus h while it is high, clamped to 0 and 31. A higher code raises the trip point, so a comparator that reads below needs its tap h steps above the calibrated trip point to change, and one that reads above needs it h steps below. With the step of about 1.02 mV at the tap, h = 6 makes the band 1.36% of each threshold wide, centred on the calibrated trip point. For example, comparator 1 calibrated to code 22 runs at 28 while ABOVE1 is low and at 16 while it is high.

The rules are these.

| situation | rule |
|---|---|
| calibration | h is 0 whatever HYST says, so the codes found do not depend on it |
| after CAL_DONE | h stays 0 for 32 edges (parameter HOLD), so the taps recover from the switch charge before a decision is held by hysteresis |
| change of ABOVEk with h nonzero | the change is loaded at once, and the next two decisions of comparator k are not loaded |
| HYST changed in operation | two synchroniser flops, then the value is taken only once it has read the same on two consecutive edges |
| reset or loss of BIAS_OK | codes back to 16, h to 0, and a new calibration |

The pause after a change is needed because the loop has latency and a slow DAC in it. The decision made on edge n loads ABOVE on edge n+1, while the latch decides on that same edge with the old code still in the DAC, and the DAC takes about a cycle to settle half of a code change at ss_cold. With the tap near the centre, loading those two decisions lets the code swing by 2h and the decisions alternate on every edge. The logic bench shows this on a copy without the pause (Logic bench around the model).

Here is a reversal at h = 6 on comparator 1 (code 22), with its tap taken well above the upper trip point for one decision (edge n) and well below from edge n+1 on.

| edge | decision loaded | ABOVE1 | TRIM1 |
|---|---|---|---|
| before n+1 | | 0 | 28 |
| n+1 | high, made on n | 1 | 16 |
| n+2 | none (made on n+1 with code 28) | 1 | 16 |
| n+3 | none (made on n+2, code settling) | 1 | 16 |
| n+4 | low, made on n+3 | 0 | 28 |

A first crossing is not delayed, and a reversal waits two edges. A decision that reverses for one edge only inside the pause is never seen on ABOVE1.

A new HYST reaches the codes on the fifth edge after it changes: two synchroniser edges, two equal reads, then the code flops load. When both bits change one edge apart, for example 01 to 10 through 11, the synchronised value shows 11 for one edge only, so it is never taken and h goes from 2 to 4 directly.

## Clock gating

Most flops hold still once calibration is over, so they run from the kit's latch-based clock gate (sky130_fd_sc_hd__dlclkp_1) in five groups. Each gate's enable is latched while CLK is low, so the gated clock has no glitch.

| register | bits | clock | cleared by | function |
|---|---|---|---|---|
| reset_sync, bias_sync | 2 + 2 | CLK | RST_N | synchronisers of RST_N and BIAS_OK |
| hyst_meta, hyst_sync | 2 + 2 | CLK | RST_N | synchroniser of HYST |
| above | 3 | CLK | synchronised RST_N | decision register |
| count, cal, cal_done, vote_first, vote_second, code | 7 + 1 + 1 + 3 + 3 + 15 | search gate | synchronised RST_N | search state and calibrated codes |
| hyst_last, setting, renew | 2 + 2 + 1 | setting gate | RST_N | HYST filter, the setting in force, and the edge that must load a new shift |
| trim k, skip k | 5 + 2 each | code gate k | synchronised RST_N | effective code and the pause after a change |

| gate | enabled while |
|---|---|
| search | BIAS_OK (synchronised) is low, or the counter has not reached QUIET (edge 77) |
| setting | one of its flops would change |
| code k | held state: the code or pause not yet at its reset value; search: a bit is resolved; from QUIET on: renew is set, the pause is counting, or ABOVE_RAWk differs from ABOVEk with HYST nonzero |

The search clock restarts on the next edge after RST_N falls, and on the third edge after BIAS_OK falls. In steady operation with static taps and HYST, only the 11 flops on CLK and the five gates see the clock.

The power bench (power row: tt, VBAT 3.7 V, 20 cycles from 35 cycles after CAL_DONE, logic at transistor level) measured the saving. With the gates the total was 1.456 mW, of which 1.308 mW from VDD. A copy with every gate enable tied to 1 (tests/cases/logic_ungated_clocks.patch, a measurement variant) drew 1.703 mW, 1.555 mW from VDD, so the gates save 0.247 mW. Both runs were `signoff sim signoff/turc.toml power --corner tt --samples 0`, on the uncommitted working tree of 2026-12-25 into build/h_logic/power_gated, and on a copy of it with the patch into build/h_logic/power_nogate.

The code enable is built from the causes of a change rather than by comparing the next code with the present one. The decisions arrive 2.5 ns into the cycle, and a first version with the shift added behind the vote and the codes compared missed the gating check at the slow corner by 2.0 ns after routing. So the shifted codes come from the calibrated code and the setting register, ABOVE_RAW only selects one, and renew marks the one edge after a new setting or after QUIET on which the codes must reload. The enable is therefore a little wider than "the next code differs": it also pulses on the edge that resolves bit 0 when the bit is kept, on reaching QUIET with HYST at 00, and on a new setting that the clamp at 0 or 31 leaves without effect. Each of these loads the same code. A random run of 400,000 cycles of both versions side by side (RST_N, BIAS_OK, HYST and ABOVE_RAW random) gave the same outputs on every edge.

## Views

| view | file | built by |
|---|---|---|
| RTL | rtl/turc_logic.sv | hand-written |
| gate-level netlist | build/logic/turc_logic.v, build/logic/turc_logic.json | scripts/synth_logic.tcl (Yosys) |
| transistor-level SPICE | build/logic/turc_logic.spice | scripts/netlist_logic.tcl (tclsh with tcllib json) |
| compiled RTL | build/logic/turc_logic.vvp | iverilog -g2012 |
| d_cosim SPICE | benches/turc_logic_cosim.spice | hand-written, runs the compiled RTL |

`make logic` builds all of them, and `make clean` removes build/logic.

Synthesis maps onto sky130_fd_sc_hd at the typical Liberty corner (tt, 25 C, 1.8 V). The low-power isolation cells are excluded, and constants come from conb_1 cells. The current netlist has 349 cells, 67 of them flip-flops, in 3440 um² (make logic on the uncommitted working tree of 2026-12-25).

| cells | count |
|---|---|
| dfrtp_1 (reset flops) | 60 |
| dfstp_1 (set flops: bit 4 of each code and of each effective code, CAL) | 7 |
| dlclkp_1 (clock gates) | 5 |
| combinational cells (45 kinds, mostly and-or, or-and-invert and nand and nor gates) | 276 |
| conb_1 (tie high for the reset synchroniser) | 1 |

Yosys's own write_spice puts pins in Liberty order and drops the power pins, so the transistor view is written from the JSON netlist instead. The writer takes each cell's pin order from its .subckt line in the kit's sky130_fd_sc_hd.spice, ties VPWR and VPB to VDD and VGND and VNB to VSS, and stops with an error if an output pin has no driving cell, if two ports share a net, or if a port is tied to a constant. Every CAL and TRIM pin is a flip-flop Q. The generated file does not include the cell library, so a bench must include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice along with it. Note that CLK drives 11 flip-flop clock pins and the five clock gates directly, the search gate drives 30 clock pins, and the reset synchroniser flop drives 54 reset and set pins, since synthesis inserts no buffer tree.

The d_cosim view has the same subcircuit name and pins. Every digital input passes through a sky130_fd_sc_hd__buf_1 at transistor level, so each comparator output sees a real cell input, and every output is driven by a sky130_fd_sc_hd__buf_2. The bridges and d_cosim itself have their delays set between 20 ps and 30 ps, because XSPICE defaults to 1 ns. The input bridges switch at half of the bench parameter vdd, with no band in between, because an unknown on the clock would give Icarus two edges. The levels follow the vdd parameter and so the corner supply, but not the VDD pin during a supply ramp. The buffers restore full swing on their own supply either way.

The compiled RTL is named by the parameter turc_logic_vvp, which defaults to `$ROOT/build/logic/turc_logic.vvp`. The sign-off tool replaces $ROOT with the project root in every line of a deck, included files too, so benches need nothing more. A plain ngspice run has no such substitution, so a deck run by hand from benches/ sets the path itself after including the wrapper (the last definition wins):

```
.include turc_logic_cosim.spice
.param turc_logic_vvp="../build/logic/turc_logic.vvp"
```

Both views were run through a whole calibration in plain ngspice at tt, with behavioural comparator stand-ins in a scratch deck (offsets of +7, -7 and +3 mV, step 1.03 mV). Both lowered CAL on edge 27, raised CAL_DONE on edge 45 and ended on codes 22, 9 and 18, the same as the RTL testbench. That run was on the schedule before bit 2's third wait edge and has not been repeated. With a 50 ps print step on one thread, the transient took 0.84 s of CPU per ns of circuit time for the transistor view and 0.035 s per ns for the d_cosim view.

## Tests

`make test-logic` runs the self-checking Icarus testbenches in tests/logic/ on the RTL, and `make test-logic-gates` runs the same ones on the synthesised netlist with the kit's functional cell models. Each testbench prints one line per case and a closing `N passed, N failed`, and the target adds them up. A failing case stays in the list and shows in the count, and only a crash or a compile error stops the target.

The comparator model (tests/logic/turc_comparator_model.sv) has an offset, a trim step, the half-step shift while CAL is high, optional seeded normal noise, and an optional pattern that inverts every third decision. A code must be stable for two edges before a decision uses it, and for four after a change of eight codes or more, so the search cases fail with the two-edge wait of bit 3 that the logic had before. For 17 edges after CAL falls its decision reads a tap disturbance instead of the tap.

| testbench | cases |
|---|---|
| test_search | residual within half a step plus 0.05 mV for 10 sets of three unequal offsets, including zero, both end codes, offsets exactly between two codes and offsets either side of a calibration boundary; 3 sets with 0.1 mV rms noise (limit widened by 0.3 mV); 2 sets with every third decision inverted, which fails without the majority vote; 2 sets past the trim range, which must end on code 0 or 31 |
| test_timing | CAL falls on edge 28 and CAL_DONE rises on edge 46; ABOVE first loads at least SETTLE edges after CAL fell; no ratio or decision output before CAL_DONE; codes change only on the edges that resolve a bit (5, 12, 17, 22, 27); the first registered decision is the tap's, not the disturbance's, with the taps above and below |
| test_late_bias | BIAS_OK 200 cycles after RST_N holds the logic and gives the same codes and a CAL_DONE 46 edges after it rises; BIAS_OK lost after calibration and during the search returns the held state and recalibrates to the same codes |
| test_reset | no output is unknown at any sample, four a cycle from the first edge on, through reset from time zero with a late bias, an asynchronous reset between edges, a 0.5 ns reset pulse and a loss of BIAS_OK |
| test_decode | all eight thermometer codes, bubbles included, give the one-hot output above |
| test_hysteresis | the shift at each HYST setting with each comparator below and above (codes 22, 9 and 18); the clamps with codes 29, 2 and 31; trims equal to those of a HYST = 00 run through calibration and for exactly 32 edges after CAL_DONE with HYST = 11, shifted on edge 77; the same with HYST changing every three edges through the search; a reversal at h = 0 (ABOVE1 falls on the next edge), a first crossing at h = 6 that is not delayed, a reversal at h = 6 that falls on the fourth edge, a one-edge reversal inside the pause that is never loaded, and a crossing of comparator 2 inside comparator 1's pause that is not delayed; all eight changes of both HYST bits one edge apart (01 and 10 through 00 or 11, 00 and 11 through 01 or 10), whose applied shift goes from the old setting to the new one directly; a new HYST reaching the codes on the fifth edge, a HYST read on one edge never applied, and one read on two edges applied |
| test_gating | the search clock's last pulse on edge 77 and none in the next 100; no pulse of any gate and no trim change over 200 edges with static taps and HYST; one load of each code and three setting pulses for a new HYST; no code load for decisions that move at h = 0; three loads of comparator 1's code (the change and two edges of pause) and none of the others for a crossing at h = 6; with HYST = 11, a loss of BIAS_OK that gives the held state and the search clock on the third edge, then the same codes, CAL_DONE on edge 45 and the shift on edge 77; the same after a reset, with the search clock running on the first edge of reset |
| test_reset | now with HYST nonzero from time zero and changing every 13.3 ns, so at every phase of the clock; adds a run past the hold with the shift applied, an asynchronous reset there, and a fourth calibration to the same codes |

The clock pulses are counted on the GCLK pins of the gate instances, whose names synthesis keeps, so the gate-level run counts them too.

| run | passed | failed |
|---|---|---|
| make test-logic | 92 | 0 |
| make test-logic-gates | 92 | 0 |

These are from the uncommitted working tree of 2026-12-25. Changing the RTL in a scratch copy showed that the cases catch crossed trim buses, a short SETTLE, a decision register without reset, a single decision per bit and a decoder that ignores bubbles. For the hysteresis, each of these changes failed at least one case: the shift applied from CAL_DONE, the shift applied during calibration, no pause, a pause of one edge, a pause also at h = 0, no two-read filter on HYST, a filter that compares the synchroniser's first flop, the shift's sign swapped, no clamp at 0, and each of the three kinds of gate with its enable tied high.

## Logic bench around the model

The logic bench (benches/logic_bench.sv, `make logic-bench`, the logic row) runs the product's turc_logic inside the behavioural model of doc/model.md in Icarus, so the search sees a real divider, a trim DAC with its half step and its settling, and a comparator with noise, a delay and decisions dropped when they do not resolve in the high phase. It runs once at each of tt, ss_cold and ff_hot, with the model parameters fitted at that corner, read from model/params/CORNER.plusargs (a line starting with # is a comment, every other line is one plusarg), and seed 1. `make logic-bench LOGIC_BENCH_PARAMS=folder` reads them from another folder. The target stops with an error when a file is missing or unreadable, or holds a line that is not one plusarg.

A calibrated comparator passes when its code leaves at most half a step plus twice the noise, and the bench prints the ideal code beside the one found. Each case prints PASS or FAIL with what it saw, and each corner ends with its counts. A case that fails at a corner for a reason found in the model is listed in tests/cases/logic_bench_misses.txt, one line of `corner case reason`, and prints MISS instead of FAIL. The target closes with `failures = N`, the failures outside the list (the figure of the logic row), and `listed_misses = M`. A listed case that passes prints NOW PASSING and is counted on the line before them. A list line without a reason or with an unknown corner, and a listed case that the bench does not have, count as failures.

| case | stimulus | passes when |
|---|---|---|
| calibration_mixed, calibration_mixed_swapped | offsets of +7.3, -11.2 and +2.4 mV, then the same set rotated | CAL falls once on edge 28, CAL_DONE rises on edge 46, each residual within the limit, R43 at 3.0 V |
| calibration_small, calibration_near_top, calibration_near_bottom, calibration_ends | offsets within a step of zero, near +15 mV, near -15 mV, and +15.9, -15.9 and 0 mV | the same |
| sweep_2v5_5v5_2v5 | VBAT ramped from 2.5 V to 5.5 V and back at 0.1 V/us, HYST = 00 | every ratio seen, one-hot on every edge, no skipped ratio, and every switch inside the band that the calibrated trip point, the tap lag, one to two clock periods and four times the noise allow |
| reset_pulse | RST_N pulsed low during operation | every output low at once, codes back to 16, and a new calibration |
| bias_loss | BIAS_OK lost for 40 edges during operation, then back | no ratio or ABOVE output while it is low, then a new calibration |
| late_bias | BIAS_OK rises 100 edges after RST_N is released | nothing asserted before it, then a normal calibration |
| outvoted_reference, outvoted_position1 to 3 | noise off; then the offset shifted for one edge so that one of the three votes of a bit lands 20 mV on the wrong side, at each position and every bit | the reference calibration ends on the ideal codes, and all 15 runs of each position end on them too, with the shifted decision really flipped |
| hyst_in_calibration | noise off, one calibration with HYST = 00 and one with HYST changing every three edges through the search | the same CAL_DONE edge and the same trims on every edge up to the hold's end, and the shift first seen on edge 77 |
| hyst_raised_at_centre1 to 3 | tap k at the trip point of its calibrated code, ABOVEk chattering from noise, then HYST raised from 00 to 11 | at least two changes of ABOVEk in 64 edges at h = 0, then at most one change over 200 edges from the edge that applies the shift |
| hyst_bits_one_edge_apart | noise off, tap 3 one step from its trip point on the far side from ABOVE3, both ways, and HYST changed four times between 01 and 10 with both bits one edge apart (through 00 and through 11) | ABOVE3 never changes and the applied shift is never 0 |
| cal_done_at_trip1 to 3 | HYST = 11, tap k at the trip point of its code when CAL_DONE rises (codes found with noise off, noise on from CAL_DONE) | the same codes as a run away from the trip point, ABOVEk chattering at least twice in the hold, the shift 32 edges after CAL_DONE, then at most one change over 200 edges |
| reversal_waits | noise off, HYST = 11, tap 3 two steps below its trip point, comparator 3's offset moved 20 mV up for the decision of edge D and 20 mV down for those of D+1 to D+3 | ABOVE3 is 1, 1, 1, 0 after edges D+1 to D+4, and TRIM3 is the code minus 6 until D+3 and plus 6 from D+4 |
| hyst_clamps | HYST = 11, codes near 2, 29 and 0, VBAT at 2.5 V and 5.0 V | each effective code is the calibrated one plus or minus 6, clamped to 0 and 31 |
| reset_pulse_hyst, bias_loss_hyst | as reset_pulse and bias_loss, with HYST = 11 and the shift applied before | the held state, codes within one of the first calibration, and the shift again 32 edges after the new CAL_DONE |
| no_unknowns, quiet_before_cal_done | every case above | no unknown output at any sample, and no ABOVE or ratio output while CAL_DONE is low |

The outvoted cases flip the decision that the reference calibration had on the target edge. They used to predict it from the latch difference 4 ns before the edge, which the settling DAC can still move across zero, and then the planted shift pushed the vote to the side it was already on.

model/params had not been written yet when the bench was last run, on the uncommitted working tree of 2026-12-25. It ran on copies of the fitted parameters of build/model_params/spec/model/CORNER/model.plusargs, the runs that model/params is written from, placed in build/h_logic/model_params_fit (`make logic-bench LOGIC_BENCH_PARAMS=build/h_logic/model_params_fit`). It gave 84 cases over the three corners, `failures = 0` and `listed_misses = 8`, in 17 s. Every hysteresis case passed at every corner.

The eight misses are outvoted cases, and the list gives each one's reason. The search waits two edges after setting the trial of bits 2 to 0, and the fitted trim DAC (time constant 4.9 ns at tt, 7.4 ns at ss_cold, 5.2 ns at ff_hot) still lacks 13%, 26% and 15% of the trial's code change at the first vote. Comparator 2 of these cases calibrates 0.04 to 0.08 mV above the boundary between codes 4 and 5, so its first bit-0 vote reads low at every corner, and at ss_cold and ff_hot the reference itself ends on code 4 where the ideal is 5. At ss_cold its first bit-2 vote reads low too, 1.04 steps from the boundary, because that trial moves the code by four steps. A planted wrong vote then leaves two wrong votes of three, and comparator 2 ends on code 3 with a residual of +2.1 mV, outside the calibration limit of 1.09 mV. With the settling time constant set to 2.5 ns every case passes at every corner. So these misses are a margin of the search against the settling of the DAC, which a real die near a code boundary with one noisy vote would also see.

On a copy without the pause after a change, hyst_raised_at_centre3 and cal_done_at_trip1 gave 195 and 199 changes of ABOVE over 200 edges, and reversal_waits failed, at tt and at ss_cold. On a copy without the two-read filter on HYST, hyst_bits_one_edge_apart failed at both corners.

The planted fault tests/faults/logic_majority_twice.patch makes the majority read the first vote twice. It was written against the search before its next code moved into code_next, and it no longer applies to the present RTL. The same change applied by hand to a copy, on the fitted parameters above, failed outvoted_reference and outvoted_position1 (8 of 15 calibrations wrong) at tt, and calibration_mixed and outvoted_position1 (10 of 15) at ss_cold, so the row fails. At ff_hot it showed only as listed misses.

## Place and route

flow/turc_logic.tcl runs the kit's stock OpenROAD flow (ORFS under $FLOW_HOME, platform sky130hd) on rtl/turc_logic.sv with flow/config.mk and flow/turc_logic.sdc, in a fresh build/flow (or the folder given as its argument), and prints the worst setup and hold slack, the count of routing, DRC, antenna and electrical-rule violations, and the cell count and area from the flow's own reports. The clock is 5 ns, timed at the slow (ss, 100 C, 1.6 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate. The comparator outputs arrive 2.5 ns after the edge, which is their delay limit, RST_N, BIAS_OK and HYST are false paths into their synchronisers, and every output has 1 ns and 10 fF. The clock gates need no generated clocks, because the timer carries CLK through them and checks each GATE pin against CLK from the cell's clock-gating attributes. Those checks are among the worst setup paths, so they are part of the slack below.

| figure | value |
|---|---|
| worst setup slack (slow corner) | 0.244 ns |
| worst hold slack (fast corner) | 0.105 ns |
| violations | 0 |
| cells, with fill and tap cells | 665 |
| cell area | 5849 um² |
| run time | 4.7 min of wall time on 2 cores |

These are from `tclsh flow/turc_logic.tcl build/h_logic/flow` on the uncommitted working tree of 2026-12-25. The worst setup path ends at a trim flop's D pin. The gating checks of the five gates have 0.42 to 0.83 ns of setup slack and 0.68 to 0.99 ns of hold slack, read with OpenSTA on the routed netlist and its parasitics. Before hysteresis control (commit 391058a) the figures were 0.568 ns, 0.090 ns and 661 cells. The platform's half-adder map put 0.5 ns at the slow corner into the sequence counter's decode and missed setup by 0.3 ns, so config.mk leaves it out and ABC maps the counter from gates.

## Problems met

| problem | cause | fix |
|---|---|---|
| the reset test counted 932 unknown samples while every output was known | Icarus 13 evaluates $isunknown and $countones wrongly on a concatenation or a function result | gather the outputs into one variable first |
| synthesis put a buffer on every trim output | the assignment of the code registers to the ports left wire aliases, which insbuf buffers | remove the aliases with opt_clean -purge before insbuf, so only a real port-to-port alias gets a buffer |
| check reported the trim outputs as undriven after insbuf | the kit cells were unknown to Yosys, so their pin directions were too | read the Liberty with read_liberty -lib first |
| abc used lpflow_isobufsrc cells | they are in the Liberty as ordinary cells | dont_use sky130_fd_sc_hd__lpflow_* |
| the writer failed on the kit's SPICE library | some lines of the file are not valid Tcl lists | split .subckt lines with a regular expression |
| the majority vote could be replaced by a single decision without any case failing | 0.1 mV of noise never flipped a decision near enough to matter | add the pattern that inverts every third decision |
| a probe deck measured 1.07 ns through an adc_bridge | XSPICE bridges default to 1 ns | set every bridge delay, rise and fall time |
| a plain ngspice run could not open `$ROOT/...` | ngspice does not expand it, and it lowercases the string | name the file by a parameter that a plain run overrides |
| the transistor smoke run took 3 s per ns | a print step of 10 ps also caps the internal time step at 10 ps | use a 50 ps print step |
| the code clock gates' GATE pins missed their gating check by 2.0 ns at the slow corner after routing | the enable compared a next code built behind the majority vote and the shift adder with the present code, all after ABOVE_RAW's 2.5 ns, and the launching flops sit behind the search gate's insertion delay | shifted codes from registers, ABOVE_RAW as a select, and an enable built from the causes of a change with the renew flag (Clock gating) |
| vvp stopped with a segmentation fault before the first case | Icarus 13 fails on automatic variables of an automatic task used inside fork and join | keep such variables static in the module |
| a message chosen with ?: between two strings gained a leading space | Icarus pads the shorter string literal of a conditional to the longer one's width | choose the text with if |
