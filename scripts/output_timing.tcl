# Clock-to-output timing of the routed logic, from the stock flow's results
#
# usage: openroad -no_init -exit scripts/output_timing.tcl, with FLOW_DIR set
# to the flow's work folder (build/flow unless given)

proc fail {message} {
    puts stderr "output_timing: $message"
    exit 1
}

set work build/flow
if {[info exists ::env(FLOW_DIR)]} {
    set work $::env(FLOW_DIR)
}
set base [file join $work results sky130hd turc_logic base]
if {[info exists ::env(PDK_ROOT)]} {
    set libs [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
} else {
    set libs /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib
}
foreach file {6_final.odb 6_final.sdc 6_final.spef} {
    if {![file exists [file join $base $file]]} {
        fail "no [file join $base $file]; run make flow first"
    }
}

# The flow's own corners
define_corners slow fast
read_liberty -corner slow [file join $libs sky130_fd_sc_hd__ss_100C_1v60.lib]
read_liberty -corner fast [file join $libs sky130_fd_sc_hd__ff_n40C_1v95.lib]
read_db [file join $base 6_final.odb]
read_sdc [file join $base 6_final.sdc]
read_spef [file join $base 6_final.spef]
set_propagated_clock [all_clocks]

# Arrival of each output after the clock edge at the logic's clk pin, with the
# clock tree's insertion delay, latest and earliest
puts "corner output latest_ns earliest_ns"
foreach corner {slow fast} {
    foreach pin {above[1] above[2] above[3] uv r43 r32 r21 cal_done} {
        set times {}
        foreach kind {max min} {
            set paths [find_timing_paths -to [get_ports $pin] -path_delay $kind -corner $corner]
            if {[llength $paths] != 1} {
                fail "no $kind path to $pin at $corner"
            }
            set arrival [get_property [lindex [get_property [lindex $paths 0] points] end] arrival]
            if {![string is double -strict $arrival]} {
                fail "arrival '$arrival' of $pin at $corner is not a number"
            }
            lappend times [format %.3f $arrival]
        }
        puts "$corner $pin [join $times " "]"
    }
}
