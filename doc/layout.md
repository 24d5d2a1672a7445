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
