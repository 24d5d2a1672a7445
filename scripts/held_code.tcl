# Offset with the trim code held across temperature
#
# Calibrates one comparator at one end of the temperature range with the
# offset bench, then runs the same bench with that code held at the other end
# and prints the residual found there. Both runs use the same mismatch seed.
#
# usage: held_code.tcl CAL_TEMP, inside a sign-off command bench

source [file join [file dirname [info script]] deck.tcl]

namespace eval held {
    variable bench [file join $deck::root benches offset.sp]

    # operating temperature range, C
    variable coldest -40
    variable hottest 125
}

# figures of one offset run
proc held::figures {log} {
    set figures [deck::figures [deck::read_file $log]]
    foreach name {code residual_signed_mv residual_mv} {
        if {![dict exists $figures $name]} {
            error "$log has no $name"
        }
    }
    return $figures
}

proc held::main {arguments} {
    variable bench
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
    set folder [deck::environment SIGNOFF_DIR]
    set header [deck::environment SIGNOFF_HEADER]
    set netlist [deck::environment SIGNOFF_NETLIST]

    set first [file join $folder calibrate.sp]
    deck::write $first $bench $header $netlist $cal_temp {held -1}
    set calibrated [held::figures [deck::run $first]]
    set code [expr {int([dict get $calibrated code])}]
    if {$code < 0 || $code > 31} {
        error "calibrated code $code is outside 0 to 31"
    }

    set second [file join $folder held.sp]
    deck::write $second $bench $header $netlist $search_temp [list held $code]
    set held [held::figures [deck::run $second]]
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
