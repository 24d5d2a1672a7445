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

RESULTS_TABLE

## Using it

Two commands do everything on a fresh machine of this kind (the EDA tools of the machine image, with tcllib from the distribution):

| command | what it does |
|---|---|
| `make run` | builds the logic views and runs the whole circuit at tt, printing the ratio that TURC selects at each VBAT level of a staircase from 2.5 V to 5.5 V |
| `make test` | builds everything from source, runs the project's own tests, then `signoff run signoff/turc.toml` |

The project needs the `signoff` command of this machine. It is the project's sign-off, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which the run prints. `.ci/run` installs the distribution packages, checks the tools and calls `make test`.

## Layout of the project

| folder | content |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, turc.spice at the top; turc_divider.spice is typed out by scripts/divider.tcl |
| rtl/ | turc_logic.sv, the calibration sequencer, decision register and ratio decoder |
| benches/ | ngspice decks, one a bench, the harness around the whole circuit, the d_cosim view of the logic and the offset bench's search |
| scripts/ | Yosys synthesis, the transistor-level netlist writer, the divider generator and the bench checks |
| signoff/ | turc.toml, the locked turc.limits.toml, and pending |
| tests/ | tests of the logic, the offset search and the checks; tests/cases holds the inputs we wrote, tests/faults the planted faults |
| doc/ | design notes of the blocks, the design review and the design failures met |

CPU_TABLE
