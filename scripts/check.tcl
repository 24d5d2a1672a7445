# Figures of the whole-circuit and hysteresis benches, from the waveform tables they write
#
# The file is read from $SIGNOFF_DIR when that is set, the supply from
# SIGNOFF_VDD, the threshold of the trip check from SIGNOFF_VTH and the
# offsets given to the comparators from SIGNOFF_OFFSET1 to 3 (volts).

source [file join [file dirname [info script]] wave.tcl]

namespace eval check {
    # design input voltages of the three thresholds (specification, thresholds)
    variable thresholds {2.7 3.3 4.2}

    # VBAT inside this band around a threshold may go either way
    variable band 0.01

    # outputs are sampled this long before each clock edge
    variable before 0.25e-9

    # Hysteresis at HYST = 3: each trip point lies 6 trim steps of 0.113% of
    # the threshold from it, and the comparators trip at VREF on their taps.
    variable shift 0.0068
    variable vref 0.9

    # the shift reaches the sampled outputs on the 35th edge after CAL_DONE
    # (32 quiet edges, the trim load, the decision and the register)
    variable quiet 35

    variable half_period 2.5e-9
    variable window_edges 200
}

proc check::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc check::path {file} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return [file join $::env(SIGNOFF_DIR) $file]
    }
    return $file
}

proc check::high {data name time vdd} {
    expr {[wave::at $data $name $time] > $vdd / 2.0}
}

# expected thermometer code and one-hot ratio for a battery voltage
proc check::expected {vbat} {
    variable thresholds
    set above {}
    foreach threshold $thresholds {
        lappend above [expr {$vbat > $threshold}]
    }
    return [list $above [check::decode $above]]
}

proc check::decode {above} {
    lassign $above a1 a2 a3
    set r21 $a3
    set r32 [expr {$a2 && !$a3}]
    set r43 [expr {$a1 && !$a2 && !$a3}]
    set uv [expr {!$a1 && !$a2 && !$a3}]
    return [list $uv $r43 $r32 $r21]
}

# expected ABOVE of each threshold with hysteresis, given the last ones
# VBAT more than half the shift beyond a trip point decides. Within half the
# shift of the threshold, between the two trip points, the last decision
# holds. Elsewhere, or with no last decision, the entry is empty: either
# output is right.
proc check::hysteretic {vbat previous} {
    variable thresholds
    variable shift
    set above {}
    foreach threshold $thresholds last $previous {
        set offset [expr {($vbat - $threshold) / $threshold}]
        if {$offset > 1.5 * $shift} {
            lappend above 1
        } elseif {$offset < -1.5 * $shift} {
            lappend above 0
        } elseif {abs($offset) < 0.5 * $shift} {
            lappend above $last
        } else {
            lappend above ""
        }
    }
    return $above
}

proc check::undecided {vbat} {
    variable thresholds
    variable band
    foreach threshold $thresholds {
        if {abs($vbat - $threshold) < $band * $threshold} {
            return 1
        }
    }
    return 0
}

proc check::done_time {data vdd} {
    set rises [wave::crossings $data v(cal_done) [expr {$vdd / 2.0}] rise]
    if {[llength $rises] == 0} {
        error "CAL_DONE never rose"
    }
    return [lindex $rises 0]
}

# every clock edge after CAL_DONE: outputs just before it against VBAT
# With hysteresis set, the expected outputs follow check::hysteretic, and a
# VBAT level that has settled updates the last decisions. Until the shift
# applies, a level between the trip points may go either way.
proc check::ratio {data vdd settle {hysteresis 0}} {
    variable before
    variable quiet
    set done [check::done_time $data $vdd]
    set edges [wave::crossings $data v(clk) [expr {$vdd / 2.0}] rise $done]
    set names {uv r43 r32 r21}

    set errors 0
    set checked 0
    set skipped 0
    set visits {}
    set shown_level ""
    set last {"" "" ""}
    set count 0
    foreach edge $edges {
        set time [expr {$edge - $before}]
        if {$time <= $done} {
            continue
        }
        incr count
        set vbat [wave::at $data v(vbat) $time]
        set settled [expr {[wave::span $data v(vbat) [expr {$time - $settle}] $time] <= 2e-3}]
        if {$hysteresis} {
            set held {"" "" ""}
            if {$count >= $quiet} {
                set held $last
            }
            set above [check::hysteretic $vbat $held]
            if {$settled} {
                set last $above
            }
            if {!$settled || "" in $above} {
                incr skipped
                continue
            }
            set ratio [check::decode $above]
        } else {
            if {!$settled || [check::undecided $vbat]} {
                incr skipped
                continue
            }
            lassign [check::expected $vbat] above ratio
        }
        set got_above {}
        foreach k {1 2 3} {
            lappend got_above [check::high $data v(above$k) $time $vdd]
        }
        set got_ratio {}
        foreach name $names {
            lappend got_ratio [check::high $data v($name) $time $vdd]
        }
        set done_high [check::high $data v(cal_done) $time $vdd]
        incr checked
        if {$got_above ne $above || $got_ratio ne $ratio || !$done_high} {
            incr errors
        }

        set level [format %.2f $vbat]
        if {$level ne $shown_level} {
            set shown {}
            foreach name $names bit $got_ratio {
                if {$bit} { lappend shown [string toupper $name] }
            }
            lappend visits $level [join $shown +]
            set shown_level $level
        }
    }
    if {$checked == 0} {
        error "no clock edge after CAL_DONE was checked"
    }
    foreach {level shown} $visits {
        puts "VBAT $level V selects [expr {$shown eq {} ? {nothing} : $shown}]"
    }
    puts "errors = $errors"
    puts "checked = $checked"
    puts "skipped = $skipped"
}

# VBAT at the first rise of its ABOVE output after CAL_DONE
proc check::trip {data vdd vth} {
    variable thresholds
    set k [expr {[lsearch -real $thresholds $vth] + 1}]
    if {$k == 0} {
        error "threshold $vth is not one of $thresholds"
    }
    set done [check::done_time $data $vdd]
    set name v(above$k)
    set first [expr {$done + 1e-9}]
    set times [wave::column $data time]

    if {[check::high $data $name $first $vdd]} {
        # already high at the start of the ramp: trip lies below it
        set crossing $first
        set bound "at most"
    } else {
        set rises [wave::crossings $data $name [expr {$vdd / 2.0}] rise $first]
        if {[llength $rises] == 0} {
            set crossing [lindex $times end]
            set bound "at least"
        } else {
            set crossing [lindex $rises 0]
            set bound ""
        }
    }
    set vbat [wave::at $data v(vbat) $crossing]
    set error_pct [expr {100.0 * ($vbat - $vth) / $vth}]
    if {$bound ne ""} {
        puts "note: ABOVE$k did not cross during the ramp; trip $bound [format %.4f $vbat] V"
    }
    puts "trip_v = [format %.5f $vbat]"
    puts "signed_error_pct = [format %.4f $error_pct]"
    puts "error_pct = [format %.4f [expr {abs($error_pct)}]]"
}

# trim code on the five bits of comparator k
proc check::code {data vdd k time} {
    set code 0
    foreach bit {4 3 2 1 0} {
        set code [expr {2 * $code + [check::high $data v(xturc.trim${k}_$bit) $time $vdd]}]
    }
    return $code
}

# each reset release with its CAL_DONE, clock edges between and the codes
proc check::calibrations {data vdd} {
    set half [expr {$vdd / 2.0}]
    set releases [wave::crossings $data v(rst_n) $half rise]
    set dones [wave::crossings $data v(cal_done) $half rise]
    set end [lindex [wave::column $data time] end]
    if {[llength $releases] == 0} {
        error "RST_N was never released"
    }
    set found {}
    foreach release $releases next [concat [lrange $releases 1 end] $end] {
        set done ""
        foreach time $dones {
            if {$time > $release && $time <= $next} {
                set done $time
                break
            }
        }
        if {$done eq ""} {
            error "CAL_DONE did not rise after the release at [format %.1f [expr {$release * 1e9}]] ns"
        }
        set edges [wave::crossings $data v(clk) $half rise $release]
        set cycles 0
        foreach edge $edges {
            if {$edge <= $done} {
                incr cycles
            }
        }
        set sample [expr {min($done + 1e-9, $end)}]
        set codes {}
        foreach k {1 2 3} {
            lappend codes [check::code $data $vdd $k $sample]
        }
        lappend found [list $release $done $cycles $codes]
    }
    return $found
}

proc check::calibration {data vdd} {
    lassign [lindex [check::calibrations $data $vdd] 0] release done cycles codes
    foreach k {1 2 3} code $codes {
        puts "code$k = $code"
    }
    puts "cycles = $cycles"
}

# the first release comes early, the second long after the bias is up
# With the offsets given to the three comparators (mV) and the designed trim
# step (mV), the late codes also give each comparator's residual estimate.
proc check::early_reset {data vdd offsets step} {
    if {[llength $offsets] != 3 || $step <= 0} {
        error "early_reset needs three offsets and a positive step"
    }
    set runs [check::calibrations $data $vdd]
    if {[llength $runs] < 2} {
        error "the bench needs an early and a late release, found [llength $runs]"
    }
    lassign [lindex $runs 0] release done early_cycles early
    lassign [lindex $runs 1] release done late_cycles late
    set difference 0
    set worst 0
    foreach k {1 2 3} a $early b $late offset $offsets {
        puts "code${k}_early = $a"
        puts "code${k}_late = $b"
        set difference [expr {max($difference, abs($a - $b))}]

        # a code above mid-scale moves the trip point up by one step a code
        set residual [expr {$offset + ($b - 15.5) * $step}]
        puts "residual${k}_mv = [format %.3f $residual]"
        set worst [expr {max($worst, abs($residual))}]
    }
    puts "cycles_early = $early_cycles"
    puts "cycles_late = $late_cycles"
    puts "code_difference = $difference"
    puts "worst_residual_mv = [format %.3f $worst]"
}

# Hysteresis benches of one comparator
# Tables from benches/hysteresis.sp and benches/hysteresis_centre.sp: the
# tap of comparator 2, its clock CK2, its latch outputs, the registered
# ABOVE2, the trim code and the marks of the bench logic.

# trim code of comparator 2 at a time
proc check::trim2 {data vdd time} {
    set code 0
    foreach bit {4 3 2 1 0} {
        set code [expr {2 * $code + [check::high $data v(trim2_$bit) $time $vdd]}]
    }
    return $code
}

# first rise of a mark after a time, and its first fall after that
proc check::mark {data vdd name from} {
    set half [expr {$vdd / 2.0}]
    set rises [wave::crossings $data $name $half rise $from]
    if {[llength $rises] == 0} {
        return {}
    }
    set start [lindex $rises 0]
    set falls [wave::crossings $data $name $half fall $start]
    if {[llength $falls] == 0} {
        return {}
    }
    return [list $start [lindex $falls 0]]
}

# CK2 rises from one time to another, each with whether its latch outputs
# were VDD/2 apart at the CK2 fall after it
proc check::decisions {data vdd from to} {
    set half [expr {$vdd / 2.0}]
    set falls [wave::crossings $data v(ck2) $half fall $from]
    set found {}
    foreach edge [wave::crossings $data v(ck2) $half rise $from] {
        if {$edge >= $to} {
            break
        }
        set fall ""
        foreach time $falls {
            if {$time > $edge} {
                set fall $time
                break
            }
        }
        if {$fall eq ""} {
            error "CK2 does not fall after its rise at [format %.2f [expr {$edge * 1e9}]] ns"
        }
        set separation [expr {[wave::at $data v(xcomp.latp) $fall] - [wave::at $data v(xcomp.latn) $fall]}]
        lappend found [list $edge [expr {abs($separation) >= $half}]]
    }
    return $found
}

# hold window: the decisions of its WINDOW_EDGES cycles and the changes of
# ABOVE2 that they make
# The window mark rises just after the edge of the first decision made with
# the shifted code and falls just after the edge after the last, and each
# decision reaches ABOVE2 just after the next edge, so changes are counted
# half a clock period later than the mark.
proc check::window {data vdd done} {
    variable half_period
    variable window_edges
    variable before
    set window [check::mark $data $vdd v(window) $done]
    if {$window eq ""} {
        error "the hold window did not open and close after CAL_DONE"
    }
    lassign $window start end
    set decisions [check::decisions $data $vdd [expr {$start - $half_period}] [expr {$end - $half_period}]]
    if {[llength $decisions] != $window_edges} {
        error "the hold window holds [llength $decisions] decisions, not $window_edges"
    }
    set half [expr {$vdd / 2.0}]
    set changes 0
    foreach edge {rise fall} {
        foreach time [wave::crossings $data v(above2) $half $edge [expr {$start + $half_period}]] {
            if {$time <= $end + $half_period} {
                incr changes
            }
        }
    }
    # The tap span, the ripple as the comparator sees it, leaves out the
    # first 10 decisions, which the trip run makes while its tap settles.
    set taps {}
    set unresolved 0
    foreach decision $decisions {
        lassign $decision edge resolved
        lappend taps [wave::at $data v(tap) [expr {$edge - $before}]]
        incr unresolved [expr {!$resolved}]
    }
    set taps [lrange $taps 10 end]
    set span [expr {[tcl::mathfunc::max {*}$taps] - [tcl::mathfunc::min {*}$taps]}]
    set first [lindex $decisions 0 0]
    return [dict create start $start end $end changes $changes unresolved $unresolved \
        low [expr {![check::high $data v(above2) $start $vdd]}] span $span \
        code [check::trim2 $data $vdd [expr {$first - $before}]]]
}

# tap level at which ABOVE2 changes on a ramp
# The ramp runs while its mark is high; ABOVE2 must start on the other side
# and change before the mark falls. The change comes just after the clock
# edge that follows the deciding one, so the deciding edge is the last CK2
# rise half a period before it. The tap is read just before that edge and
# before the one ahead of it, the last on the old side. Both decisions must
# have resolved, and the trip is taken midway, within half a ramp step.
# Reading the tap itself leaves out its lag behind the source.
# The result holds the trip (empty if none), the reason for none, the end
# of the ramp and its unresolved decisions.
proc check::ramp_trip {data vdd name edge from} {
    variable half_period
    variable before
    set result [dict create trip "" reason "" end $from unresolved 0]
    set ramp [check::mark $data $vdd $name $from]
    if {$ramp eq ""} {
        dict set result reason "the $name ramp never ran"
        return $result
    }
    lassign $ramp start end
    dict set result end $end
    set decisions [check::decisions $data $vdd [expr {$start - $half_period}] [expr {$end - $half_period}]]
    dict set result unresolved [llength [lsearch -all -index 1 $decisions 0]]

    set starting [check::high $data v(above2) $start $vdd]
    if {$starting != ($edge eq "fall")} {
        dict set result reason "ABOVE2 was already [expr {$starting ? {high} : {low}}] as the $name ramp began"
        return $result
    }
    set changes [wave::crossings $data v(above2) [expr {$vdd / 2.0}] $edge $start]
    if {[llength $changes] == 0 || [lindex $changes 0] > $end} {
        dict set result reason "ABOVE2 did not $edge on the $name ramp"
        return $result
    }
    set change [lindex $changes 0]
    set deciding {}
    foreach decision $decisions {
        if {[lindex $decision 0] <= $change - $half_period} {
            lappend deciding $decision
        }
    }
    if {[llength $deciding] < 2} {
        dict set result reason "ABOVE2 changed before two decisions of the $name ramp"
        return $result
    }
    lassign [lindex $deciding end-1] old old_resolved
    lassign [lindex $deciding end] new new_resolved
    if {!$old_resolved || !$new_resolved} {
        dict set result reason "a decision at the $name trip did not resolve within its clock phase"
        return $result
    }
    dict set result trip [expr {([wave::at $data v(tap) [expr {$old - $before}]] \
        + [wave::at $data v(tap) [expr {$new - $before}]]) / 2.0}]
    return $result
}

proc check::hysteresis {data vdd} {
    variable shift
    variable vref
    set done [check::done_time $data $vdd]
    set window [check::window $data $vdd $done]
    puts "code = [check::trim2 $data $vdd [expr {$done + 1e-9}]]"
    puts "hold_code = [dict get $window code]"
    if {[dict get $window low]} {
        puts "rise_hold_changes = [dict get $window changes]"
    } else {
        puts "note: ABOVE2 was high as the hold at the rising trip point began"
    }
    puts "hold_tap_span_mv = [format %.3f [expr {[dict get $window span] * 1e3}]]"

    set unresolved [dict get $window unresolved]
    set from [dict get $window end]
    set trips {}
    foreach side {fall rise} name {falling rising} sign {-1 1} {
        set result [check::ramp_trip $data $vdd v($name) $side $from]
        set from [dict get $result end]
        incr unresolved [dict get $result unresolved]
        set trip [dict get $result trip]
        if {$trip eq ""} {
            puts "note: [dict get $result reason], no ${side}_trip figure"
            continue
        }
        dict set trips $side $trip
        set signed [expr {100.0 * ($trip - $vref * (1 + $sign * $shift)) / $vref}]
        puts "${side}_trip_v = [format %.6f $trip]"
        puts "${side}_signed_pct = [format %.4f $signed]"
        puts "${side}_error_pct = [format %.4f [expr {abs($signed)}]]"
    }
    if {[dict size $trips] == 2} {
        set width [expr {[dict get $trips rise] - [dict get $trips fall]}]
        set design [expr {2 * $shift * $vref}]
        puts "width_mv = [format %.4f [expr {$width * 1e3}]]"
        puts "width_error_pct = [format %.3f [expr {100.0 * abs($width / $design - 1)}]]"
    }
    puts "unresolved_decisions = $unresolved"
}

proc check::hysteresis_centre {data vdd} {
    set done [check::done_time $data $vdd]
    set window [check::window $data $vdd $done]
    puts "code = [check::trim2 $data $vdd [expr {$done + 1e-9}]]"
    puts "hold_code = [dict get $window code]"
    puts "centre_changes = [dict get $window changes]"
    puts "hold_tap_span_mv = [format %.3f [expr {[dict get $window span] * 1e3}]]"
    puts "unresolved_decisions = [dict get $window unresolved]"
}

proc check::main {arguments} {
    set usage "usage: check.tcl ratio FILE ?SETTLE_NS? ?hysteresis? | trip FILE | calibration FILE\
        | early_reset FILE STEP_MV | hysteresis FILE | hysteresis_centre FILE"
    if {[llength $arguments] < 2} {
        error $usage
    }
    lassign $arguments command file settle_ns option
    set vdd [check::environment SIGNOFF_VDD]
    set data [wave::read [check::path $file]]
    switch -- $command {
        ratio {
            if {$settle_ns eq ""} {
                set settle_ns 60
            }
            if {$option ni {"" hysteresis}} {
                error $usage
            }
            check::ratio $data $vdd [expr {$settle_ns * 1e-9}] [expr {$option eq "hysteresis"}]
        }
        hysteresis {
            check::hysteresis $data $vdd
        }
        hysteresis_centre {
            check::hysteresis_centre $data $vdd
        }
        trip {
            check::trip $data $vdd [check::environment SIGNOFF_VTH]
        }
        calibration {
            check::calibration $data $vdd
        }
        early_reset {
            # third argument: designed trim step in mV
            if {$settle_ns eq ""} {
                error $usage
            }
            set offsets {}
            foreach k {1 2 3} {
                lappend offsets [expr {[check::environment SIGNOFF_OFFSET$k] * 1e3}]
            }
            check::early_reset $data $vdd $offsets $settle_ns
        }
        default {
            error $usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {check::main $argv} message]} {
        puts stderr "check.tcl: $message"
        exit 1
    }
}
