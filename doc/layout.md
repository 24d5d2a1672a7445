# turc_comp layout

The comparator core is drawn by one Magic script, layout/turc_comp.tcl, which places the kit's device generators and joins them with straight metal. `make layout` runs it and writes build/layout/turc_comp.mag with the generated device cells beside it. Nothing drawn is committed.

Every block is a Tcl procedure that takes its origin, so a block can be redrawn without moving the others. Blocks are drawn flat into the top cell. The trim DAC fills the bottom of the cell, and the input switch, the preamp and the latch stand in a row above it, with the output buffer over the latch.

## Drawing rules used throughout

- Each MOS is one generator instance with nf = 1 and its own guard ring. Devices of one row share the bottom guard bar, which carries metal1 and forms the body rail. Where two devices share a ring, only one of them carries the contacts, because the contact arrays of neighbours would overlap.
- Source and drain strips and gate pads are reached with a via stack. Within a block, metal2 runs along the rows and metal3 across them. Blocks are joined on metal4, and the supplies come down from metal5 buses (VSS under the row of blocks, VDD over it and down the left side to the trim DAC).
- Resistors are the res_high_po_0p35, _0p69 and _1p41 generators with no guard ring. The long resistors at the bottom of the trim string are rotated and lie in rows.

## Blocks

| block | arrangement |
|---|---|
| turc_latch | NMOS row on VSS and PMOS row on VDD, mirror-symmetric about the tail; OUTP and OUTN cross in the channel between the rows |
| turc_preamp | tail row with the bias diode in the middle, main pair in ABBA order, trim pair in its own row, each pair row with a dummy at both ends; loads above with a dummy either side |
| turc_trimdac | tree in columns in the order of a walk through it, so each output reaches its parent on one track; reference mux beside the root; string units in one row on the tap pitch, with a dummy at each end |
| turc_inswitch | two T-switches of four columns each, wells on the switch input and on the middle node |
| turc_buffer | one column per gate, stood over the latch with INN at its left end and INP at its right |

## Checking

The configuration signoff/turc_comp.toml (kind analog) runs DRC in the kit's KLayout deck and in Magic, LVS against the schematic in circuits/, extraction, and the delay row on the extracted netlist at tt, ss_cold and ff_hot. `signoff extract signoff/turc_comp.toml turc_comp` writes build/extracted/turc_comp.spice in seconds and is the quickest check after an edit.

A scratch run can draw one block alone under its own name and ports (set `block` and `blockports` before sourcing the script), which is how each block was matched before the top was wired.

The planted fault tests/faults/layout_main_finger.patch moves one gate via of the main pair to the other input, and LVS must refuse the result.

## Results

From `signoff run signoff/turc_comp.toml` at the layout's last commit, with the extraction of capacitance only.

| item | result |
|---|---|
| DRC, KLayout deck and Magic | no violation |
| LVS against circuits/turc_comp.spice and its blocks | match |
| area of the cell | 22,876 um2 |
| wiring capacitance | 1,330 fF |
| delay row, extracted | 1.23 ns at tt, 1.94 ns at ss_cold, 1.00 ns at ff_hot (at most 2.5 ns) |
| delay, schematic with no wire loads (`signoff sim signoff/turc_comp.toml delay --corner C --schematic`) | 0.57 ns at tt, 0.83 ns at ss_cold, 0.50 ns at ff_hot |
| planted layout fault | caught by LVS |

The wiring doubles the delay. In the extraction, most of it sits on the buffer's internal nodes, whose minimum devices drive about 9 fF each through via stacks and channel tracks, and on the latch outputs (about 14 fF each). A more compact buffer, wired locally in metal1, is the place to win back the stretch goal of 1.5 ns at ss_cold.

## Problems met while drawing

| problem | cause | fix |
|---|---|---|
| metal1 minimum area at every unused gate pad | the generator's poly contact pad is 0.29 x 0.23 um alone | each MOS gets a 0.43 x 0.26 um pad over both gate contacts |
| mcon spacing on rows of shared guard rings | the contact arrays of neighbouring devices overlap on the shared bar | only the end devices (or one of each pair) keep their ring contacts |
| the extracted comparator always decided one way | the route from one latch output ran 60 um round the buffer, the other 8 um, and the heavier side always lost | buffer stood over the latch, mirrored, so both outputs see the same wire |
| metal4 spacing errors at short route ends | a 0.3 um wire beside a 0.4 um via pad leaves a notch narrower than the spacing rule | metal4 routes as wide as their pads |
| large-metal3 spacing (met3.3c) at the input capacitors | a narrow strap joined the two bottom plates next to the generator's plate slot | each plate reached the VSS rail by its own stack (the capacitors have since gone with the T-switches) |
| rpm width error under the code units | the implant of the rotated bottom rows merged with that of the units above | rows kept 2.5 um below the units |
| TRN carried 7 fF more than TRP | the reference mux stood at the far end of the tree | reference mux beside the root, over the half-step segment that feeds it |

## Open items

- The decision bench on the extraction (`signoff sim signoff/turc.toml decision --corner tt`) shows one glitch at 125 C and 1.62 V, where the schematic (the same with `--schematic`) shows none, so the decision_glitches_hot_low row misses on the layout. The extra load on the latch outputs and on the buffer's internal nodes slows the separation that the buffer waits for. Placing each high detector beside the gate it feeds, with the latch outputs crossing the buffer instead, did not remove the glitch and was not kept. A compact buffer with local metal1 wiring is the next step.
- Only capacitance is extracted. Wire resistance is not in the netlist.
