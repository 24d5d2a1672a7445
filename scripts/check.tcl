# Figures of the whole-circuit benches, from the waveform tables they write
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
    lassign $above a1 a2 a3
    set r21 $a3
    set r32 [expr {$a2 && !$a3}]
    set r43 [expr {$a1 && !$a2 && !$a3}]
    set uv [expr {!$a1 && !$a2 && !$a3}]
    return [list $above [list $uv $r43 $r32 $r21]]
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
proc check::ratio {data vdd settle} {
    variable before
    set done [check::done_time $data $vdd]
    set edges [wave::crossings $data v(clk) [expr {$vdd / 2.0}] rise $done]
    set names {uv r43 r32 r21}

    set errors 0
    set checked 0
    set skipped 0
    set levels {}
    foreach edge $edges {
        set time [expr {$edge - $before}]
        if {$time <= $done} {
            continue
        }
        set vbat [wave::at $data v(vbat) $time]
        if {[wave::span $data v(vbat) [expr {$time - $settle}] $time] > 2e-3
                || [check::undecided $vbat]} {
            incr skipped
            continue
        }
        lassign [check::expected $vbat] above ratio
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
        if {![dict exists $levels $level]} {
            set shown {}
            foreach name $names bit $got_ratio {
                if {$bit} { lappend shown [string toupper $name] }
            }
            dict set levels $level [join $shown +]
        }
    }
    if {$checked == 0} {
        error "no clock edge after CAL_DONE was checked"
    }
    dict for {level shown} $levels {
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

proc check::main {arguments} {
    set usage "usage: check.tcl ratio FILE ?SETTLE_NS? | trip FILE | calibration FILE | early_reset FILE STEP_MV"
    if {[llength $arguments] < 2} {
        error $usage
    }
    lassign $arguments command file settle_ns
    set vdd [check::environment SIGNOFF_VDD]
    set data [wave::read [check::path $file]]
    switch -- $command {
        ratio {
            if {$settle_ns eq ""} {
                set settle_ns 60
            }
            check::ratio $data $vdd [expr {$settle_ns * 1e-9}]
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
