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

Each input reaches the preamp through a T-switch: an outer gate from the input to a middle node MID, an inner gate from MID to the preamp input, and an NMOS shunt from each of MID and the output to VREF. Both gates are LVT transmission gates (PMOS 8/0.35, NMOS 4/0.15) and both shunts are LVT NMOS of 2/0.15. While CAL is high both gates are off and both shunts hold MID and the preamp input on VREF. While CAL is low the gates are on, two in series give 1.05 kOhm at tt and 3.52 kOhm at ss_cold near 0.9 V (inswitch bench), small against the divider's 15 to 20 kOhm.

A tap can stand above VDD (TAP1 reaches 1.83 V at VBAT 5.5 V), so the outer PMOS, whose gate only reaches VDD, conducts a little while CAL is high at 125 C and 1.62 V. That current ends in VREF through the middle shunt. The inner gate then has only a few mV across it and the preamp input stays on VREF, which the offset_hot_tap row checks by calibrating with the tap at 1.833 V. The shunts are NMOS only, so with CAL low their gates sit at 0 V and neither end goes below 0.5 V, and no current flows from a tap above VDD into VREF in operation (tap_leak row, 1.5 nA at most). The outer PMOS well sits on its tap and the inner one on MID, so no p+ that follows a tap sits in a VDD well and none faces VREF in a tap well. With VBAT at 0 V and VREF driven the taps stay below 1 uV.

Two PMOS dummies of the gate size with source and drain on MID, driven by CALB, give back most of the channel charge when CAL falls. INN uses the same T-switch with VREF at its input, so both inputs carry the same junctions and take the same charge on each CAL edge. There are no input capacitors (see tap recovery below).

### turc_preamp

| device | size | reason |
|---|---|---|
| IB diode | nfet_01v8 6/1 | holds 0.66 to 0.72 V at 7 to 15 uA, within the bias output's headroom |
| main tail | six copies of the diode | 60 uA at 10 uA of IB |
| trim tail | three copies of the diode | 30 uA, so the trim pair runs at the main pair's current density |
| main pair | nfet_01v8_lvt, six 3.5/0.5 instances a side (10.5 um2) | offset near 2.4 mV, moderate inversion keeps VGS near 0.65 V at ss_cold |
| trim pair | nfet_01v8_lvt, three 3.5/0.5 instances a side | same finger as the main pair, half its gm |
| loads | res_high_po 1/43 (about 14 kOhm) | gain near 7 with the output common mode at 1.12 to 1.18 V |

The loads set the output common mode, and no common-mode feedback is used. The preamp draws 90 uA at tt (162 uW at 1.8 V), 64 uA at ss_cold and 135 uA at ff_hot, because the tails follow the bias current.

| preamp figure (plain ngspice, latch and buffer as load) | tt | ss_cold | ff_hot |
|---|---|---|---|
| differential gain | 6.89 | 6.39 | 7.26 |
| pole | 418 MHz | 360 MHz | 478 MHz |
| output common mode | 1.18 V | 1.15 V | 1.12 V |
| main tail node | 0.30 V | 0.25 V | 0.34 V |
| trim to main gm ratio, small signal | 0.497 | 0.496 | 0.497 |

### turc_trimdac

The string runs from VREF to VSS. Its 35 code-tap segments are one unit each, a res_high_po of 0.35 by 1.15 um (about 2.1 kOhm), so the steps between codes are equal with the head resistance included, at every corner. Tap 31 is VREF itself and the taps below it are one unit apart. The segment between taps 15 and 16 is two parallel pairs of units, which keeps its resistance at one unit and gives the half-step tap at its middle. The bottom of the string, 397 units of resistance, is twelve long resistors of 0.35 by 69.11 um. It only sets the string current, so its missing heads change the step size a little with temperature, which the trim_drift row holds. The string draws about 1 uA from VREF.

The tree has five levels of 2:1 selectors, TRIM0 at the taps and TRIM4 at TRP. Each selector is a pair of transmission gates with an LVT PMOS of 4/0.35 and an LVT NMOS of 1/0.15. The PMOS sit in a VREF well, because in a VDD well their p+ on the string would feed a VREF driven while VDD is held at zero into VDD (235 uA in the first cut). A tree can only pass a tap that lies between its neighbours, so the code is monotonic by construction. TRN comes from one more selector, the half-step tap while CAL is low and tap 16 while it is high. Inverters inside the block make the complements of TRIM and CAL.

At the input, one tap step is worth half its size, because the trim pair has half the gm of the main pair. At the end codes the trim pair sees plus and minus 33 mV, where its gm has dropped by about 3% at ss_cold and 1% at ff_hot. The end-code range is then 15.7 mV at worst.

After an 8-step change of TRP (code 16 to 24), TRP is within a tenth of a step (0.21 mV) after 10.5 ns at tt and 16.9 ns at ss_cold (plain ngspice, DAC with preamp and bias). At ss_cold the first decision of a trial, 10 ns after the bit is set, is still a third of a step off, and the second and third decisions are within a tenth of a step, so the majority of three is taken on settled values. Wider tree switches made the settling slower (20.3 ns), because the tap nodes and the string, not the tree, set it.

### turc_latch

A StrongARM latch with a clocked tail of 4/0.15, an input pair of 4/0.5 (2 um2 each), a cross-coupled NMOS pair of 2/0.3 and PMOS pair of 3/0.3, and four reset PMOS of 1/0.15 on the outputs and the inner nodes. The inner nodes are precharged so that no charge from the last decision skews the next one. The cross-coupled devices are longer than minimum because their mismatch dominated the latch offset at 0.15 um. The layout is meant to be mirror-symmetric about the line between the two halves.

### turc_buffer

Each latch output first drives a small inverter and then a second one, which feeds a NAND set-reset latch. The output inverter (2/0.15 PMOS, 1/0.15 NMOS) drives OUT, and a dummy inverter on the other latch node keeps the two nodes equally loaded. The first inverters were added after the NAND inputs were found to load the latch unequally, depending on the stored state (see the failures below).

### turc_comp

turc_comp holds one of each block and an inverter that makes CALB for the input switch, with a 3 fF wire estimate on CALB. The latch and buffer draw 44 uW at tt, 35 uW at ss_cold and 62 uW at ff_hot at 200 MHz with the decision toggling on every cycle (plain ngspice, clock driver not counted).

## Testbenches

| bench | circuit | figures |
|---|---|---|
| delay | turc_comp clocked by turc_clkbuf from a 200 MHz source (80 ps edges, 50 Ohm), IB from turc_bias, code 16 and CAL low from tie cells, tap held at 0.9 V through 20 kOhm and 0.33 pF, OUT into a dfrtp_1 D pin and 6 fF of wire | delay_ns, delay_rise_ns, delay_fall_ns |
| noise | tap resistor and C_f, input switch, preamp with trim DAC at code 16, bias, latch in reset as the load | input_mv_rms and its terms |
| trim | input switch, trim DAC, preamp with the latch as load, bias, TRIM bits through buf_2 cells | step, range, monotonicity, half step, drift, untrimmed null |

In the delay bench the tap stays at 0.9 V and the bench reference steps between 0.905 V and 0.895 V in the middle of each reset phase. Every decision is then made on a settled 5 mV overdrive whose sign is opposite to the one before it, so every OUT edge is a real transition. Cycles 6 to 9 are measured, and the deck prints nothing if a measure is missing, an edge comes more than 4.5 ns after its clock, or OUT settles to the wrong level.

The trim bench finds the null of every code by interpolation on a five-point DC sweep of 0.5 mV around a prediction from the previous code, with a coarse 8 mV sweep whenever that misses. The trim DAC gets its own CAL there, so the inputs stay on the tap while TRN moves to tap 16. The drift figure repeats all 32 codes at -40 C and 125 C at the corner's process and supply.

The noise bench integrates the differential output noise from 1 kHz to 1 GHz and divides it by the gain at 1 kHz. The terms come from ngspice's per-device totals. The preamp term is what remains after the tap and switch terms, so it also holds the DAC, the bias and the latch input devices. The latch's own noise during regeneration is not visible to .noise, so we add it as a stated estimate: 1.1 mV rms at the latch input (the differential kT/C of 10 fF integration nodes at 125 C) divided by the gain. The 1/f part is small, since starting the integral at 100 kHz instead of 1 kHz changes the output total by 0.05%. The tap term also shows that the poly resistors make noise in .noise, because it comes out near the kT/C of the tap node and would be zero for a silent resistor.

## Results

All rows below are schematic figures from `signoff sim signoff/turc.toml BENCH --corner CORNER --samples 0`, run from the project root.

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| delay.delay_ns | 0.483 | 0.667 | 0.430 | at most 2.5 (1.5 stretch) |
| delay.delay_rise_ns | 0.483 | 0.667 | 0.430 | |
| delay.delay_fall_ns | 0.416 | 0.554 | 0.379 | |
| noise.input_mv_rms | 0.334 | 0.308 | 0.375 | at most 0.6 |
| noise.tap_mv | 0.084 | 0.070 | 0.102 | |
| noise.switch_mv | 0.057 | 0.066 | 0.058 | |
| noise.preamp_mv | 0.275 | 0.236 | 0.323 | |
| noise.latch_mv_estimate | 0.160 | 0.172 | 0.151 | |
| trim.step_mv | 1.027 | 1.016 | 1.035 | 1.0 to 1.05 |
| trim.step_min_mv | 0.989 | 0.961 | 1.012 | |
| trim.step_max_mv | 1.046 | 1.045 | 1.047 | |
| trim.nonmonotonic | 0 | 0 | 0 | 0 |
| trim.range_mv | 15.88 | 15.72 | 16.02 | at least 14 |
| trim.half_step_mv | 0.523 | 0.522 | 0.523 | half a step |
| trim.drift_mv | 0.249 | 0.266 | 0.231 | under 1 |
| trim.untrimmed_mv | 0.0001 | 0.0000 | 0.0024 | |

The step spreads by 1.9% over the corners. Note that the delay figures are schematic with wire estimates and the extracted row is still to come.

The untrimmed offset was estimated from mismatch samples in plain ngspice at tt, with the PDK mismatch switch on and fixed seeds:

| part | samples | sigma |
|---|---|---|
| preamp with trim pair, loads and tails (null at code 16 in calibration) | 29 distinct of seeds 1 to 30 | 2.41 mV at the input |
| latch (threshold on a slow ramp, 1 mV resolution) | seeds 1 to 30 | 5.5 mV at the latch input, 0.80 mV at the preamp input |
| total | | 2.54 mV, against at most 3.5 mV |

Seeds 1 and 16 gave identical preamp draws, so one of them was dropped.

The offset row's own 20 seeds give a larger figure. There the kit's mismatch is drawn for the whole bench circuit, not only for the preamp and the latch, and the untrimmed offset is estimated from each sample's code and residual: 3.59 to 3.62 mV over the three corners (untrimmed_sigma row, CI run of 2026-12-24 at commit a60a709), above the 3.5 mV target. The end-code range is still 4.3 sigma at ss_cold (15.7 mV), so the specification's 4-sigma coverage holds in that run, but the design target is missed and stays in signoff/pending. Which devices add the difference has not been run yet; a larger main and trim pair is the first step to try.

CPU time of each bench at tt, with signoff sim: delay 9 s, noise 2 s, trim 64 s.

## Design failures met

| failure | cause | fix |
|---|---|---|
| ngspice stopped with a negative Vsat on the preamp tails | nf on a binned PDK model: the bin is picked from the total width and the parameters from the finger width, far outside that bin | every binned device has nf = 1, and fingers are separate instances |
| trim step spread 5% over the corners with a trim pair of a third of the main pair | the trim pair saw plus and minus 52 mV at the end codes and lost about 7% of its gm at ss_cold | trim pair made half the main pair, so it sees 33 mV and the spread is 1.9% |
| 0.1 mV null at code 16 in calibration | the 1 uA string current dropped 0.1 mV in the bench's VREF source resistor, and the tap was referred to the source side | the tap source is referred to the VREF pin |
| trim bench took 7 minutes at tt | under the sign-off tool's HSPICE compatibility mode, ngspice needs gmin stepping at most DC points of this circuit, and 97 sweeps of 41 points were run | predicted five-point sweeps with a coarse fallback, 64 s |
| 10 mV of latch hysteresis | a NAND input carries a channel or not depending on the stored state, so the two latch outputs were loaded unequally and favoured the last decision | a pair of inverters between each latch output and the set-reset latch |
| latch offset sigma of 8.4 mV at its input | minimum-length cross-coupled devices (2/0.15 NMOS and PMOS) | cross-coupled pairs at L = 0.3 um and input pair at 4/0.5, 5.5 mV |

## Open items

- The delay row names turc_comp as its cell, and turc_comp is not in the cell list of the configuration, so the row is not judged yet.
- The latch noise term is an estimate and not a simulation.
- The settling of TRP after the first trial of a search is a third of a step off at the first decision at ss_cold. It relies on the majority of three.
- The preamp and latch offsets were sampled at tt only.
