# Comparator core

Each threshold has one turc_comp: an input switch, a resistor-loaded preamplifier with a trim pair, a 5-bit trim DAC, a StrongARM latch and a set-reset output buffer. The tap and VREF reach the preamp through the switch. The preamp gives a gain of about 7 and drives the latch, which decides on every rising edge of its clock. The buffer holds that decision through the reset half of the cycle, so OUT changes once per decision and is high when TAP is above VREF.

The trim DAC moves the null of the preamp in steps of about 1.03 mV. The step is a resistor ratio (the string divides VREF) times a transconductance ratio (the trim pair is half the main pair at the same current density), so it hardly moves over process, supply and temperature. All blocks are hand-written subcircuits in circuits/ and use PDK devices only.

## Signal path and polarity

| net (turc_comp) | meaning |
|---|---|
| INP, INN | preamp inputs, INP on TAP (or on VREF in calibration), INN on VREF |
| TRP, TRN | trim pair gates, TRP on the coded tap, TRN on the half-step tap (tap 16 while CAL is high) |
| PREP, PREN | preamp outputs, PREP above PREN when INP is above INN |
| LATP, LATN | latch outputs, both high in reset, LATN falls when PREP is above PREN |
| OUT | buffer output, rises when LATN falls and falls when LATP falls |

A higher TRP lowers PREP, so a higher code moves the null of the comparator up. With shorted inputs, a comparator that reads high needs a higher code.

## Blocks

### turc_inswitch

Each input reaches the preamp through a T-switch: an outer gate from the input to a middle node MID, an inner gate from MID to the preamp input, and an NMOS shunt from each of MID and the output to VREF. Both gates are LVT transmission gates (PMOS 8/0.35, NMOS 4/0.15). The shunts are LVT NMOS, 2/0.15 on MID and 6/0.15 on the preamp input. The output shunt is the wider one because a reset during operation must pull the preamp input down from a tap above VREF, with a VGS of only VDD minus 0.9 V. While CAL is high both gates are off and both shunts hold MID and the preamp input on VREF. While CAL is low the gates are on, two in series give 1.05 kOhm at tt and 3.52 kOhm at ss_cold near 0.9 V (inswitch bench), small against the divider's 15 to 20 kOhm.

A tap can stand above VDD (TAP1 reaches 1.83 V at VBAT 5.5 V), so the outer PMOS, whose gate only reaches VDD, conducts a little while CAL is high at 125 C and 1.62 V. That current ends in VREF through the middle shunt. The inner gate then has only a few mV across it and the preamp input stays on VREF, which the offset_hot_tap row checks by calibrating with the tap at 1.833 V. The shunts are NMOS only, so with CAL low their gates sit at 0 V and neither end goes below 0.5 V, and no current flows from a tap above VDD into VREF in operation (tap_leak row, 1.5 nA at most). The outer PMOS well sits on its tap and the inner one on MID, so no p+ that follows a tap sits in a VDD well and none faces VREF in a tap well. With VBAT at 0 V and VREF driven the taps stay below 1 uV.

Two PMOS dummies of the gate size with source and drain on MID, driven by CALB, give back most of the channel charge when CAL falls. INN uses the same T-switch with VREF at its input, so both inputs carry the same junctions and take the same charge on each CAL edge. There are no input capacitors (see tap recovery below).

### turc_preamp

| device | size | reason |
|---|---|---|
| IB diode | nfet_01v8 6/1 | holds 0.66 to 0.72 V at 7 to 15 uA, within the bias output's headroom |
| main tail | ten copies of the diode | 100 uA at 10 uA of IB |
| trim tail | five copies of the diode | 50 uA, so the trim pair runs at the main pair's current density |
| main pair | nfet_01v8_lvt, twelve 3.5/0.5 instances a side (21 um2) | the area sets most of the untrimmed offset; moderate inversion keeps VGS near 0.65 V at ss_cold |
| trim pair | nfet_01v8_lvt, six 3.5/0.5 instances a side | same finger as the main pair, half its gm |
| output bleed | a copy of the IB diode into a PMOS diode of two pfet_01v8_lvt 2/1 units, and seven such units a side on the outputs | takes 35 uA a side off the loads, so the output common mode stays above 1.1 V at 125 C and 1.62 V |
| loads | res_high_po 0.69/18.6 (about 9.2 kOhm) | gain above 6 at ss_cold with the bleed; the narrow drawable width keeps the pole above 300 MHz |

The loads and the bleed set the output common mode, and no common-mode feedback is used. The tails follow the bias current, so the preamp draws about 160 uA at tt, 10 uA of it in the bleed's reference.

| preamp bench (schematic, latch and buffer as load) | tt | ss_cold | ff_hot |
|---|---|---|---|
| differential gain | 6.57 | 6.11 | 6.90 |
| pole | 372 MHz | 305 MHz | 442 MHz |
| output common mode | 1.44 V | 1.34 V | 1.50 V |
| output common mode at 125 C and 1.62 V | 1.16 V | 1.17 V | 1.14 V |

These figures come from `signoff sim signoff/turc.toml preamp --corner tt,ss_cold,ff_hot --samples 0`, and the same with `--at temp=125 --at vdd=1.62`, on the working tree of 2026-12-25. Without the bleed the drop across a load is the whole tail current times the load. With a constant-gm tail and a fixed gain it follows I/gm, which grows with temperature, so the common mode fell to 0.82 to 0.88 V at 125 C and 1.62 V. The bleed takes 35 uA of the 75 uA on each side past the load. Its units have only 0.28 to 0.31 V across them at ss_cold, close to the edge of saturation, and their output resistance takes 7 to 11% off the gain there, which the longer loads give back. The margins left at ss_cold are small, 1.8% on the gain row and 1.7% on the pole row. The attempts that led to it are listed under the open items.

### turc_trimdac

The string runs from VREF to VSS. Its 35 code-tap segments are one unit each, a res_high_po of 0.35 by 1.4 um (about 2.36 kOhm), so the steps between codes are equal with the head resistance included, at every corner. Tap 31 is VREF itself and the taps below it are one unit apart. The segment between taps 15 and 16 is two parallel pairs of units, which keeps its resistance at one unit and gives the half-step tap at its middle. The bottom of the string, 397 units of resistance, is twelve long resistors of 0.35 by 77.37 um. It only sets the string current, so its missing heads change the step size a little with temperature, which the trim_drift row holds. The string draws about 0.9 uA from VREF. The units were 1.15 um long at first, and were made 12% more resistive with the bottom to match, so that four strings stay under the vref_load row's 4 uA at 125 C and 1.62 V with the step unchanged.

The tree has five levels of 2:1 selectors, TRIM0 at the taps and TRIM4 at TRP. Each selector is a pair of transmission gates with an LVT PMOS of 4/0.35 and an LVT NMOS of 1/0.15. The PMOS sit in a VREF well, because in a VDD well their p+ on the string would feed a VREF driven while VDD is held at zero into VDD (235 uA in the first cut). A tree can only pass a tap that lies between its neighbours, so the code is monotonic by construction. TRN comes from one more selector, the half-step tap while CAL is low and tap 16 while it is high. Inverters inside the block (3.36/0.15 PMOS, 1.68/0.15 NMOS) make the complements of TRIM and CAL. They are four times the minimum size because each complement line carries 40 to 90 fF of gates and wire on the drawn comparator, and with minimum inverters the calibration at ss, 125 C and 1.62 V ended about a code low (see the design failures).

At the input, one tap step is worth half its size, because the trim pair has half the gm of the main pair. At the end codes the trim pair sees plus and minus 33 mV and loses a little of its gm, which the trim_range row (at least 14 mV) bounds.

Each trial of the search waits before its three decisions, so TRP settles through the tree and the string before the majority is taken: four cycles for bit 3, whose trial moves the code by eight steps, and two for the smaller changes of bits 2 to 0 (doc/logic.md). The settling itself has no bench of its own; the offset and early_reset rows, which run the whole search, cover it.

### turc_latch

A StrongARM latch with a clocked tail of 4/0.15, an input pair of 4/0.5 (2 um2 each), a cross-coupled NMOS pair of 2/0.3 and an LVT PMOS pair of 3/0.35, and four reset PMOS of 1/0.15 on the outputs and the inner nodes. The inner nodes are precharged so that no charge from the last decision skews the next one. The cross-coupled NMOS are longer than minimum because their mismatch dominated the latch offset at 0.15 um. The layout is mirror-symmetric about the line between the two halves.

The PMOS pair is LVT because of the regeneration at ss_cold. With standard PMOS at ss, -40 C and 1.62 V, both outputs fell to about 0.74 V and stayed there, with both cross pairs in weak inversion, and the latch needed 0.76 ns for each e-fold of its imbalance. A 1 mV difference at its inputs was resolved 2.0 ns after the clock edge and 0.3 mV not at all within the 2.45 ns high phase (latch alone with the buffer as load and 4 fF on each output, a scratch deck run with `signoff sim`, working tree of 2026-12-25). With LVT PMOS the e-fold takes about 90 ps, 0.3 mV resolves in 0.68 ns at ss_cold and 0.89 ns at ss, 125 C, 1.62 V, and 30 uV in about 1.0 ns at every corner of that deck. The delay bench's unresolved band holds the whole comparator to this.

### turc_buffer

The buffer is a NOR set-reset latch that is set only while LATN is low and LATP still high, and reset only in the opposite case. A latch side counts as high above the switching point of a high-detector inverter (3/0.15 PMOS over 0.42/0.15 NMOS), well above mid-supply, and as low below the point of a NOR with two series 2/0.15 PMOS and 0.84/0.15 NMOS, well below it. Both StrongARM outputs fall together at the start of every decision and, near a zero input, stay close for a long time. In that window neither set nor reset is asserted, so OUT changes once per decision and only after the outputs have separated. Both latch outputs see the same gates. The NOR latch has the same 2/0.84 sizes, with a 3 um series pull-up on QB, whose rise sits on the path of every falling decision. The output inverter (4/0.15 PMOS, 2/0.15 NMOS) drives OUT, and a dummy inverter of the same size on Q keeps the two latch nodes equally loaded. These gates were twice smaller in the first drawn comparator, where the buffer's wiring cost 0.81 ns of its 1.95 ns delay at ss_cold.

On a slow ramp across the trip (decision bench, VREF falling 2 mV in 1 us, 200 decisions), OUT never glitched. The latest OUT edge after its clock edge was 1.37 ns at tt, 2.77 ns at ss_cold and 1.71 ns at ff, 125 C and 1.62 V. The vote gate that reads OUT then still had 3.54, 2.07 and 3.20 ns before the next logic clock edge (decision_slack row, at least 0.5 ns), so none of the 200 decisions, 10 uV apart across the trip, reached the sampling flip-flop inside its setup window. A narrower input window than these 10 uV steps has not been simulated. The tt figures come from a run before the final preamp sizing. Those figures are of the first cut. On the comparator as drawn now, with the 8 mV ramp of the decision bench, OUT never glitched either, and the vote gate still had 3.92, 3.46 and 3.84 ns before the next logic clock edge at tt, ss_cold and ff_hot (decision_glitches and decision_slack rows, extracted, .ci/run of commit 37699e9).

### turc_comp

turc_comp holds one of each block and an inverter that makes CALB for the input switch.

## Testbenches

| bench | circuit | figures |
|---|---|---|
| delay | turc_comp clocked by turc_clkbuf from a 200 MHz source (80 ps edges, 50 Ohm), IB from turc_bias, code 16 and CAL low from tie cells, tap held at 0.9 V through 20 kOhm and 0.33 pF, OUT into the three gates of the synthesised logic that read it (maj3_1, nand2_1, a22o_1, each into a clkinv_1) and 12 fF of wire | trip_mv, unresolved_band_mv, resolution_50uv_ns, delay_ns, delay_rise_ns, delay_fall_ns |
| preamp | preamp with trim DAC at code 16, latch and buffer as the load | cm_v, drop_v, gain, pole_mhz |
| decision | the delay bench's comparator with VREF falling 2 mV across the trip in 1 us | glitches, latest_edge_ns, vote_slack_ns |
| inswitch | input switch between the tap's source impedance and the preamp | on-resistance, calibration error, tap leak |
| noise | tap resistor and C_f, input switch, preamp with trim DAC at code 16, bias, latch in reset as the load | input_mv_rms and its terms |
| trim | input switch, trim DAC, preamp with the latch as load, bias, TRIM bits through buf_2 cells | step, range, monotonicity, half step, drift, untrimmed null |
| offset | one comparator with bias, clock buffer, kit cells and the RTL, the tap driven through 20 kOhm and 0.33 pF | residual_mv, untrimmed_estimate_mv, code, unresolved_votes, unresolved_trials, unresolved_reads |
| held_code | the offset bench twice with one seed, calibrated at one temperature limit and searched at the other with the code held | held_residual_mv |

In the delay bench the tap stays at 0.9 V and the bench reference is static in every transient. The deck first finds the comparator's own trip point at code 16 by bisection over plus and minus 4 mV, each trial a short transient from the operating point that reads the latch outputs at the first clock fall. Outputs apart by more than VDD/2 are a decision, and anything less is an unresolved trial, which only bounds the band of unresolved inputs. Both edges of that band are then bisected to 2 uV, and unresolved_band_mv is its width (zero when no trial was unresolved). The delay is then measured 5 mV above and 5 mV below the trip point, each from its own operating point, with the latch outputs started so that the buffer holds the other decision and OUT must turn over on the first edge. A reference step in the middle of the reset phase was tried first, but the preamp inputs follow VREF with about 1 ns, and part of the step also lands on the tap and takes about 15 ns to leave it, so the next decision never saw a settled 5 mV. The deck prints nothing if a measure fails, the decisions are out of order, the trip lies outside the range or the search takes more than 40 trials.

The trim bench finds the null of every code by interpolation on a five-point DC sweep of 0.5 mV around a prediction from the previous code, with a coarse 8 mV sweep whenever that misses. The trim DAC gets its own CAL there, so the inputs stay on the tap while TRN moves to tap 16. The drift figure repeats all 32 codes at -40 C and 125 C at the corner's process and supply.

The offset bench drives the tap through TAP1's Thevenin resistance (20 kOhm, the highest of the three) and C_f, so latch kickback moves the tap as it does in the circuit. A parameter holds the tap at another level while CAL is high, which the offset_hot_tap row sets to 1.833 V, TAP1 at VBAT 5.5 V. The search starts 16 cycles after CAL_DONE, so that a tap held high in calibration has returned. Another parameter holds the trim code, which scripts/held_code.tcl uses to calibrate at one temperature limit and search at the other with the same mismatch seed. The search has nine bits of 16 uV (plus and minus 4.1 mV, twice the offset row's limit). The bench reads the latch outputs at every clock fall of its comparator from the release of reset to the end of the search. The cycles that the calibration takes as votes and the search as trials are marked by the bench logic (15 and 9 of them), and a read whose latch outputs are less than VDD/2 apart counts as unresolved. After any unresolved read the bench prints no residual, because the buffer then holds the previous decision and the search would count it as a fresh one. An initial state on the latch outputs lets ngspice find the operating point without its transient fallback, which at ss_cold had left OUT at 0.36 V.

The noise bench integrates the differential output noise from 1 kHz to 1 GHz and divides it by the gain at 1 kHz. The terms come from ngspice's per-device totals. The preamp term is what remains after the tap and switch terms, so it also holds the DAC, the bias and the latch input devices. The latch's own noise during regeneration is not visible to .noise, so we add it as a stated estimate: 1.1 mV rms at the latch input (the differential kT/C of 10 fF integration nodes at 125 C) divided by the gain. The 1/f part is small, since starting the integral at 100 kHz instead of 1 kHz changes the output total by 0.05%. The tap term also shows that the poly resistors make noise in .noise, because it comes out near the kT/C of the tap node and would be zero for a silent resistor.

## Results

The rows of these benches are judged at tt, ss_cold and ff_hot in every CI run, and README.md lists the figures of the last one. The offset row uses 20 fixed mismatch seeds at each corner, and untrimmed_sigma takes the sigma of the same runs.

Two untrimmed sigma attempts were made against the 3.5 mV target of the plan (offset bench, 20 seeds, ss_cold unless named):

| attempt | preamp | untrimmed sigma |
|---|---|---|
| first cut | pairs 6 and 3 fingers a side, tails 60 and 30 uA, loads 1/43 | 3.59 to 3.62 mV over the corners (CI run of 2026-12-24 at commit a60a709) |
| 1 | pairs 12 and 6 fingers, tails 100 and 50 uA, loads 0.69/16.9, first-cut buffer | 2.03 mV |
| 2, the design | pairs 12 and 6 fingers, tails 100 and 50 uA, loads 0.69/16.3, separated-decision buffer | 2.31, 2.30 and 2.31 mV at tt, ss_cold and ff_hot; worst residual 0.81 mV |

Attempt 2 was run before the T-switch input network was merged in.

A second draw of seeds was run outside CI with `signoff sim signoff/turc.toml offset --corner tt,ss_cold,ff_hot --seed 2` on the drawn comparator (seeds 20001 to 20020). On the layout of commit f5d2011 it was run at ss_cold only. The worst residual there is 1.016 mV and the untrimmed sigma 2.07 mV. A first run of the same draw at all three corners, on the layout before the latch's inner-node runs moved to metal4 (drawn offset +1.1 mV), gave untrimmed sigmas of 2.15, 2.01 and 2.16 mV at tt, ss_cold and ff_hot. Its worst residuals were 0.78 and 0.62 mV at tt and ff_hot and 2.04 mV at ss_cold (seed 20001, code 9), which misses the 2 mV row. The same seed gives 0.008 mV on the final layout. The sigma stays near 2.1 mV in both draws, well inside the 3.5 mV target, and the 15.8 mV trim range covers 4 sigma plus the drawn offset.

A third draw of seeds (seed 3, dice 30001 to 30020) was run outside CI on the comparator as drawn now, with `signoff sim signoff/turc.toml offset --corner tt,ss_cold,ff_hot --samples 20 --seed 3` on the working tree of 2026-12-25, which also ran the offset rows of ss, 125 C and 1.62 V at each process. No vote or trial was unresolved in any of the 120 runs.

| corner | worst residual | mean signed residual | untrimmed sigma |
|---|---|---|---|
| tt | 1.00 mV | -0.45 mV | 2.09 mV |
| ss_cold | 1.16 mV | -0.14 mV | 2.02 mV |
| ff_hot | 0.82 mV | -0.34 mV | 2.11 mV |
| tt, 125 C, 1.62 V | 0.97 mV | -0.48 mV | |
| ss, 125 C, 1.62 V | 1.02 mV | -0.51 mV | |
| ff, 125 C, 1.62 V | 0.82 mV | -0.26 mV | |

The residuals still lean negative by a few tenths of a millivolt at every corner, on the schematic too (-0.20 mV at ss, 125 C, 1.62 V), so some of the calibration's view of the offset differs from the offset in operation. Before the wider code inverters the same draw gave a worst of 2.09 mV at ss, 125 C and 1.62 V (design failures below).

The searched residuals of the first drawn comparator fell on a few values (-1.016, -0.504, -0.248, -0.008, +0.504 mV), codes of the form 512 - 2^k or 512 + 2^k - 1 of the ten-bit search then in use, where every trial after one change of decision went the same way. The cause was the latch: at ss_cold it did not resolve inputs of about 1 mV within the high phase, the buffer kept the previous decision, and both the trim search and the offset search took it as a fresh one (see turc_latch). The offset bench now counts those reads.

## Design failures met

| failure | cause | fix |
|---|---|---|
| ngspice stopped with a negative Vsat on the preamp tails | nf on a binned PDK model: the bin is picked from the total width and the parameters from the finger width, far outside that bin | every binned device has nf = 1, and fingers are separate instances |
| trim step spread 5% over the corners with a trim pair of a third of the main pair | the trim pair saw plus and minus 52 mV at the end codes and lost about 7% of its gm at ss_cold | trim pair made half the main pair, so it sees 33 mV and the spread is 1.9% |
| 0.1 mV null at code 16 in calibration | the 1 uA string current dropped 0.1 mV in the bench's VREF source resistor, and the tap was referred to the source side | the tap source is referred to the VREF pin |
| trim bench took 7 minutes at tt | under the sign-off tool's HSPICE compatibility mode, ngspice needs gmin stepping at most DC points of this circuit, and 97 sweeps of 41 points were run | predicted five-point sweeps with a coarse fallback, 64 s |
| 10 mV of latch hysteresis | a NAND input carries a channel or not depending on the stored state, so the two latch outputs were loaded unequally and favoured the last decision | a pair of inverters between each latch output and the set-reset latch |
| latch offset sigma of 8.4 mV at its input | minimum-length cross-coupled devices (2/0.15 NMOS and PMOS) | cross-coupled pairs at L = 0.3 um and input pair at 4/0.5, 5.5 mV |
| residual 3.75 mV at tt and 4.86 mV at ff, 125 C, 1.62 V after a calibration at VBAT 5.5 V | the tap-gate PMOS, gate at VDD, conducted from TAP1 at 1.83 V into the shorted input | T-switch with NMOS shunts to VREF (offset_hot_tap row) |
| with the suggested T-switch (inner gate on during CAL), INP 63 to 132 mV off VREF at 125 C, 1.62 V in a scratch deck | the outer gate's leak flowed through the middle shunt and INP saw its drop | the inner gate switches with CAL and INP gets its own shunt |
| early_reset at ss_cold: the calibration after a reset during operation ended 17 codes away from the first one (signoff run of commit afd386a on the schematic) | the 2/0.15 output shunt, with its source on VREF and only VDD - 0.9 V of VGS, pulled the preamp input down from TAP1 (1.23 V at VBAT 3.7 V) too slowly; the first trials saw it still high | output shunt 6/0.15, which brings the input within microvolts of VREF in the time the first trial waits |
| TAP3 9.8 mV short 85 ns after CAL falls at ss_cold with 16 um gate PMOS | the two PMOS took 98 fC from the tap against 58 fC in the first cut, and TAP1 and TAP2 pulled TAP3 down through the string | 8 um gates, no input capacitors, and CALB-driven dummies that give the charge back; 2.8 mV at ss_cold on the schematic in a signoff sim run of 2026-12-24 before the output shunt was widened (tap_recovery row) |
| 235 uA into VDD with VREF driven and VDD held at zero | trim DAC PMOS in VDD wells with p+ on the string | PMOS wells on VREF (powerup_back row) |
| both set-reset inputs low together in 10 decisions at ss_cold and 29 at ff, 125 C, 1.62 V on a 2 mV ramp, one OUT edge 3.13 ns late | the NAND latch took the common-mode dip of both StrongARM outputs as a decision | a latch side counts as high or low only past separated switching points (decision rows) |
| output common mode 0.78 to 0.83 V at 125 C and 1.62 V | the load drop follows I/gm of a constant-gm tail | not fixed; PMOS current sources beside the loads gave 1.02 to 1.15 V but raised the preamp's offset sigma from 2.4 to 3.7 mV (scratch deck, tt, 20 seeds), and the doubled pair with 100 uA tails gives 0.82 to 0.88 V |
| pole 273 MHz at ss_cold with 1.41 um loads | the wider drawable poly adds capacitance to the outputs | loads at 0.69 um |
| one OUT glitch in 200 decisions at ff, 125 C and 1.62 V with the drawn comparator (decision_glitches_hot_low, .ci/run of commit f5d2011); none on the schematic | the extracted load on the latch outputs slows their separation at that corner; the exact sequence in the failing cycle was not traced | high detector PMOS at 3 um, which raises the point above which a side counts as high; a copy of the extracted netlist with that change gave no glitch, and so did the drawn layout (signoff sim of the decision bench at its four runs, 2026-12-24), with the extracted delay at ss_cold 1.95 ns against 1.94 ns before (turc_comp.toml in the .ci/runs of commits d4d4fab and f5d2011) |
| at ss_cold the drawn comparator did not resolve about 1 mV within the 2.45 ns high phase, so the buffer replayed the last decision and both searches counted it (review of commit 5c0a5db; 37 of 132 edges in one offset run) | with standard PMOS in the latch's cross pair, both outputs stalled near 0.74 V at ss, -40 C, 1.62 V with both cross pairs in weak inversion, 0.76 ns an e-fold | LVT PMOS cross pair (90 ps an e-fold); the delay bench prints the unresolved band and the offset bench counts unresolved votes and trials (unresolved_band, offset_unresolved rows) |
| residuals after calibration all negative at ss, 125 C, 1.62 V on the drawn comparator, mean -1.29 mV and worst 2.09 mV over 20 held-out seeds (seed 3), against a mean of -0.20 mV on the schematic | the trim complement lines, driven by minimum inverters, carried 40 to 90 fF on the extraction, and their slow edges disturbed the tree after each code change for longer than the trial waits, so the search ended about a code low. Most likely both gates of a selector conducted for a while and shorted two string taps, whose recovery through the 1 MOhm string is slow; we did not probe the tree nodes to confirm it | complement inverters four times wider; mean -0.51 mV and worst 1.02 mV on the same seeds. The cause was found on copies of the extraction with groups of capacitors removed (table below) |

The offset bench at ss, 125 C and 1.62 V with seed 3 (20 dice, `signoff sim` of scratch configurations whose turc_comp schematic is a copy of the extraction, working tree of 2026-12-25) gave these signed residuals:

| netlist | mean | worst |
|---|---|---|
| schematic | -0.20 mV | 0.84 mV |
| extraction as drawn (the same as the signoff run on the layout) | -1.29 mV | 2.09 mV |
| extraction, couplings of INP and INN made symmetric | -1.17 mV | 2.06 mV |
| extraction, no capacitance on the input switch, INP, INN and TAP | -0.96 mV | 1.93 mV |
| extraction, no capacitance on TRP and TRN | -0.94 mV | 2.06 mV |
| extraction, no capacitance on the tree and string nodes | -1.03 mV | 2.06 mV |
| extraction, no capacitance on any trim DAC net, the code lines included | -0.39 mV | 0.90 mV |
| extraction with the complement inverters four times wider | -0.51 mV | 1.02 mV |
| layout with the wider inverters (`signoff sim signoff/turc.toml offset`) | -0.51 mV | 1.02 mV |

## Open items

- Closed since: the preamp output common mode at 125 C and 1.62 V missed its 1.1 V target (preamp_cm_hot_low). The first three attempts are in the design failures above: the first cut, PMOS current sources beside the loads, and the doubled pair. The fourth, which is now the design, was a PMOS bleed mirrored from IB. A copy of the IB diode pulls 10 uA through a diode of two pfet_01v8_lvt units, and N units a side take 5 uA each off the loads, so less of the tail current drops across them. It was run on scratch copies of turc_preamp with the other blocks of commit 5c0a5db, in the preamp bench on the schematic (`signoff sim` of a scratch configuration with `--corner tt,ss_cold,ff_hot --samples 0`, and again with `--at temp=125 --at vdd=1.62`, working tree of 2026-12-25).

| preamp | gain, ss_cold (6 to 10) | pole, ss_cold (at least 300 MHz) | common mode, lowest corner (at least 1.1 V) | common mode at 125 C, 1.62 V (at least 1.1 V) |
|---|---|---|---|---|
| the design, no bleed | 6.23 | 341 MHz | 1.16 V | 0.82 to 0.88 V |
| five 2/1 units a side (25 uA) | 5.80 | 340 MHz | 1.31 V | 1.09 to 1.13 V |
| six 2/1 units | 5.61 | 348 MHz | 1.34 V | 1.14 to 1.17 V |
| six 2/1 units, loads 0.69/17.5 | 6.00 | 319 MHz | 1.32 V | 1.11 to 1.15 V |
| six 2/1 units, loads 0.69/17.8 | 6.10 | 313 MHz | 1.32 V | 1.11 to 1.14 V |
| seven 2/1 units, loads 0.69/18.2 | 5.98 | 314 MHz | 1.34 V | 1.15 to 1.18 V |
| seven 2/1 units, loads 0.69/18.6 | 6.11 | 306 MHz | 1.34 V | 1.14 to 1.17 V |
| seven 2/1 units, loads 0.69/19.0 | 6.24 | 298 MHz | 1.33 V | 1.13 to 1.16 V |
| six 2/0.5 units, loads 0.69/17.5 | 5.91 | 327 MHz | 1.31 V | 1.14 to 1.15 V |
| six 3/1 units, loads 0.69/17.5 | 6.07 | 298 MHz | 1.33 V | 1.12 to 1.15 V |
| six 4/2 units, loads 0.69/17.5 | 6.15 | 275 MHz | 1.33 V | 1.12 to 1.15 V |

Gain and pole are lowest at ss_cold in every case. There the bleed devices have only 0.28 to 0.31 V across them, close to the edge of saturation, and their output resistance takes 7 to 11 % off the gain. Longer loads give the gain back and lower the pole, and wider or longer bleed devices add drain capacitance, which also lowers the pole. Seven 2/1 units with 0.69/18.6 loads meet all four preamp rows at the three corners and at 125 C and 1.62 V, with 1.8 % margin on the gain and 1.9 % on the pole at ss_cold. Its trim step (1.021 to 1.025 mV), trim range (15.79 to 15.86 mV) and noise estimate (0.28 to 0.32 mV rms) match the design's at the three corners (trim and noise benches, same configuration).

The bleed adds the mismatch of its own current but takes current out of the loads, whose mismatch then counts for less. We estimated the preamp's own offset on a DC null bench, the preamp bench's circuit with the input-referred offset at code 16 taken from two operating points, with 100 mismatch samples at tt (seeds 1 to 100, `--samples 100`). The sigma was 2.14 mV for the design and 2.18 mV with seven units and 18.6 um loads. The difference between the two, sample by sample, is 0.95 mV rms, and a bootstrap of the ratio gives 1.02 with a 90 % interval of 0.95 to 1.10. The first 20 samples alone gave 1.22 and 1.56 mV, so 20 samples are too few to compare these two.

The bleed with seven units and 0.69/18.6 loads is now in circuits/turc_preamp.spice and drawn. With it the extracted delay at ss, 125 C and 1.62 V fell from 1.47 to 1.05 ns, because the latch's input pair sees a higher common mode there (layout notes, doc/layout.md).
- tap_recovery misses its 4.5 mV. The row now reads TAP3 as CK3 starts the rise whose decision the register loads first (the 17th edge after CAL falls), where the first drawn comparator read 5.25 mV; before, it read a fixed 85 ns after CAL, inside that edge's kickback dip. The handover row still has no wrong output. The charge comes mostly from the main and trim pair gates, which set the untrimmed offset, and from the input wiring. The levers left are a longer wait after CAL (SETTLE of 20 still gives 47 of the 48 cycles, but leaves no margin for the later logic) and less pair area.

| attempt | TAP3 shortfall at ss_cold | run |
|---|---|---|
| first cut, 16 um tap gate PMOS and 100 fF input capacitors | 9.8 mV | schematic, signoff sim of the handover bench, 2026-12-24 |
| 8 um gates, no input capacitors, CALB dummies (the design) | 3.4 to 3.8 mV schematic, 6.0 mV extracted | .ci/run of commit f5d2011 for the extracted figure |
| main and trim pairs cut from 12 and 6 to 8 and 4 fingers a side, not kept | 5.0 mV | the handover deck of that run at ss_cold by hand, on a copy of its extracted netlist with the fingers removed (wiring unchanged); it would raise the untrimmed sigma by about a fifth |
| the comparator redrawn one cell a block, main pair in two rows (INP 30 fF and the T-switch middle nodes 28 fF of wiring), read at the first registered decision | 5.53 mV (4.15 at tt, 2.51 at ff_hot) | .ci/runs of commits c4afbba and 37699e9 |
- Closed since: in the early_reset bench at ss_cold, the comparator given +7 mV calibrated to code 7 where 8 or 9 is right, and own_offsets read 1.76 mV against 1.5 (.ci/run of commit f5d2011). The same happened with the offsets of comparators 1 and 2 swapped, so it followed the code and not the position. We probed that calibration by hand, with the early_reset deck of the .ci/run of commit f5d2011 at ss_cold and TRP, TRN, INP and INN saved. After the code changes to 8, TRP - TRN reads -13.4, -15.2 and -15.9 mV on the next three edges and settles near -16.5 mV, so the decisions of the trial see up to 0.7 mV less correction at the input. INP - INN, with both inputs on their shunts, is kicked to -1.0 mV by the code change and is still -0.6 to -0.2 mV on those edges. The three decisions read 0 and the fourth reads 1, so the majority takes the wrong side of a code that was within 1 mV of the trip. The trim DAC's output resistance is largest at the low codes, where the tap is about 50 kOhm from VREF down the string, and at ss_cold the extracted tree nodes and trim wires (7 to 20 fF each) add to the load. With the tree's NMOS made three times and its PMOS twice as wide in a copy of the extracted netlist, TRP - TRN read -12.3 to -15.7 mV on the same edges, within 0.3 mV of the drawn sizes, and the code was still 7, so the string's resistance and not the switches sets the settling. A lower string resistance costs VREF current (vref_load) and a longer trial for every bit costs calibration cycles. Bit 4, however, is tried at the held code and needs no wait, so its two edges went to bit 3 (doc/logic.md). With that logic the comparator given +7 mV ends at code 8 at every corner and own_offsets reads 0.725 mV at tt, ss_cold and ff_hot, with the same codes after the early and the late release (`signoff sim signoff/turc.toml early_reset --corner tt,ss_cold,ff_hot --samples 0` on the extracted comparator, on the working tree that became commit 391058a, and the .ci/run of commit 137e2f8).
- The latch noise term is an estimate and not a simulation.
- The settling of TRP within a trial has no bench of its own. The probe above is the only measurement of it, and bits 2 to 0 still wait two cycles for changes of four codes and less.
- The on-resistance of the T-switch is 3.5 kOhm at ss_cold near 0.9 V, above the plan's 2 kOhm, and small against the divider.
