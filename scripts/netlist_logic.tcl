#!/usr/bin/env tclsh
# Transistor-level SPICE view of turc_logic, written from the Yosys JSON netlist

package require json

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set cell_library [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set json_file [file join $root build logic turc_logic.json]
set spice_file [file join $root build logic turc_logic.spice]
if {$argc == 2} {
    lassign $argv json_file spice_file
} elseif {$argc != 0} {
    puts stderr "usage: tclsh scripts/netlist_logic.tcl ?netlist.json output.spice?"
    exit 2
}
set top turc_logic

# Subcircuit pins, in the order every other view uses
set pins {
    CLK RST_N BIAS_OK HYST1 HYST0 ABOVE_RAW3 ABOVE_RAW2 ABOVE_RAW1 CAL
    TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0
    TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0
    TRIM3_4 TRIM3_3 TRIM3_2 TRIM3_1 TRIM3_0
    ABOVE3 ABOVE2 ABOVE1 UV R43 R32 R21 CAL_DONE VDD VSS
}
set supplies {VPWR VDD VPB VDD VGND VSS VNB VSS}

proc fail {message} {
    puts stderr "netlist_logic: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Yosys numbers nets from 2 and writes constants as the strings 0, 1, x and z
proc is_constant {bit} {
    return [expr {$bit in {0 1 x z} || ![string is integer -strict $bit]}]
}

# Yosys port bit name to subcircuit pin, e.g. trim2[4] to TRIM2_4, above[3] to ABOVE3
proc pin_name {port} {
    if {[regexp {^(.*)\[([0-9]+)\]$} $port -> base index]} {
        if {[string is digit [string index $base end]]} {
            return [string toupper "${base}_$index"]
        }
        return [string toupper "$base$index"]
    }
    return [string toupper $port]
}

# Pin order of every kit cell
set cell_pins [dict create]
set logical_lines {}
foreach line [split [read_text $cell_library] \n] {
    set line [string trimright $line]
    if {[string match "+*" $line] && [llength $logical_lines] > 0} {
        lset logical_lines end "[lindex $logical_lines end] [string range $line 1 end]"
    } else {
        lappend logical_lines $line
    }
}
foreach line $logical_lines {
    if {[regexp -nocase {^\.subckt\s} $line]} {
        set fields [regexp -all -inline {\S+} $line]
        dict set cell_pins [lindex $fields 1] [lrange $fields 2 end]
    }
}

# Netlist from synthesis
set design [json::json2dict [read_text $json_file]]
if {![dict exists $design modules $top]} {
    fail "module $top not found in $json_file"
}
set module [dict get $design modules $top]

set net_names [dict create]
set port_nets [dict create]
dict for {port data} [dict get $module ports] {
    set bits [dict get $data bits]
    set offset [expr {[dict exists $data offset] ? [dict get $data offset] : 0}]
    set upto [expr {[dict exists $data upto] ? [dict get $data upto] : 0}]
    set width [llength $bits]
    for {set k 0} {$k < $width} {incr k} {
        set bit [lindex $bits $k]
        if {$width == 1 && $offset == 0} {
            set name $port
        } elseif {$upto} {
            set name "$port\[[expr {$offset + $width - 1 - $k}]\]"
        } else {
            set name "$port\[[expr {$offset + $k}]\]"
        }
        set pin [pin_name $name]
        if {$pin ni $pins} {
            fail "port bit $name has no pin in the subcircuit"
        }
        if {[is_constant $bit]} {
            fail "port bit $name is tied to a constant"
        }
        if {[dict exists $net_names $bit]} {
            fail "ports [dict get $net_names $bit] and $pin share one net"
        }
        dict set net_names $bit $pin
        dict set port_nets $pin [list $bit [dict get $data direction]]
    }
}
foreach pin $pins {
    if {$pin ni {VDD VSS} && ![dict exists $port_nets $pin]} {
        fail "pin $pin is not a port of $top"
    }
}

proc net_name {bit} {
    global net_names
    if {[is_constant $bit]} {
        fail "constant $bit on a cell pin, run hilomap before writing the JSON"
    }
    if {[dict exists $net_names $bit]} {
        return [dict get $net_names $bit]
    }
    return "net$bit"
}

# Cell instances
set instances {}
set drivers [dict create]
set cell_count [dict create]
set index 0
foreach cell_name [lsort -dictionary [dict keys [dict get $module cells]]] {
    set cell [dict get $module cells $cell_name]
    set type [dict get $cell type]
    if {![dict exists $cell_pins $type]} {
        fail "cell type $type is not in $cell_library"
    }
    set connections [dict get $cell connections]
    set directions [dict get $cell port_directions]
    set nodes {}
    foreach pin [dict get $cell_pins $type] {
        if {[dict exists $supplies $pin]} {
            lappend nodes [dict get $supplies $pin]
        } elseif {[dict exists $connections $pin]} {
            set bit [lindex [dict get $connections $pin] 0]
            lappend nodes [net_name $bit]
            if {[dict get $directions $pin] eq "output"} {
                dict lappend drivers $bit $cell_name
            }
        } elseif {$type eq "sky130_fd_sc_hd__conb_1" && $pin in {HI LO}} {
            lappend nodes "open${index}_$pin"
        } else {
            fail "pin $pin of $cell_name ($type) is not connected"
        }
    }
    lappend instances "X$index [join $nodes] $type"
    dict incr cell_count $type
    incr index
}

# Every output pin needs exactly one cell driving it
dict for {pin data} $port_nets {
    lassign $data bit direction
    if {$direction eq "output"} {
        if {![dict exists $drivers $bit]} {
            fail "output $pin has no driving cell"
        }
    }
}
dict for {bit cells} $drivers {
    if {[llength $cells] > 1} {
        fail "net [net_name $bit] has several drivers: $cells"
    }
}

# Write the subcircuit
set header_line ".subckt $top"
set header {}
foreach pin $pins {
    if {[string length "$header_line $pin"] > 78} {
        lappend header $header_line
        set header_line "+"
    }
    append header_line " $pin"
}
lappend header $header_line

set channel [open $spice_file w]
puts $channel "* Generated by scripts/netlist_logic.tcl from the Yosys netlist of rtl/turc_logic.sv, do not edit"
puts $channel "* Kit cells from sky130_fd_sc_hd, which the bench includes"
puts $channel ""
puts $channel [join $header \n]
puts $channel [join $instances \n]
puts $channel ".ends $top"
close $channel

set summary {}
foreach type [lsort [dict keys $cell_count]] {
    set count [dict get $cell_count $type]
    lappend summary "$count [string map {sky130_fd_sc_hd__ {}} $type]"
}
puts "netlist_logic: $index cells written to $spice_file"
puts "netlist_logic: [join $summary {, }]"
