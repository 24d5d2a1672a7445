# Offset with the trim code held across temperature
#
# Calibrates one comparator at one end of the temperature range with the
# offset bench, then runs the same bench with that code held at the other end
# and prints the residual found there. Both runs use the same mismatch seed.
#
# usage: held_code.tcl CAL_TEMP, inside a sign-off command bench

namespace eval held {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable deck [file join $root benches offset.sp]

    # operating temperature range, C
    variable coldest -40
    variable hottest 125
}

proc held::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc held::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The offset deck with the sign-off's models, temperature and cells in place
# of its own .lib and cell includes, and the code to hold.
proc held::write_deck {path header netlist temp code} {
    variable root
    variable deck
    set lines [split [held::read_file $deck] "\n"]
    set out [list [lindex $lines 0]]

    set temp_seen 0
    set given {}
    foreach line [split [held::read_file $header] "\n"] {
        if {[regexp -nocase {^\.temp\s} $line]} {
            set line ".temp $temp"
            set temp_seen 1
        }
        if {[regexp -nocase {^\.param\s+(\w+)\s*=} $line -> name]} {
            lappend given [string tolower $name]
        }
        lappend out $line
    }
    if {!$temp_seen} {
        error "no .temp line in $header"
    }
    lappend out ".include $netlist"

    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.lib\s} $line]} {
            continue
        }
        if {[regexp -nocase {^\.include\s+\.\./circuits/(\S+)\.spice} $line -> cell]} {
            # cells outside the sign-off's netlist come from their schematic
            if {[regexp "(?n)^\\.subckt\\s+$cell\\s" [held::read_file $netlist]]} {
                continue
            }
            set line ".include [file join $root circuits $cell.spice]"
        }
        if {[regexp -nocase {^\.param\s+(\w+)\s*=} $line -> name]} {
            # the header's corner values stand
            if {[string tolower $name] in $given} {
                continue
            }
            if {$name eq "held"} {
                set line ".param held=$code"
            }
        }
        lappend out [string map [list {$ROOT} $root] $line]
    }

    set channel [open $path w]
    puts $channel [join $out "\n"]
    close $channel
}

# name = value lines of one ngspice log, with the figures the offset bench prints
proc held::figures {log} {
    set figures {}
    foreach line [split [held::read_file $log] "\n"] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    foreach name {code residual_signed_mv residual_mv} {
        if {![dict exists $figures $name]} {
            error "$log has no $name"
        }
    }
    return $figures
}

proc held::run {path} {
    set log "[file rootname $path].log"
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        error "ngspice failed on $path: $message"
    }
    return [held::figures $log]
}

proc held::main {arguments} {
    variable coldest
    variable hottest
    if {[llength $arguments] != 1} {
        error "usage: held_code.tcl CAL_TEMP"
    }
    set cal_temp [lindex $arguments 0]
    if {$cal_temp == $coldest} {
        set search_temp $hottest
    } elseif {$cal_temp == $hottest} {
        set search_temp $coldest
    } else {
        error "calibration temperature '$cal_temp' is neither $coldest nor $hottest"
    }
    set folder [held::environment SIGNOFF_DIR]
    set header [held::environment SIGNOFF_HEADER]
    set netlist [held::environment SIGNOFF_NETLIST]

    set first [file join $folder calibrate.sp]
    held::write_deck $first $header $netlist $cal_temp -1
    set calibrated [held::run $first]
    set code [expr {int([dict get $calibrated code])}]
    if {$code < 0 || $code > 31} {
        error "calibrated code $code is outside 0 to 31"
    }

    set second [file join $folder held.sp]
    held::write_deck $second $header $netlist $search_temp $code
    set held [held::run $second]
    if {int([dict get $held code]) != $code} {
        error "the held run read code [dict get $held code], not $code"
    }

    puts "code = $code"
    puts "calibrated_residual_mv = [dict get $calibrated residual_signed_mv]"
    puts "held_signed_mv = [dict get $held residual_signed_mv]"
    puts "held_residual_mv = [dict get $held residual_mv]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {held::main $argv} message]} {
        puts stderr "held_code.tcl: $message"
        exit 1
    }
}
