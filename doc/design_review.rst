Design review
=============

The plan was reviewed before any design work by reading and arithmetic, each
finding with a failing case. A second round on the same plan added three more
cases (S1 to S3). Every fix below is in the design. The last column names the
bench, row or test that would fail if the fault came back.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A trim step taken from the bias follows I_D/gm and grows 1.7 times from
       ss_cold to ff_hot, so 1.07 mV at ss_cold becomes 1.83 mV at ff_hot and
       the residual reaches 2.2 mV.
     - serious
     - The step is a VREF resistor string times the ratio of a trim pair to a
       matched main pair, so it holds over corners.
     - trim bench (trim_step, trim_monotonic at every corner); offset row
   * - DR2
     - Keeping a bit on a high decision truncates, so the residual is 0 to 1
       step (5.79 mV offset with a 1.16 mV step ends at 1.15 mV).
     - serious
     - The trim reference moves by half a step while CAL is high, so the
       search rounds.
     - offset row; tests/logic search cases (residual within half a step,
       unequal offsets per comparator)
   * - DR3
     - CAL_DONE rose one cycle before the first decision taken on the taps, so
       at VBAT 3.0 V the outputs showed R21 for a cycle.
     - serious
     - The decision register and CAL_DONE are enabled after CAL falls, now 18
       cycles later (see S1).
     - function bench, checked from the first edge after CAL_DONE; tests/logic
       timing case
   * - DR4
     - With 180 kOhm and 0.5 pF, TAP3 lags 66 ns at ss_cold because the three
       capacitors share one string.
     - serious
     - R_total 90 kOhm and C_f 0.33 pF. The string's own poly capacitance
       brings the lag of TAP3 to 34 ns at ss_cold (doc/bias.md), 0.21% of the
       threshold on the trip ramp.
     - trip row at every corner
   * - DR5
     - On a 100 ns supply ramp with RST_N released at 1.62 V, the search ran
       on zero tail current and left codes at 0 or 31.
     - serious
     - BIAS_OK, synchronised, holds the search.
     - early_reset bench; tests/logic late-bias case
   * - DR6
     - With VBAT present and VDD at zero, switch PMOS junctions in a VDD well
       clamp TAP1 and push about 28 uA into VDD.
     - moderate
     - The tap-side PMOS sits in its own well tied to its tap.
     - powerup bench (powerup_back, powerup_function)
   * - DR7
     - Read as ngspice's input-referred total, the noise row fails on the
       divider alone (0.81 mV at 40 kOhm, white to 1 GHz).
     - moderate
     - The figure is the output noise to 1 GHz over the low-frequency gain,
       with the latch as a stated estimate.
     - noise bench prints each term
   * - DR8
     - The RTL in d_cosim draws no supply current, so the power row would miss
       about 254 uW of flip-flops.
     - moderate
     - The calibration and power benches run the synthesised netlist of kit
       cells at transistor level.
     - power and calibration rows
   * - DR9
     - One decision per trial lets noise clear a kept bit 2.5% of the time,
       leaving 2.06 mV.
     - moderate
     - Majority of three decisions per trial.
     - tests/logic search cases; the model's statistics are not built yet
   * - DR10
     - The planned runs take about 275 CPU-minutes against a 30-minute aim.
     - moderate
     - Offset on one comparator with the input search inside one transient,
       trip stopped 0.7 us into its ramp, function on six levels.
     - CPU times in the README

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - When CAL falls, the 100 fF input nodes charged to VREF join their taps
       and pull TAP1 down by about 124 mV at VBAT 4.3 V. The string recovers
       with a 20 ns time constant, so two edges later TAP3 still reads below
       VREF and the first ratio with CAL_DONE high is R32 instead of R21.
     - serious
     - CAL_DONE and the decision register now come 18 cycles after CAL falls,
       45 cycles from release in all. The case held: a handover run at tt
       and 4.3 V, made while designing with the logic built for a two-edge
       wait, showed R32 on the first 8 of 36 checked edges. In the CI run of
       2026-12-24 at commit a60a709, with 18 cycles, the handover row had 0 errors at every
       corner.
     - handover row at VBAT 2.65 V and 4.3 V
   * - S2
     - The whole-circuit benches use nominal devices, so crossed trim buses
       between comparators pass every row.
     - serious
     - Each comparator's code must follow its own offset. The early_reset
       bench gives the three comparators offsets of +7, -7 and +3 mV; in the
       CI run of 2026-12-24 at commit a60a709 the codes came out 9, 22 and 13 at every corner,
       which leave estimated residuals of 0.31, -0.31 and 0.43 mV.
     - own_offsets row (at most 1.5 mV, crossed buses leave over 10 mV);
       tests/logic search case with unequal offsets
   * - S3
     - A weak-inversion trim pair saturates at the end codes, so the range can
       fall to about 11 mV at -40 C while the step at mid-scale looks right.
     - moderate
     - The trim pair is half the main pair, so it sees plus and minus 33 mV at
       the end codes and keeps 97% of its gm at ss_cold. The range is 15.7 mV
       at worst (trim bench, schematic, CI run of 2026-12-24 at commit a60a709).
     - trim_range (at least 14 mV) and untrimmed_sigma (at most 3.5 mV) rows;
       trim_drift bounds the drift of a held code's correction between -40 C
       and 125 C. In the CI run of 2026-12-24 at commit a60a709 the range is 15.7 mV and the
       sigma 3.62 mV at ss_cold, 4.3 sigma, but the sigma misses its 3.5 mV
       target and is listed in signoff/pending, as is a full offset search
       with the code held across temperature
