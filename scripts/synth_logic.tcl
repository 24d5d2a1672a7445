# Synthesis of turc_logic onto sky130_fd_sc_hd, run as: yosys -c scripts/synth_logic.tcl

yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set liberty [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set output_dir [file join $root build logic]
file mkdir $output_dir

# abc writes its scratch files under TMPDIR
set ::env(TMPDIR) /tmp

# Kit cells as black boxes, so that pin directions are known
read_liberty -lib $liberty

# Elaborate
read_slang [file join $root rtl turc_logic.sv] --top turc_logic
hierarchy -check -top turc_logic

# Generic synthesis
synth -top turc_logic -flatten

# Map onto kit cells
# The lpflow cells are meant for power-domain isolation, so we keep them out
# of ordinary logic as the kit's stock flow does.
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
opt_clean -purge

# Constants and port buffers
# A net shared by two ports gets a buffer, so that each output pin has a
# driver of its own.
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
flatten
opt_clean -purge

# Report and write
check -assert
tee -o [file join $output_dir synth_stat.txt] stat -liberty $liberty
write_json [file join $output_dir turc_logic.json]
write_verilog -noattr [file join $output_dir turc_logic.v]
