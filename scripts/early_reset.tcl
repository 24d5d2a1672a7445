# Early reset bench with given comparator offsets, as a sign-off command bench
#
# The offsets move the threshold of every main-pair device whose gate is on
# INP in each comparator. The devices are found in the netlist the sign-off
# gives, so the same bench runs on the schematic and on the extracted
# turc_comp, whose devices carry other names.
#
# usage: early_reset.tcl STEP_MV

source [file join [file dirname [info script]] deck.tcl]

namespace eval early {
    variable bench [file join $deck::root benches early_reset.sp]
    variable marker "* main-pair offsets"
    variable model sky130_fd_pr__nfet_01v8_lvt
}

# control lines that add offset k (volts) to each device of comparator k
proc early::alterations {devices offsets} {
    if {[llength $devices] == 0} {
        error "no main-pair device has its gate on INP"
    }
    set lines {}
    foreach k {1 2 3} offset $offsets {
        if {![string is double -strict $offset]} {
            error "offset $k '$offset' is not a number"
        }
        foreach device $devices {
            set name "@m.xturc.xcomp$k.$device\[delvto\]"
            lappend lines "let base = $name"
            lappend lines "let moved = base + $offset"
            lappend lines "alter $name = \$&moved"
        }
    }
    return $lines
}

proc early::main {arguments} {
    variable bench
    variable marker
    variable model
    if {[llength $arguments] != 1} {
        error "usage: early_reset.tcl STEP_MV"
    }
    set folder [deck::environment SIGNOFF_DIR]
    set header [deck::environment SIGNOFF_HEADER]
    set netlist [deck::environment SIGNOFF_NETLIST]
    set offsets {}
    foreach k {1 2 3} {
        lappend offsets [deck::environment SIGNOFF_OFFSET$k]
    }

    set devices [deck::gate_devices $netlist turc_comp INP $model]
    set lines [early::alterations $devices $offsets]
    set path [file join $folder early_reset.sp]
    deck::write $path $bench $header $netlist "" [dict create $marker $lines]
    deck::run $path

    set check [file join $deck::root scripts check.tcl]
    set result [exec tclsh $check early_reset [file join $folder early_reset.dat] {*}$arguments]
    puts "main_pair_devices = [llength $devices]"
    puts $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {early::main $argv} message]} {
        puts stderr "early_reset.tcl: $message"
        exit 1
    }
}
