# TURC logic

The logic block (`turc_logic`, rtl/turc_logic.sv) finds the three trim codes after every reset and then turns the comparator decisions into the ratio select. It holds the comparators in calibration while RST_N is low or the bias is not yet good. Once both are released it runs a successive-approximation search on all three 5-bit codes at once, with the preamplifier inputs shorted to VREF. It then lets the inputs return to the taps, waits for the tap filters to recover, and enables the decision register, the one-hot ratio outputs and CAL_DONE together.

## Ports

The SPICE views flatten the buses in this order, most significant bit first. ABOVE_RAWk is the OUT pin of comparator k.

| port | direction | function |
|---|---|---|
| CLK | in | logic clock (CKL from the clock buffer), 200 MHz |
| RST_N | in | asynchronous active-low reset |
| BIAS_OK | in | high once the bias current is good, synchronised in two flops |
| ABOVE_RAW3..1 | in | comparator decisions, settled 2.5 ns after the rising edge that made them |
| CAL | out | high while the comparators are in calibration |
| TRIM1_4..0, TRIM2_4..0, TRIM3_4..0 | out | trim codes of comparators 1 to 3, 16 while held |
| ABOVE3..1 | out | registered decisions, low until CAL_DONE |
| UV, R43, R32, R21 | out | one-hot ratio select, all low until CAL_DONE |
| CAL_DONE | out | high once the codes are found and ABOVE holds a decision made on the taps |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Sequence

Two flops synchronise the release of RST_N, and two more synchronise BIAS_OK. Both pairs are cleared asynchronously by RST_N. While either is low the logic sits in its held state: CAL high, every code at 16, CAL_DONE low, ABOVE at zero and no ratio output asserted. A fall of BIAS_OK at any later time returns the logic to this state three edges later, and calibration starts again when it comes back.

A single counter then steps through the sequence. The edge that resolves one bit also sets the trial of the next bit in all three codes. The logic then ignores the decisions of a few edges while the trim DAC settles, and takes the majority of the next three. A high majority means the offset is still positive, so the bit is kept, and a low majority clears it. Bit 4 is tried at the held code 16, which already has it set, so its three votes start on the first edge. Bit 3 moves the code by eight steps, the largest change of the search, and waits four edges. Bits 2 to 0 wait two. The five bits take 3 + 7 + 5 + 5 + 5 = 25 edges.

The wait of bit 3 comes from the drawn comparator. At the low codes the trim DAC's output sits about 50 kOhm from VREF down its string, and with the extracted wiring it settles with a time constant of about 6 ns. With a two-edge wait, the votes of a comparator whose offset lay within 1 mV of a trip saw up to 0.7 mV less correction than the settled code gives, and it calibrated one code low at ss_cold (doc/comparator.md). Bit 4 needs no wait, so the two edges moved from bit 4 to bit 3 and the sequence kept its length.

Edges are counted from the release of RST_N with BIAS_OK already high (or from the rise of BIAS_OK when it comes later). Edge n samples the decision the comparators made on edge n-1.

| edge | action |
|---|---|
| 1 | first flop of each synchroniser goes high |
| 2 | synchronisers released, search starts with code 16 (trial of bit 4) |
| 3, 4 | first and second votes for bit 4 stored |
| 5 | bit 4 resolved with the third vote, trial of bit 3 set |
| 6 to 9 | decisions ignored while the trim DAC settles |
| 10, 11, 12 | votes for bit 3, bit 3 resolved on 12, trial of bit 2 set |
| 13, 14 | decisions ignored |
| 17, 22 | bits 2 and 1 resolved after two ignored edges and three votes, trial of the next bit set |
| 27 | bit 0 resolved, CAL falls |
| 28 to 44 | inputs back on the taps, decisions ignored |
| 45 | CAL_DONE rises, ABOVE loads its first decision, ratio outputs valid |

The whole sequence is 2 + 25 + 18 = 45 edges, within the 48 allowed. The 18 is the parameter SETTLE, which counts edges from the one that lowers CAL to the one that first loads ABOVE. We wait this long because the comparator input nodes share charge onto the taps when CAL falls, and the tap filters need about 90 ns to recover. With a two-edge wait, a run at VBAT 4.3 V gave a wrong first ratio. Note that the decision loaded on edge 45 was made on edge 44, 17 cycles (85 ns) after CAL fell. If the full 90 ns must pass before the decision itself, SETTLE = 19 gives 46 edges.

The trim search rounds rather than truncates because of the analog trim DAC. While CAL is high the trim pair's reference sits on tap 16, and in normal operation it moves to the half-step tap between 15 and 16. The code found is the last one that still leaves the offset positive, and the half step then centres the residual within plus or minus half a step. For example, with a step of 1.03 mV an offset of +7 mV ends at code 22, which leaves +0.31 mV on the taps.

## Decision register and ratio decoder

ABOVE is loaded from ABOVE_RAW on every rising edge from edge 45 on. The decoder works on the registered thermometer code and resolves a bubble to its highest set bit.

| ABOVE3 | ABOVE2 | ABOVE1 | output |
|---|---|---|---|
| 1 | x | x | R21 |
| 0 | 1 | x | R32 |
| 0 | 0 | 1 | R43 |
| 0 | 0 | 0 | UV |

All four are low while CAL_DONE is low.

## Views

| view | file | built by |
|---|---|---|
| RTL | rtl/turc_logic.sv | hand-written |
| gate-level netlist | build/logic/turc_logic.v, build/logic/turc_logic.json | scripts/synth_logic.tcl (Yosys) |
| transistor-level SPICE | build/logic/turc_logic.spice | scripts/netlist_logic.tcl (tclsh with tcllib json) |
| compiled RTL | build/logic/turc_logic.vvp | iverilog -g2012 |
| d_cosim SPICE | benches/turc_logic_cosim.spice | hand-written, runs the compiled RTL |

`make logic` builds all of them, and `make clean` removes build/logic.

Synthesis maps onto sky130_fd_sc_hd at the typical Liberty corner (tt, 25 C, 1.8 V). The low-power isolation cells are excluded, and constants come from conb_1 cells. The current netlist has 140 cells, 36 of them flip-flops.

| cells | count |
|---|---|
| dfrtp_1 (reset flops) | 32 |
| dfstp_1 (set flops: bit 4 of each code, CAL) | 4 |
| combinational cells (25 kinds, mostly and-or, or-and-invert and nand and nor gates) | 103 |
| conb_1 (tie high for the reset synchroniser) | 1 |

Yosys's own write_spice puts pins in Liberty order and drops the power pins, so the transistor view is written from the JSON netlist instead. The writer takes each cell's pin order from its .subckt line in the kit's sky130_fd_sc_hd.spice, ties VPWR and VPB to VDD and VGND and VNB to VSS, and stops with an error if an output pin has no driving cell, if two ports share a net, or if a port is tied to a constant. Every CAL and TRIM pin is a flip-flop Q. The generated file does not include the cell library, so a bench must include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice along with it. Note that CLK drives the 36 flip-flop clock pins directly, and the reset synchroniser flop drives 32 reset pins, since synthesis inserts no buffer tree.

The d_cosim view has the same subcircuit name and pins. Every digital input passes through a sky130_fd_sc_hd__buf_1 at transistor level, so each comparator output sees a real cell input, and every output is driven by a sky130_fd_sc_hd__buf_2. The bridges and d_cosim itself have their delays set between 20 ps and 30 ps, because XSPICE defaults to 1 ns. The input bridges switch at half of the bench parameter vdd, with no band in between, because an unknown on the clock would give Icarus two edges. The levels follow the vdd parameter and so the corner supply, but not the VDD pin during a supply ramp. The buffers restore full swing on their own supply either way.

The compiled RTL is named by the parameter turc_logic_vvp, which defaults to `$ROOT/build/logic/turc_logic.vvp`. The sign-off tool replaces $ROOT with the project root in every line of a deck, included files too, so benches need nothing more. A plain ngspice run has no such substitution, so a deck run by hand from benches/ sets the path itself after including the wrapper (the last definition wins):

```
.include turc_logic_cosim.spice
.param turc_logic_vvp="../build/logic/turc_logic.vvp"
```

Both views were run through a whole calibration in plain ngspice at tt, with behavioural comparator stand-ins in a scratch deck (offsets of +7, -7 and +3 mV, step 1.03 mV). Both lowered CAL on edge 27, raised CAL_DONE on edge 45 and ended on codes 22, 9 and 18, the same as the RTL testbench. With a 50 ps print step on one thread, the transient took 0.84 s of CPU per ns of circuit time for the transistor view and 0.035 s per ns for the d_cosim view.

## Tests

`make test-logic` runs the self-checking Icarus testbenches in tests/logic/ on the RTL, and `make test-logic-gates` runs the same ones on the synthesised netlist with the kit's functional cell models. Each testbench prints one line per case and a closing `N passed, N failed`, and the target adds them up. A failing case stays in the list and shows in the count, and only a crash or a compile error stops the target.

The comparator model (tests/logic/turc_comparator_model.sv) has an offset, a trim step, the half-step shift while CAL is high, optional seeded normal noise, and an optional pattern that inverts every third decision. A code must be stable for two edges before a decision uses it, and for four after a change of eight codes or more, so the search cases fail with the two-edge wait of bit 3 that the logic had before. For 17 edges after CAL falls its decision reads a tap disturbance instead of the tap.

| testbench | cases |
|---|---|
| test_search | residual within half a step plus 0.05 mV for 10 sets of three unequal offsets, including zero, both end codes, offsets exactly between two codes and offsets either side of a calibration boundary; 3 sets with 0.1 mV rms noise (limit widened by 0.3 mV); 2 sets with every third decision inverted, which fails without the majority vote; 2 sets past the trim range, which must end on code 0 or 31 |
| test_timing | CAL falls on edge 27 and CAL_DONE rises on edge 45; ABOVE first loads at least SETTLE edges after CAL fell; no ratio or decision output before CAL_DONE; codes change only on the edges that resolve a bit (5, 12, 17, 22, 27); the first registered decision is the tap's, not the disturbance's, with the taps above and below |
| test_late_bias | BIAS_OK 200 cycles after RST_N holds the logic and gives the same codes and a CAL_DONE 45 edges after it rises; BIAS_OK lost after calibration and during the search returns the held state and recalibrates to the same codes |
| test_reset | no output is unknown at any sample, four a cycle from the first edge on, through reset from time zero with a late bias, an asynchronous reset between edges, a 0.5 ns reset pulse and a loss of BIAS_OK |
| test_decode | all eight thermometer codes, bubbles included, give the one-hot output above |

| run | passed | failed |
|---|---|---|
| make test-logic | 51 | 0 |
| make test-logic-gates | 51 | 0 |

Changing the RTL in a scratch copy showed that the cases catch crossed trim buses, a short SETTLE, a decision register without reset, a single decision per bit and a decoder that ignores bubbles.

## Logic bench around the model

The logic bench (benches/logic_bench.sv, `make logic-bench`, the logic row) runs the product's turc_logic inside the behavioural model of doc/model.md in Icarus, so the search sees a real divider, a trim DAC with its half step and a comparator with noise and a delay. It uses the model's built-in parameters (step 1.03 mV, half step 0.52 mV, noise 0.46 mV rms, the plan's figures, which are coarser and noisier than the fitted ones) and seed 1. A calibrated comparator passes when its code leaves at most half a step plus twice the noise, 1.44 mV, and the bench prints the ideal code beside the one found. Each case prints PASS or FAIL with what it saw, and the bench ends with `failures = N`.

| case | stimulus | passes when |
|---|---|---|
| calibration_mixed, calibration_mixed_swapped | offsets of +7.3, -11.2 and +2.4 mV, then the same set rotated | CAL falls once on edge 27, CAL_DONE rises on edge 45, each residual within the limit, R43 at 3.0 V |
| calibration_small, calibration_near_top, calibration_near_bottom, calibration_ends | offsets within a step of zero, near +15 mV, near -15 mV, and +15.9, -15.9 and 0 mV | the same |
| sweep_2v5_5v5_2v5 | VBAT ramped from 2.5 V to 5.5 V and back at 0.1 V/us | every ratio seen, one-hot on every edge, no skipped ratio, and every switch inside the band that the calibrated trip point, the tap lag, one to two clock periods and four times the noise allow |
| reset_pulse | RST_N pulsed low during operation | every output low at once, codes back to 16, and a new calibration |
| bias_loss | BIAS_OK lost for 40 edges during operation, then back | no ratio or ABOVE output while it is low, then a new calibration |
| late_bias | BIAS_OK rises 100 edges after RST_N is released | nothing asserted before it, then a normal calibration |
| outvoted_position1 to 3 | the offset shifted for one edge so that one of the three votes of a bit lands 20 mV on the wrong side, at each position and every bit | the codes of a calibration without the shift, in all 15 runs, and the shifted decision really flipped |
| no_unknowns, quiet_before_cal_done | every case above | no unknown output at any sample, and no ABOVE or ratio output while CAL_DONE is low |

`make logic-bench` on commit 391058a passed all 16 cases in 3.6 s. The planted fault tests/faults/logic_majority_twice.patch makes the majority read the first vote twice. On a copy with it, outvoted_position1 fails (8 of 15 calibrations wrong).

## Place and route

flow/turc_logic.tcl runs the kit's stock OpenROAD flow (ORFS under $FLOW_HOME, platform sky130hd) on rtl/turc_logic.sv with flow/config.mk and flow/turc_logic.sdc, in a fresh build/flow, and prints the worst setup and hold slack and the count of routing, DRC, antenna and electrical-rule violations from the flow's own reports. The clock is 5 ns, timed at the slow (ss, 100 C, 1.6 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate. The comparator outputs arrive 2.5 ns after the edge, which is their delay limit, RST_N and BIAS_OK are false paths into their synchronisers, and every output has 1 ns and 10 fF.

| figure | value |
|---|---|
| worst setup slack (slow corner) | 0.568 ns |
| worst hold slack (fast corner) | 0.090 ns |
| violations | 0 |
| cells, with fill and tap cells | 661 |
| run time | 1.8 min of wall time on 2 cores |

These are from `make flow` on commit 391058a. The platform's half-adder map put 0.5 ns at the slow corner into the sequence counter's decode and missed setup by 0.3 ns, so config.mk leaves it out and ABC maps the counter from gates.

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
