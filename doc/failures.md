# Design failures met at the top level

The blocks keep their own failures in doc/bias.md, doc/comparator.md and doc/logic.md. These are the ones met while putting the whole circuit and its benches together.

| failure | cause | fix |
|---|---|---|
| R32 selected for five edges at VBAT 3.1 V in the function bench | the staircase stepped from 5.5 V to 3.1 V and the check skipped only 60 ns after a step, while the tap filters need about 90 ns at ss_cold to bring TAP2 within its 55 mV margin | levels of 150 ns, and the check skips 110 ns after each step |
| wrong first ratio (R32 for R21) at VBAT 4.3 V with a two-edge wait after CAL falls | the input nodes share their VREF charge with the taps when CAL falls, and the string needs several of its 20 ns time constants to recover | CAL_DONE and the decision register 18 cycles after CAL falls (handover row) |
| 235 uA into VDD while VDD is held at zero at VBAT 5.5 V | the bench drove VREF at 0.9 V with VDD off, which forward-biases the p+ junctions of the VREF-side gates in their VDD wells; the taps alone push 2 pA | the powerup bench brings VREF up with VDD, and the case with VREF on stays open in signoff/pending |
| no CAL_DONE after an early release in the first early_reset bench | the logic waits for BIAS_OK, which comes 0.4 us after the 1.62 V crossing at tt and up to 1 us at ss_cold, and the late release came at 460 ns | late release at 1.65 us |
| a second d_cosim instance for the offset search stopped the run ("This VVP simulation has already run") | ngspice runs one Icarus instance a simulation | the offset bench compiles turc_logic and its search into one module |
| ngspice crashed when device parameters were read before the first analysis | the devices are not set up until an analysis or a reset | the early_reset bench calls reset before it reads and alters the thresholds |
| the whole-circuit benches ran at 0.76 s of CPU per ns | a 20 ps print step caps ngspice's internal step | 100 ps print step, 0.47 s per ns with the same result on the handover bench |
| early_reset at ss_cold stopped at 74.7 ns with "time reversal in Icarus Shim VPI" (CI run of 2026-12-24 at commit 6f948e4) | with a 30 ps d_cosim output delay, an RTL output that came late in a 100 ps analog step made d_cosim cut the step; a rejected step after the cut left ngspice behind Icarus, which cannot step back | d_cosim output delay 200 ps, longer than the analog step and near a kit flip-flop's clock-to-Q; an 80 ns run of the same deck passed with 100 ps and the whole run with 200 ps |
| the early_reset offsets could not be given to the extracted comparator | the deck altered the main-pair fingers by their schematic names, and the extraction numbers its devices | early_reset is a command bench that finds every main-pair device with its gate on INP in the netlist it is given (scripts/early_reset.tcl) |
| early_reset.dat written into the project root and the check found no waveform | the command bench ran ngspice in the project root, where the deck's wrdata writes | command benches run ngspice in their run folder |
| the decision bench found no crossing at ss_cold with the drawn comparator | the 2 mV ramp was centred on 0.9 V, and the uncalibrated drawn comparator's own offset at code 16 lies outside it | an 8 mV ramp over the same microsecond |
| tap recovery 6.0 mV at ss_cold against 4.5 mV with the drawn comparator (schematic 3.4 to 3.8 mV) | the extracted wiring on INP and the T-switch middle node (about 58 fF) takes more charge from the taps when CAL falls | not fixed yet, listed in signoff/pending |
| offset residuals clustered at 8, 24, 56, 120, 248 and 504 uV, (2^k - 1/2) steps of the search | once the search drove the tap through 20 kOhm and C_f, a trial of three cycles left up to a sixth of each step unsettled, so decisions near the trip were taken on the previous input | bit k of the search holds its input k + 3 cycles; tests/bench has a case with a 9 ns lag that the three-cycle search fails |
| calibration and power runs with the drawn comparator found no operating point and timed out (CI preview at commit 5f1af2b) | three shorted dummy resistors in the trim DAC's layout had a node of their own that reached nothing else, so the matrix was singular | the dummies are tied to VSS in the trim DAC's layout script (now layout/turc_trimdac.tcl) |
| the whole-circuit benches with d_cosim ran with trtol at 1 | ngspice lowers trtol from 7 to 1 for the whole circuit as soon as it holds an XSPICE code model | `set xtrtol=7` in those decks; 42% less CPU on the trip bench with the same trip points |
| early_reset spent most of its run at tt and ff_hot waiting for a late release timed for ss_cold | the late release came at a fixed 1.65 us | a digital bench instrument pulls RST_N low 2 to 12 falling clock edges after the first CAL_DONE and stops the run after the second; 201 s at tt instead of about 700 s |
| delays.dat of `make model-params` on commit 2c24434 listed every model delay as missed, although the model's own delay run resolved them all | the two sources of the table were keyed differently | one key, overdrive and direction, for both sources in scripts/model.tcl; the run on commit 7851bc2 fills both columns |
| the logic bench's outvoted case needed a hook inside the comparator model to flip one decision | a forced output does not go through the latch or the register as a real disturbance would | the bench shifts the comparator's offset for one edge, so the decision on the other side comes from the model's own equation |
| the model resolved the 1 mV decisions at ss_cold that the extracted comparator missed | the transistor latch does not resolve 1 mV within the 2.53 ns high phase at ss_cold, while the model drops a decision only when its regeneration alone outlasts that phase | kept as a stated limit of the model (doc/model.md, Limits); the delay fit leaves the missed points out |
| the model's records named a bare commit although the tree held uncommitted changes | the test for untracked lines of `git status --porcelain` was `string match "??*"`, in which each `?` is a wildcard, so every line matched | the first two characters are compared with `??` as a string |
| own_offsets 1.76 mV at ss_cold against 1.5 with the drawn comparator (.ci/run of commit f5d2011): the comparator given +7 mV calibrated to code 7 where 8 is right | the trial of bit 3 moves the code by eight steps, and the trim DAC's output, about 50 kOhm from VREF at the low codes, had not settled within the two edges the logic waited (doc/comparator.md); wider tree switches on a copy of the extraction left the code at 7 | bit 4, tried at the held code, votes at once, and bit 3 waits four edges instead of two, with the same 45 edges in all; own_offsets 0.725 mV at every corner; the logic tests' comparator model needs four edges after a change of eight codes, so the old wait fails test_search |
| the model_delay row judged the model at 5 mV, one of the overdrives its delay law was fitted to, and the model resolved the 1 mV decisions at ss_cold that the first drawn comparator missed (design review R3) | the row read the fit's own residual; the transistor deck stepped the reference in the reset phase, which had not settled by the next edge, and took the overdrive from the DC null; the model dropped a decision only when its regeneration alone outlasted the high phase | the law is fitted at 1, 2, 10 and 50 mV and judged at 0.2, 0.5, 5 and 20 mV as well (model_delay_unfitted); the transistor deck finds the trip by bisection for each starting state of the buffer and runs every decision as its own transient; the model drops a decision whose latch separation outlasts the high phase, and model_missed compares the missed decisions (TURC behavioural model, Delay law, missed decisions and trim settling) |
| the model passed a trim search with bit 3 waiting two edges, which left the extracted comparator a code low at ss_cold (design review R4) | the model applied a new trim code at once, while the extracted trim DAC's output at ss_cold settles with a time constant of about 7.4 ns after a change of eight codes | the model bench measures the settling on the extracted comparator and the model applies each code change as an exponential with that time constant (trim_tau_ns); `make test-model` calibrates with the committed ss_cold parameters, where the two-edge variant leaves comparators near bit 3's boundaries a code off and the product's search does not |
| with the trim DAC's settling in the model, 1.39 % of 3000 comparators at ss_cold ended beyond 1 mV (worst 1.68 mV, two codes off), and the logic bench's outvoted cases failed at every corner | bit 2 waited two edges after its trial, and a change of four codes still lacked 26 % at the first vote and 13 %, half a step, at the second, so a comparator near the bit's boundary could take a majority on the wrong side | bit 2 waits three edges (46 cycles from release to CAL_DONE): 0.70 % beyond 1 mV and a worst of 1.32 mV over 10,000 dice at ss_cold (model-stats df29f59); the outvoted cases that still fail are listed with their cause in tests/cases/logic_bench_misses.txt |
| the clock gates of the effective trim codes missed setup by 2.03 ns at the flow's slow corner | their enable compared the next code with the present one, behind the majority vote and the hysteresis adder, which sit behind the comparator's 2.5 ns input delay | the shifted codes are built from registers, ABOVE_RAW only selects one, and the enable is formed from the causes of a change (doc/logic.md, Clock gating) |
| the power bench measured 20 cycles right after CAL_DONE, while the search clock still runs for 32 edges | the window was chosen before the search state was clock-gated | the window starts 35 cycles after CAL_DONE, once the gate has closed |
| in the .ci/run of commit 69394f8 the offset_hot_tap run at ff_hot (tap at 1.833 V during CAL, 125 C, 1.62 V) calibrated to code 6 and its search marked 8 trials instead of 9, so it printed no residual and the row failed; the same deck gave code 15 and 0.872 mV in the .ci/run of commit 87444b9 and in two reruns by hand of `signoff sim signoff/turc.toml offset --corner ff_hot --samples 0` | not found. The run folders hold the same deck and the same compiled logic apart from their paths, and the two logs agree up to the transient, so the transient itself differed between runs of the same inputs. The runs go through ngspice's d_cosim with Icarus, and the failing one ran with seven other simulations beside it | not fixed. A second .ci/run of 69394f8 in another clone failed the same way with the same node voltages, while `signoff sim signoff/turc.toml offset --corner ff_hot --samples 0` alone in that clone gave code 15 and 0.872 mV, so the outcome depends on how the run is placed among the others, not on the deck. 69394f8 changed only the logic bench and the model bench's interpolation, and it was reverted so that the code is again that of 87444b9. Whether 87444b9 passed this case by the same luck is not known |
