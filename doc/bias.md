# Divider, bias and clock buffer

This note covers the three support blocks around the comparators: the resistor divider that brings VBAT onto the taps, the self-biased current reference with its start-up and BIAS_OK detector, and the clock buffer. All three are hand-written subcircuits in circuits/ and use only PDK devices.

## Divider (turc_divider)

The divider is one res_high_po string from VBAT to VSS with three taps. Every resistor in it is the same unit (w = 2.85 um, l = 0.5 um, about 200 Ohm including its heads, 92.5 kOhm in all), and the four segments hold 99, 27, 28 and 308 units:

| segment | from | to | units |
|---|---|---|---|
| R_a | TAP3 | VSS | 99 |
| R_b | TAP2 | TAP3 | 27 |
| R_c | TAP1 | TAP2 | 28 |
| R_d | VBAT | TAP1 | 308 |

Because the head resistance is part of every unit, it cancels in the ratios, so TAP1 = VBAT/3, TAP2 = 3 VBAT/11 and TAP3 = 3 VBAT/14 hold exactly. We wrote the string with three small helper subcircuits (turc_divider_seg7, turc_divider_seg9 and turc_divider_seg77, of 7, 9 and 77 units) so that the netlist stays short; each unit is still its own PDK instance and gets its own mismatch draw. Each tap carries one cap_mim_m3_1 of 12.7 um by 12.7 um (0.33 pF) to VSS.

Every body terminal is at VSS. At VBAT = 5.5 V the top units therefore see 5.5 V between poly and substrate. That voltage sits across the field oxide under the poly, which is far thicker than gate oxide, and we consider it acceptable. The PDK model carries no rating for it, so this rests on the structure and not on a simulated check.

At VBAT = 5.5 V, TAP1 reaches 1.833 V, which is above VDD at the low end of the supply range. The input switch handles this, as its tap-side PMOS has its own well.

The res_high_po model has no voltage coefficient, so the simulated ratio error is zero to rounding. The real error comes from unit mismatch and gradients, which the behavioural model is to carry as statistics.

The three filter capacitors and the poly-to-substrate capacitance of the 462 units make the taps lag a ramp of VBAT. TAP3 lags most. The unit was first 4 um wide; the drawable 2.85 um unit has less capacitance. The lag is part of what the trip row measures, at every corner, on a ramp of 6% of the threshold per microsecond.

## Bias (turc_bias)

### Core

The core is a beta multiplier. An NMOS diode (xn1, one 20/4 unit) and a degenerated copy (xn2a to xn2d, four repeated units, so K = 4) share their gate line ngate, and an LVT PMOS mirror (xp1 and xp2, 8/4) forces equal currents in both branches. The degeneration is eight res_high_po units of w = 1.41 um and l = 5.03 um, about 11.5 kOhm in all. Each branch carries 5 uA at tt, and the pair sits in moderate inversion with ngate near 0.61 V.

We use LVT PMOS in the mirror because a standard pfet_01v8 needs about 1.2 V of VSG at -40 C, which leaves too little for the NMOS side at 1.62 V. With LVT the PMOS gate line pgate sits at 0.72 V at ss_cold, so xn2 keeps 0.65 V of VDS. All core devices use L = 4 um. Against L = 2 um this halves the supply sensitivity of the output (3.5% from 1.62 V to 1.98 V at tt, against 5.8%).

### Outputs

IB1, IB2 and IB3 are each two repeated units of the mirror PMOS, so each sources 10 uA at tt into the comparator's IB diode. The benches load each output net with a 10 fF wire estimate (benches/turc_harness.spice), which is not part of the block. The outputs have about 0.8 V of headroom at ss_cold with the diode at 0.8 V.

The constant-gm current follows mobility and resistance, so it moves a lot over the corners:

| corner | IB1 (startup bench) | bias power |
|---|---|---|
| tt | 10.07 uA | 81.9 uW |
| ss_cold | 7.12 uA | 52.1 uW |
| ff_hot | 15.05 uA | 134.3 uW |

That is a spread of 2.1 from ss_cold to ff_hot. The comparators should be designed for 7 uA to 15 uA of tail current.

### Start-up

At power-up the core can stay at zero current. The node kick is pulled up by two long PMOS in series (pfet_01v8, 1/20 each, about 0.5 uA) and pulled down by xnkick, a copy of xn1. While the core is off, kick is high and xkick conducts from pgate into ngate, which turns both halves of the loop on. Once the core carries a tenth or so of its final current, xnkick overpowers the pull-up and kick falls to a few millivolts. xkick then has its gate below its source and is off. In steady state the start-up draws only the 0.5 uA of the pull-up.

Removing xkick leaves the bias below 1 nA on both ramps at tt, with BIAS_OK low. The startup bench then prints the run length, 130 us, as settle_us, which misses the 2 us row. This is the planted fault bias_no_kick (tests/faults).

### BIAS_OK

BIAS_OK compares a copy of the PMOS current (xpsense) with a replica of the degenerated side (xnsensea to xnsensed) that runs from a string one unit longer, 9/8 of R. The replica is a second beta multiplier that never closes its loop, and its equilibrium sits at about 0.86 of the core current. Below that point the replica sinks more than the copy sources and the node sense is low. Above it the copy wins and sense rises. Two inverters turn sense into a full logic level. While kick is high, xnclear holds sense low so that BIAS_OK cannot rise during the start-up kick.

The copy sits under a standard PMOS cascode (xpcasc) with its gate at VSS. On a slow supply ramp the core runs before VDD has settled, at a current set by the falling headroom, and the detector alone would report that state as good. The cascode starves the copy until VDD clears one PMOS VSG, by which point the core is within a few percent of its final current. The cascode has its own well tied to its source to avoid the body effect.

The startup bench prints ib_at_ok_pct, IB1 at the BIAS_OK edge as a percentage of its final value (the lower of the two ramps). The CI run and the crossings list its figures.

### Start-up bench

benches/startup.sp runs two copies of turc_bias in one transient, one on a 100 ns supply ramp and one on a 100 us ramp, each from a PWL source through 2 Ohm. Each output drives a turc_preamp, whose bias diode and fifteen tail gates are the load IB sees in turc; the preamps have their own supplies with the same ramps, so the supply current read is the bias alone. IB1 is read through a zero-volt probe. The run lasts 130 us and its final values are averaged over the last 5 us.

| figure | meaning |
|---|---|
| settle_us | worse of settle_fast_us and settle_slow_us |
| settle_fast_us, settle_slow_us | VDD reaching 1.62 V to IB1 staying within 5% of its final value |
| bias_ok_us | VDD reaching 1.62 V to BIAS_OK last rising through vdd/2, worse ramp |
| ib_at_ok_pct | IB1 at that BIAS_OK edge over its final value, lower ramp |
| ib_ua | final IB1 |
| power_uw | final supply power of one turc_bias |

At ss_cold VDD settles at 1.62 V, so the start point there is taken at 99.9% of the final supply. A time that falls before the start point (on the slow ramp the current is settled before VDD reaches 1.62 V) is printed as zero. If the bias or BIAS_OK is not up at the end, the bias has not settled within the run, and the deck prints only settle_us = 130, the run length, as a lower bound that fails the row. If a crossing is missing after a good start, it prints no figures and quits with status 1.

Results from `signoff sim signoff/turc.toml startup --corner CORNER --samples 0` on 2026-12-24, with the preamp loads:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| settle_fast_us | 0.52 | 0.64 | 0.23 |
| settle_slow_us | 0 | 0 | 0 |
| settle_us (limit 2 us) | 0.52 | 0.64 | 0.23 |
| bias_ok_us | 0.40 | 0.95 | 0.34 |
| ib_at_ok_pct | 95.5 | 97.1 | 94.7 |
| ib_ua | 10.06 | 7.11 | 15.03 |
| power_uw | 81.8 | 52.0 | 134.2 |

A run takes about 3 s of CPU. The bench was also run at the crossings of the ranges (`make crossings`), and doc/verification.md lists those figures.

## Clock buffer (turc_clkbuf)

The buffer is two inverter stages, so every output has the polarity of CLK. A shared first stage (8/0.15 PMOS, 3/0.15 NMOS in two fingers) drives four second-stage drivers, one per output. CK1, CK2 and CK3 use identical drivers (7/0.15 and 2.5/0.15 in two fingers) so that the three latch clocks see the same delay. CKL drives the clock pins of the synthesised logic (32 dfrtp_1 and 4 dfstp_1) and its wire with four fingers of 4/0.15 and 1.5/0.15. The benches add a 10 fF wire estimate on each output and 5 fF on the net between the stages, outside the block.

The clock bench (benches/clock.sp) drives CLK as the harness does (50 ps edges through 50 Ohm) and loads CK1 to CK3 with a turc_latch each and CKL with the synthesised logic, held in reset so that only its clock tree moves. The figures below come from `signoff sim signoff/turc.toml clock` on 2026-12-24, schematic; the clock_edge row holds the slowest edge to 100 ps.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| CK1 rise, 10 to 90% | 61 ps | 76 ps | 58 ps |
| CK1 fall | 55 ps | 65 ps | 52 ps |
| CKL rise | 68 ps | 83 ps | 66 ps |
| CKL fall | 58 ps | 64 ps | 58 ps |
| CLK to CK1, rising | 105 ps | 136 ps | 89 ps |
| CLK to CK1, falling | 116 ps | 164 ps | 94 ps |
| CLK to CKL, rising | 109 ps | 141 ps | 94 ps |
| supply power with the loads' clock pins, 200 MHz | 454 uW | 353 uW | 600 uW |

The supply power includes the internal clock nodes of the 36 flip-flops, which the power row books under the logic. CK1, CK2 and CK3 match exactly in the schematic. Their skew will come from layout.

## Problems met on the way

| problem | cause | fix |
|---|---|---|
| ngspice stopped at ss with a fatal model check | the 0.42/20 bin of pfet_01v8 has a negative pclm at ss | start-up pull-up made of two 1/20 devices in series |
| first bench run wrote stray files and lost figures | `>` inside a `let` expression is output redirection in the control language | comparisons written with `gt` and `lt` |
| no figures at ss_cold | VDD settles at exactly 1.62 V there, so the 1.62 V crossing is never reached | start point at the lower of 1.62 V and 99.9% of the final supply |
| settle_us read 4.4 us at tt | trapezoidal integration made the probe current ring by about 5% | Gear integration in the bench |
| supply sensitivity of 16%/V with L = 2 um | channel-length modulation in xn2 and xp2, which see the whole supply change | L = 4 um in the core and mirrors |
| BIAS_OK rose at VDD = 0.82 V with IB1 at 69% of final (ff, 125 C, 1.62 V, slow ramp) | the detector compares the loop with itself and cannot see a headroom-starved state | PMOS cascode with its gate at VSS above the sense copy |
| with the cascode, BIAS_OK rose only near 1.5 V at ss_cold | body effect raised the cascode VSG | cascode in its own well tied to its source, W raised to 16 um |
| CK1 rise 105 ps and CKL rise 123 ps at ss_cold in the first sizing | PMOS too narrow for 25 fF and 30 fF | larger second-stage PMOS and a separate CKL driver |
| CKL rise 102 ps at ss_cold once the clock bench loaded it with the synthesised logic | three driver fingers had been sized for an estimated 90 fF | a fourth finger, 83 ps |
| TAP3 lag 34 ns at ss_cold against 22 ns planned | poly-to-substrate capacitance of the string itself | none yet, the trip budget still closes |
