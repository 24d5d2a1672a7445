# Tests of the waveform reader and the bench checks
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts check.tcl]
set cases [file join $here cases]
set scratch [makeDirectory scratch]

# table writer for synthetic waveforms
proc table {path names rows} {
    set channel [open $path w]
    puts $channel [join $names " "]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

# clock, VBAT and outputs of an ideal TURC, one row every 0.1 ns
# Outputs follow VBAT after a 20 ns lag; CAL_DONE rises at done_ns.
proc ideal {path vdd done_ns levels {wrong_at -1}} {
    set rows {}
    set level_ns 100.0
    set stop [expr {$done_ns + $level_ns * [llength $levels]}]
    for {set i 0} {$i * 0.1 <= $stop} {incr i} {
        set t [expr {$i * 0.1}]
        set phase [expr {fmod($t, 5.0)}]
        set clk [expr {$phase < 2.5 ? $vdd : 0.0}]
        set index [expr {min(int(max($t - $done_ns, 0) / $level_ns), [llength $levels] - 1)}]
        set vbat [lindex $levels $index]
        set lagged [lindex $levels [expr {min(int(max($t - $done_ns - 20, 0) / $level_ns), [llength $levels] - 1)}]]
        lassign [check::expected $lagged] above ratio
        if {$t >= $wrong_at && $t < $wrong_at + 5} {
            set ratio [lreverse $ratio]
        }
        set done [expr {$t >= $done_ns ? $vdd : 0.0}]
        set row [list [expr {$t * 1e-9}] $clk $vbat $done]
        foreach bit $ratio { lappend row [expr {$bit * $vdd}] }
        foreach bit $above { lappend row [expr {$bit * $vdd}] }
        lappend rows $row
    }
    table $path {time v(clk) v(vbat) v(cal_done) v(uv) v(r43) v(r32) v(r21) v(above1) v(above2) v(above3)} $rows
}

proc capture {script} {
    set channel [open [file join $::scratch out.txt] w]
    set saved stdout
    interp alias {} ::puts_saved {} ::puts
    rename ::puts ::puts_original
    proc ::puts {args} "::puts_original $channel \[lindex \$args end\]"
    set code [catch {uplevel 1 $script} message]
    rename ::puts {}
    rename ::puts_original ::puts
    close $channel
    if {$code} {
        error $message
    }
    set channel [open [file join $::scratch out.txt] r]
    set text [read $channel]
    close $channel
    return $text
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} {
        error "no figure $name in: $text"
    }
    return $value
}

# reader
test read-good {columns come back by name} -body {
    set data [wave::read [table $scratch/a.dat {time v(a)} {{0 0} {1e-9 1} {2e-9 3}}]]
    list [wave::column $data time] [wave::column $data v(a)]
} -result {{0 1e-9 2e-9} {0 1 3}}

test read-missing {a missing file fails} -body {
    wave::read $scratch/none.dat
} -returnCodes error -match glob -result {*missing*}

test read-garbled {a garbled value fails} -body {
    wave::read [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test read-ragged {a short row fails} -body {
    wave::read [table $scratch/b.dat {time v(a)} {{0 0} {1e-9} {2e-9 3}}]
} -returnCodes error -match glob -result {*expected 2*}

test read-header {a file without its header fails} -body {
    wave::read [table $scratch/c.dat {0 1} {{1e-9 1} {2e-9 3}}]
} -returnCodes error -match glob -result {*header*}

test read-backwards {time that goes back fails} -body {
    wave::read [table $scratch/d.dat {time v(a)} {{0 0} {2e-9 1} {1e-9 3}}]
} -returnCodes error -match glob -result {*back in time*}

# interpolation and crossings
set triangle [wave::read [table $scratch/t.dat {time v(a)} {{0 0} {1 2} {2 0} {3 2} {4 0}}]]

test at-linear {values between rows are linear} -body {
    list [wave::at $triangle v(a) 0.25] [wave::at $triangle v(a) 1.5]
} -result {0.5 1.0}

test at-outside {a time outside the table fails} -body {
    wave::at $triangle v(a) 5
} -returnCodes error -match glob -result {*outside*}

test crossings-rise {rising crossings only} -body {
    wave::crossings $triangle v(a) 0.5 rise
} -result {0.25 2.25}

test crossings-fall {falling crossings only} -body {
    wave::crossings $triangle v(a) 0.5 fall
} -result {1.75 3.75}

test crossings-start {crossings before the start are dropped} -body {
    wave::crossings $triangle v(a) 0.5 rise 1.0
} -result {2.25}

test span-window {span over a window} -body {
    list [wave::span $triangle v(a) 0.5 1.5] [wave::span $triangle v(a) 0 0.5]
} -result {1.0 1.0}

# expected outputs
test expected-levels {each region gives its one-hot ratio} -body {
    lmap vbat {2.5 3.0 3.8 4.8} { lindex [check::expected $vbat] 1 }
} -result {{1 0 0 0} {0 1 0 0} {0 0 1 0} {0 0 0 1}}

# ratio check
test ratio-clean {an ideal circuit has no errors} -body {
    set data [wave::read [ideal $scratch/r1.dat 1.8 300 {2.5 3.0 3.8 4.8}]]
    set text [capture { check::ratio $data 1.8 60e-9 }]
    list [figure $text errors] [expr {[figure $text checked] > 40}]
} -result {0 1}

test ratio-wrong {one wrong cycle counts once} -body {
    set data [wave::read [ideal $scratch/r2.dat 1.8 300 {2.5 3.0 3.8 4.8} 581.2]]
    figure [capture { check::ratio $data 1.8 60e-9 }] errors
} -result 1

test ratio-no-done {a run whose CAL_DONE never rises fails} -body {
    set rows {}
    for {set i 0} {$i < 100} {incr i} {
        lappend rows [list [expr {$i * 1e-9}] [expr {$i % 5 == 0 ? 1.8 : 0}] 2.5 0 1.8 0 0 0 0 0 0]
    }
    set data [wave::read [table $scratch/r3.dat {time v(clk) v(vbat) v(cal_done) v(uv) v(r43) v(r32) v(r21) v(above1) v(above2) v(above3)} $rows]]
    check::ratio $data 1.8 60e-9
} -returnCodes error -match glob -result {*never rose*}

# trip check
proc ramp {path vdd vth trip_v} {
    set rows {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 1e-9}]
        set vbat [expr {$t < 200e-9 ? 0.97 * $vth : 0.97 * $vth + 0.06 * $vth * ($t - 200e-9) / 1e-6}]
        set done [expr {$t >= 150e-9 ? $vdd : 0.0}]
        set row [list $t 0 $vbat $done 0 0 0 0]
        foreach threshold $check::thresholds {
            lappend row [expr {$threshold == $vth && $vbat >= $trip_v ? $vdd : 0.0}]
        }
        lappend rows $row
    }
    table $path {time v(clk) v(vbat) v(cal_done) v(uv) v(r43) v(r32) v(r21) v(above1) v(above2) v(above3)} $rows
}

test trip-high {a trip 0.5% high reads 0.5%} -body {
    set data [wave::read [ramp $scratch/p1.dat 1.8 3.3 [expr {3.3 * 1.005}]]]
    set text [capture { check::trip $data 1.8 3.3 }]
    list [format %.2f [figure $text error_pct]] [format %.2f [figure $text signed_error_pct]]
} -result {0.50 0.50}

test trip-low {a trip 1% low reads minus 1%, on its own output} -body {
    set data [wave::read [ramp $scratch/p2.dat 1.8 4.2 [expr {4.2 * 0.99}]]]
    set text [capture { check::trip $data 1.8 4.2 }]
    format %.2f [figure $text signed_error_pct]
} -result {-1.00}

test trip-unknown {a threshold that is not a design value fails} -body {
    set data [wave::read [ramp $scratch/p3.dat 1.8 3.3 3.3]]
    check::trip $data 1.8 3.0
} -returnCodes error -match glob -result {*not one of*}

# ratio check with hysteresis
# An ideal TURC as above whose comparators decide on each clock edge and trip
# at their threshold times 1 + shift while ABOVE is low and 1 - shift while it
# is high, from 33 edges after CAL_DONE on; reversed swaps the two, plain
# leaves the shift out.
proc ideal_hysteresis {path vdd done_ns levels {kind normal}} {
    set rows {}
    set level_ns 100.0
    set shift $check::shift
    set state {0 0 0}
    set stop [expr {$done_ns + $level_ns * [llength $levels]}]
    for {set i 0} {$i * 0.1 <= $stop} {incr i} {
        set t [expr {$i * 0.1}]
        set clk [expr {fmod($t, 5.0) < 2.5 ? $vdd : 0.0}]
        set index [expr {min(int(max($t - $done_ns, 0) / $level_ns), [llength $levels] - 1)}]
        set vbat [lindex $levels $index]
        set lagged [lindex $levels [expr {min(int(max($t - $done_ns - 20, 0) / $level_ns), [llength $levels] - 1)}]]
        set applied [expr {$kind ne "plain" && $t >= $done_ns + 165}]
        if {$i % 50 == 0} {
            set next {}
            foreach threshold $check::thresholds above $state {
                set sign [expr {$kind eq "reversed" ? -1 : 1}]
                set trip [expr {$threshold * (1 + ($applied ? ($above ? -$sign : $sign) * $shift : 0))}]
                lappend next [expr {$lagged > $trip}]
            }
            set state $next
        }
        set done [expr {$t >= $done_ns ? $vdd : 0.0}]
        set row [list [expr {$t * 1e-9}] $clk $vbat $done]
        foreach bit [check::decode $state] { lappend row [expr {$bit * $vdd}] }
        foreach bit $state { lappend row [expr {$bit * $vdd}] }
        lappend rows $row
    }
    table $path {time v(clk) v(vbat) v(cal_done) v(uv) v(r43) v(r32) v(r21) v(above1) v(above2) v(above3)} $rows
}

set staircase {2.5 2.5 2.5 2.5 2.7 3.3 4.2 4.8 4.2 3.3 2.7}

test hysteretic-expected {a threshold holds its last decision, half the shift beyond a trip point decides} -body {
    set shift $check::shift
    list [check::hysteretic 3.3 {0 0 0}] [check::hysteretic 3.3 {1 1 0}] [check::hysteretic 3.3 {1 "" 0}] \
        [check::hysteretic [expr {3.3 * (1 + 1.6 * $shift)}] {1 0 0}] \
        [check::hysteretic [expr {3.3 * (1 - 1.0 * $shift)}] {1 1 0}]
} -result {{1 0 0} {1 1 0} {1 {} 0} {1 1 0} {1 {} 0}}

test ratio-hysteresis-clean {an ideal circuit with hysteresis keeps the last ratio at each threshold} -body {
    set data [wave::read [ideal_hysteresis $scratch/y1.dat 1.8 300 $staircase]]
    set text [capture { check::ratio $data 1.8 60e-9 1 }]
    list [figure $text errors] [expr {[figure $text checked] > 100}] \
        [regexp {VBAT 3.30 V selects R43\n.*VBAT 3.30 V selects R32} $text] \
        [regexp {VBAT 2.70 V selects UV\n.*VBAT 2.70 V selects R43} $text]
} -result {0 1 1 1}

test ratio-hysteresis-plain {without the shift each threshold reached from above gives the lower ratio} -body {
    set data [wave::read [ideal_hysteresis $scratch/y2.dat 1.8 300 $staircase plain]]
    set text [capture { check::ratio $data 1.8 60e-9 1 }]
    expr {[figure $text errors] >= 3 * 7}
} -result 1

test ratio-hysteresis-reversed {a reversed shift fails at the thresholds} -body {
    set data [wave::read [ideal_hysteresis $scratch/y3.dat 1.8 300 $staircase reversed]]
    expr {[figure [capture { check::ratio $data 1.8 60e-9 1 }] errors] > 10}
} -result 1

test ratio-hysteresis-plain-check {the check without hysteresis skips the thresholds} -body {
    set data [wave::read [ideal_hysteresis $scratch/y4.dat 1.8 300 $staircase]]
    set text [capture { check::ratio $data 1.8 60e-9 }]
    list [figure $text errors] [expr {[figure $text skipped] > [figure $text checked]}]
} -result {0 1}

test ratio-hysteresis-garbled {a table without an ABOVE output fails} -body {
    set rows {}
    for {set i 0} {$i < 400} {incr i} {
        lappend rows [list [expr {$i * 1e-9}] [expr {$i % 5 < 2 ? 1.8 : 0}] 2.5 [expr {$i > 100 ? 1.8 : 0}] 1.8 0 0 0 0 0]
    }
    set data [wave::read [table $scratch/y5.dat {time v(clk) v(vbat) v(cal_done) v(uv) v(r43) v(r32) v(r21) v(above1) v(above2)} $rows]]
    check::ratio $data 1.8 60e-9 1
} -returnCodes error -match glob -result {*no column v(above3)*}

test ratio-option {an unknown option of the ratio command fails} -body {
    set ::env(SIGNOFF_VDD) 1.8
    check::main [list ratio [ideal_hysteresis $scratch/y6.dat 1.8 300 {2.5 3.0}] 60 hysterisis]
} -returnCodes error -match glob -result {usage:*}

# hysteresis benches of one comparator
# Cycle by cycle: comparator 2 decides on the tap of the cycle before each
# edge, with the trip point that ABOVE2 selects (reversed swaps the two, as a
# wrong sign of the shift would), ABOVE2 takes each decision one edge later
# and skips two after a change, and the tap follows the sequence of
# benches/hysteresis_bench.sv. CK2 rises at 5n + 0.125 ns; everything that
# an edge sets changes 0.3 ns after it. Flips are edges counted from the one
# that starts the hold (the window's decisions are 1 to 200) whose decision
# is inverted; unresolved leaves the first high decision of the rising ramp
# with its latch outputs together.
proc hysteresis_run {path args} {
    set options [dict merge {rise 0.90701 fall 0.89451 centre 0 reversed 0 flips {} unresolved 0
        ripple 0.002 done 20 quiet 52 drop {}} $args]
    dict with options {}
    set vdd 1.8
    set vref 0.9
    set lsb 40e-6

    set phase wait
    set step 0
    set level [expr {$centre ? $vref : $vref - 250 * $lsb}]
    set above 0
    set skip 0
    set decision 0
    set marks {window 0 falling 0 rising 0}
    set applied 0
    set cycles {}
    set start 0
    for {set n 1} {$n < 1200 && $phase ne "done"} {incr n} {
        # decision at edge n on the tap of cycle n - 1
        set trip $vref
        if {$applied} {
            set trip [expr {$above != $reversed ? $fall : $rise}]
        }
        set tap $level
        if {$phase eq "hold"} {
            set tap [expr {$level + $ripple * sin(2 * 3.14159265 * $n / 4.6)}]
        }
        set previous $decision
        set decision [expr {$tap > $trip}]
        if {$start > 0 && $n - $start in $flips} {
            set decision [expr {!$decision}]
        }
        set resolved [expr {!($unresolved && $phase eq "rise" && $decision && !$previous)}]

        # register and sequence on edge n
        set old_above $above
        if {$n > $done} {
            if {$skip > 0} {
                incr skip -1
            } elseif {$previous != $above} {
                set above $previous
                set skip [expr {$applied ? 2 : 0}]
            }
        }
        if {$n == $quiet + 1} {
            set applied 1
        }
        incr step
        switch -- $phase {
            wait {
                set step 0
                if {$n == $quiet + 1} {
                    set phase hold
                    set start $n
                    set level [expr {$centre ? $vref : $vref + 153 * $lsb}]
                }
            }
            hold {
                dict set marks window [expr {$step <= 200}]
                if {$step == 201} {
                    set step 0
                    set phase [expr {$centre ? "done" : "lift"}]
                    set level [expr {$vref + 300 * $lsb}]
                }
            }
            lift {
                if {$step == 8} {
                    set step 0
                    set phase drop
                    set level [expr {$vref - 50 * $lsb}]
                }
            }
            drop {
                if {$step == 8} {
                    set phase fall
                    dict set marks falling 1
                }
            }
            fall {
                set level [expr {$level - $lsb}]
                if {!$old_above || $level < $vref - 300 * $lsb} {
                    set step 0
                    set phase raise
                    dict set marks falling 0
                    set level [expr {$vref + 50 * $lsb}]
                }
            }
            raise {
                if {$step == 8} {
                    set phase rise
                    dict set marks rising 1
                }
            }
            rise {
                set level [expr {$level + $lsb}]
                if {$old_above || $level > $vref + 300 * $lsb} {
                    set phase done
                    dict set marks rising 0
                }
            }
        }
        set code 16
        if {$applied} {
            set code [expr {16 + ($above != $reversed ? -6 : 6)}]
        }
        set tap_next $level
        if {$phase eq "hold"} {
            set tap_next [expr {$level + $ripple * sin(2 * 3.14159265 * ($n + 1) / 4.6)}]
        }
        lappend cycles [list $n $tap_next $above [expr {$n >= $done}] {*}[dict values $marks] $code \
            [expr {$resolved ? $decision : 0.5}] [expr {$resolved ? !$decision : 0.5}]]
    }

    # rows every 0.25 ns, each cycle's values from 0.3 ns after its edge
    set names {time v(ck2) v(tap) v(above2) v(cal_done) v(window) v(falling) v(rising)
        v(trim2_4) v(trim2_3) v(trim2_2) v(trim2_1) v(trim2_0) v(xcomp.latp) v(xcomp.latn)}
    set rows {}
    set first [list 0 [expr {$centre ? $vref : $vref - 250 * $lsb}] 0 0 0 0 0 16 0 0]
    set index 0
    set current $first
    set stop [expr {5.0 * ([llength $cycles] + 1)}]
    for {set i 0} {$i * 0.25 <= $stop} {incr i} {
        set t [expr {$i * 0.25}]
        while {$index < [llength $cycles] && $t >= 5.0 * ([lindex $cycles $index 0]) + 0.425} {
            set current [lindex $cycles $index]
            incr index
        }
        lassign $current n tap above done window falling rising code latp latn
        set phase [expr {fmod($t + 4.875, 5.0)}]
        set row [list [expr {$t * 1e-9}] [expr {$phase < 2.5 ? $vdd : 0.0}] $tap [expr {$above * $vdd}] \
            [expr {$done * $vdd}] [expr {$window * $vdd}] [expr {$falling * $vdd}] [expr {$rising * $vdd}]]
        foreach bit {4 3 2 1 0} {
            lappend row [expr {(($code >> $bit) & 1) * $vdd}]
        }
        lappend row [expr {$latp * $vdd}] [expr {$latn * $vdd}]
        lappend rows $row
    }
    if {$drop ne ""} {
        set column [lsearch $names $drop]
        set names [lreplace $names $column $column]
        set rows [lmap row $rows {lreplace $row $column $column}]
    }
    table $path $names $rows
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test hysteresis-trips {trips 7.01 mV up and 5.49 mV down read within half a ramp step} -body {
    set data [wave::read [hysteresis_run $scratch/h1.dat]]
    set text [capture { check::hysteresis $data 1.8 }]
    list [figure $text rise_trip_v] [figure $text fall_trip_v] [figure $text rise_signed_pct] \
        [figure $text fall_signed_pct] [figure $text width_mv] [figure $text width_error_pct] \
        [figure $text rise_hold_changes] [figure $text code] [figure $text hold_code]
} -result {0.907020 0.894500 0.1000 0.0689 12.5200 2.288 1 16 22}

test hysteresis-asymmetric {a trip 3.06 mV low and one 1.53 mV high, each on its own side} -body {
    set data [wave::read [hysteresis_run $scratch/h2.dat rise 0.90305 fall 0.89541]]
    set text [capture { check::hysteresis $data 1.8 }]
    list [near [figure $text rise_signed_pct] -0.34 0.003] [near [figure $text fall_signed_pct] 0.17 0.003] \
        [near [figure $text rise_error_pct] 0.34 0.003] [near [figure $text width_error_pct] 37.5 0.4] \
        [figure $text rise_hold_changes]
} -result {1 1 1 1 1}

test hysteresis-reversed {a reversed shift swings in the hold and finds no trip} -body {
    set data [wave::read [hysteresis_run $scratch/h3.dat reversed 1]]
    set text [capture { check::hysteresis $data 1.8 }]
    list [expr {[figure $text rise_hold_changes] > 10}] [regexp {rise_trip_v|fall_trip_v|width} $text] \
        [regexp {ABOVE2 was already low as the v\(falling\) ramp began} $text] [figure $text hold_code]
} -result {1 0 1 10}

test hysteresis-hold-edges {changes from the last window decision count, from the one before the window not} -body {
    set data [wave::read [hysteresis_run $scratch/h4.dat rise 0.9095 ripple 0.0 flips {0 100 200}]]
    figure [capture { check::hysteresis $data 1.8 }] rise_hold_changes
} -result 2

test hysteresis-unresolved {an unresolved decision at a trip leaves out that trip and the width} -body {
    set data [wave::read [hysteresis_run $scratch/h5.dat unresolved 1]]
    set text [capture { check::hysteresis $data 1.8 }]
    list [regexp {rise_trip_v} $text] [regexp {width} $text] [regexp {fall_trip_v} $text] \
        [figure $text unresolved_decisions]
} -result {0 0 1 1}

test hysteresis-no-done {a run that never calibrated fails} -body {
    set data [wave::read [hysteresis_run $scratch/h6.dat done 100000]]
    check::hysteresis $data 1.8
} -returnCodes error -match glob -result {*never rose*}

test hysteresis-missing-column {a table without the window mark fails} -body {
    set data [wave::read [hysteresis_run $scratch/h7.dat drop v(window)]]
    check::hysteresis $data 1.8
} -returnCodes error -match glob -result {*no column v(window)*}

test hysteresis-garbled {a garbled table fails} -body {
    set path [hysteresis_run $scratch/h8.dat centre 1]
    set channel [open $path a]
    puts $channel "5.0e-6 1.8 0.9 nan 1.8 0 0 0 1.8 0 1.8 0 1.8 0 1.8"
    close $channel
    wave::read $path
} -returnCodes error -match glob -result {*not a number*}

test hysteresis-centre {two flips in the centre window count} -body {
    set data [wave::read [hysteresis_run $scratch/h9.dat centre 1 flips {50 120}]]
    set text [capture { check::hysteresis_centre $data 1.8 }]
    list [figure $text centre_changes] [figure $text unresolved_decisions]
} -result {2 0}

# calibration and early reset checks
proc calibration_table {path vdd runs} {
    # runs: list of {release_ns done_ns codes}, codes valid from done_ns
    set names {time v(clk) v(rst_n) v(cal_done)}
    foreach k {1 2 3} {
        foreach bit {4 3 2 1 0} { lappend names v(xturc.trim${k}_$bit) }
    }
    set stop [expr {min([lindex $runs end 1] + 20, 700)}]
    set rows {}
    for {set i 0} {$i * 0.1 <= $stop} {incr i} {
        set t [expr {$i * 0.1}]
        set clk [expr {fmod($t, 5.0) < 2.5 ? $vdd : 0.0}]
        set rst 0.0
        set done 0.0
        set codes {16 16 16}
        foreach run $runs {
            lassign $run release done_ns run_codes
            if {$t >= $release} { set rst $vdd; set done 0.0 }
            if {$t >= $done_ns} { set done $vdd; set codes $run_codes }
        }
        foreach run [lrange $runs 1 end] {
            lassign $run release
            if {$t >= $release - 30 && $t < $release} { set rst 0.0; set done 0.0 }
        }
        set row [list [expr {$t * 1e-9}] $clk $rst $done]
        foreach code $codes {
            foreach bit {4 3 2 1 0} { lappend row [expr {(($code >> $bit) & 1) * $vdd}] }
        }
        lappend rows $row
    }
    table $path $names $rows
}

test calibration-cycles {edges from release to CAL_DONE and each code} -body {
    set data [wave::read [calibration_table $scratch/c1.dat 1.8 {{52.5 275.6 {21 16 9}}}]]
    set text [capture { check::calibration $data 1.8 }]
    lmap name {cycles code1 code2 code3} { figure $text $name }
} -result {45 21 16 9}

test calibration-never {a release without CAL_DONE fails} -body {
    set data [wave::read [calibration_table $scratch/c2.dat 1.8 {{52.5 1e9 {16 16 16}}}]]
    check::calibration $data 1.8
} -returnCodes error -match glob -result {*did not rise*}

test early-late-higher {the late codes higher by 2 on comparator 3} -body {
    set data [wave::read [calibration_table $scratch/e1.dat 1.8 {{52.5 275.6 {21 16 9}} {352.5 575.6 {21 16 11}}}]]
    set text [capture { check::early_reset $data 1.8 {-7 7 3} 1.0 }]
    list [figure $text code_difference] [figure $text cycles_late]
} -result {2 45}

test early-late-lower {the late codes lower by 3 on comparator 1} -body {
    set data [wave::read [calibration_table $scratch/e2.dat 1.8 {{52.5 275.6 {21 16 9}} {352.5 575.6 {18 17 9}}}]]
    figure [capture { check::early_reset $data 1.8 {-7 7 3} 1.0 }] code_difference
} -result 3

test early-single {one calibration is not enough} -body {
    set data [wave::read [calibration_table $scratch/e3.dat 1.8 {{52.5 275.6 {21 16 9}}}]]
    check::early_reset $data 1.8 {-7 7 3} 1.0
} -returnCodes error -match glob -result {*early and a late*}

test early-residual-first {the worst residual is on comparator 1} -body {
    # codes 21 16 9 with a 1 mV step leave -1.5, +0.5 and -0.5 mV
    set data [wave::read [calibration_table $scratch/e4.dat 1.8 {{52.5 275.6 {21 16 9}} {352.5 575.6 {21 16 9}}}]]
    set text [capture { check::early_reset $data 1.8 {-7.0 0.0 6.0} 1.0 }]
    list [figure $text residual1_mv] [figure $text worst_residual_mv]
} -result {-1.500 1.500}

test early-residual-last {the worst residual is on comparator 3} -body {
    set data [wave::read [calibration_table $scratch/e5.dat 1.8 {{52.5 275.6 {21 16 9}} {352.5 575.6 {21 16 9}}}]]
    set text [capture { check::early_reset $data 1.8 {-5.5 0.0 9.0} 1.0 }]
    list [figure $text residual3_mv] [figure $text worst_residual_mv]
} -result {2.500 2.500}

test early-crossed {crossed codes leave a large residual} -body {
    set data [wave::read [calibration_table $scratch/e6.dat 1.8 {{52.5 275.6 {9 22 13}} {352.5 575.6 {9 22 13}}}]]
    figure [capture { check::early_reset $data 1.8 {-7.0 7.0 3.0} 1.0 }] worst_residual_mv
} -result {13.500}

test early-offsets {a missing offset fails} -body {
    set data [wave::read [calibration_table $scratch/e7.dat 1.8 {{52.5 275.6 {21 16 9}} {352.5 575.6 {21 16 9}}}]]
    check::early_reset $data 1.8 {-7.0 0.0} 1.0
} -returnCodes error -match glob -result {*three offsets*}

# held-code offset driver
source [file join $here .. scripts held_code.tcl]

proc held_deck {temp code} {
    set path [file join $::scratch held_$code.sp]
    deck::write $path [file join $::cases held_deck.sp] [file join $::cases held_header.spice] \
        [file join $::cases held_netlist.spice] $temp [list held $code]
    deck::read_file $path
}

test held-temperature {the header's temperature is replaced} -body {
    set text [held_deck 125 21]
    list [regexp -line {^\.temp 125$} $text] [regexp -line {^\.temp 27$} $text]
} -result {1 0}

test held-code {the code is held and the header's supply stands} -body {
    set text [held_deck -40 7]
    list [regexp -line {^\.param held=7$} $text] [regexp -line {^\.param vdd=1\.8$} $text] \
        [regexp -line {^\.param vdd=1\.62$} $text]
} -result {1 0 1}

test held-cells {cells in the netlist are dropped, others come from the circuits} -body {
    set text [held_deck 125 0]
    list [regexp {turc_comp\.spice} $text] [regexp -line "^\\.include [file join $deck::root circuits turc_bias.spice]\$" $text] \
        [regexp {\.lib} $text] [regexp {\$ROOT} $text]
} -result {0 1 0 0}

test held-no-temp {a header without .temp fails} -body {
    deck::write [file join $scratch bad.sp] [file join $cases held_deck.sp] \
        [file join $cases held_netlist.spice] [file join $cases held_netlist.spice] 125
} -returnCodes error -match glob -result {*no .temp line*}

test held-figures {figures are read from a log} -body {
    set figures [held::figures [file join $cases held_log_ok.log]]
    list [dict get $figures code] [dict get $figures residual_signed_mv] [dict get $figures residual_mv]
} -result {21 -0.536 0.536}

test held-garbled {a garbled figure fails} -body {
    held::figures [file join $cases held_log_garbled.log]
} -returnCodes error -match glob -result {*has no residual*}

test held-missing {a missing log fails} -body {
    held::figures [file join $cases no_such.log]
} -returnCodes error -match glob -result {*no_such.log*}

test held-temperature-range {a calibration temperature inside the range fails} -body {
    held::main {27}
} -returnCodes error -match glob -result {*neither -40 nor 125*}

# main-pair search and offsets of the early reset bench
source [file join $here .. scripts early_reset.tcl]

test gate-devices {LVT gates on INP are found down the hierarchy, other models and gates are not} -body {
    deck::gate_devices [file join $cases gate_netlist.spice] turc_comp INP sky130_fd_pr__nfet_01v8_lvt
} -result {xpair.xa.msky130_fd_pr__nfet_01v8_lvt xtwice.xa.msky130_fd_pr__nfet_01v8_lvt xtwice.xb.msky130_fd_pr__nfet_01v8_lvt x8.msky130_fd_pr__nfet_01v8_lvt}

test gate-devices-top {a missing top cell fails} -body {
    deck::gate_devices [file join $cases gate_netlist.spice] turc_nokit INP sky130_fd_pr__nfet_01v8_lvt
} -returnCodes error -match glob -result {*no subcircuit turc_nokit*}

test early-alterations {each comparator's devices move by its own offset} -body {
    set lines [early::alterations {x8.mnfet} {0.007 -0.007 0.003}]
    list [llength $lines] [lindex $lines 1] [lindex $lines 5] [lindex $lines 8]
} -result {9 {let moved = base + 0.007} {alter @m.xturc.xcomp2.x8.mnfet[delvto] = $&moved} {alter @m.xturc.xcomp3.x8.mnfet[delvto] = $&moved}}

test early-no-devices {no device found fails} -body {
    early::alterations {} {0.007 -0.007 0.003}
} -returnCodes error -match glob -result {*no main-pair device*}

test early-garbled-offset {an offset that is no number fails} -body {
    early::alterations {x8.mnfet} {0.007 seven 0.003}
} -returnCodes error -match glob -result {*offset 2*}


# delay law, missed decisions, trim settling and parameter drift of the model bench
source [file join $here .. scripts model.tcl]

# decisions of a known law, t = t_dir + tau ln(1 + u / v), as the deck gives them
proc law_decisions {tau u rise fall overdrives {separation 0.3}} {
    set result [dict create]
    foreach overdrive $overdrives {
        set regen [expr {$tau * log(1.0 + $u / ($overdrive * 1e-3))}]
        dict set result "[model::key $overdrive] rise" [list [expr {$rise + $regen}] [expr {$separation + $regen}]]
        dict set result "[model::key $overdrive] fall" [list [expr {$fall + $regen}] [expr {$separation + $regen}]]
    }
    return $result
}

proc scaled {decisions key factor} {
    lassign [dict get $decisions $key] delay separation
    dict set decisions $key [list [expr {$delay * $factor}] $separation]
    return $decisions
}

set all_overdrives {0.2 0.5 1 2 5 10 20 50}
set fit_overdrives {1 2 10 50}
set law_u [expr {1e-4 * pow(10.0, 2.5)}]

test model-fit-law {the fit on the fitted overdrives gives back the law} -body {
    set decisions [law_decisions 0.15 $law_u 0.6 0.8 $all_overdrives]
    set law [model::fit [model::resolved $decisions $fit_overdrives 0]]
    list [format %.4f [dict get $law tau]] [format %.6f [dict get $law u]] \
        [format %.4f [dict get $law rise]] [format %.4f [dict get $law fall]] \
        [llength [model::resolved $decisions $fit_overdrives 0]]
} -result [list 0.1500 [format %.6f $law_u] 0.6000 0.8000 8]

test model-fit-only-fitted {delays at the judged overdrives do not move the fit} -body {
    set decisions [law_decisions 0.15 $law_u 0.6 0.8 $all_overdrives]
    set decisions [scaled $decisions "0.2 rise" 3.0]
    set decisions [scaled $decisions "5 fall" 0.5]
    set law [model::fit [model::resolved $decisions $fit_overdrives 0]]
    format %.4f [dict get $law tau]
} -result 0.1500

test model-judged-excluded {an error at a fitted overdrive is not judged} -body {
    set transistor [law_decisions 0.15 $law_u 0.6 0.8 $all_overdrives]
    set modelled [scaled $transistor "10 rise" 1.5]
    set modelled [scaled $modelled "20 fall" 1.1]
    lassign [model::judged_error $transistor $modelled $fit_overdrives] error where compared
    list [format %.3f $error] $where $compared
} -result {10.000 {20 fall} 8}

test model-judged-worst-first {the larger of two judged errors, on the first} -body {
    set transistor [law_decisions 0.15 $law_u 0.6 0.8 $all_overdrives]
    set modelled [scaled $transistor "0.5 rise" 0.8]
    set modelled [scaled $modelled "5 fall" 1.05]
    lassign [model::judged_error $transistor $modelled $fit_overdrives] error where
    list [format %.3f $error] $where
} -result {20.000 {0.5 rise}}

test model-judged-worst-second {the larger of two judged errors, on the second} -body {
    set transistor [law_decisions 0.15 $law_u 0.6 0.8 $all_overdrives]
    set modelled [scaled $transistor "0.5 rise" 0.95]
    set modelled [scaled $modelled "5 fall" 1.2]
    lassign [model::judged_error $transistor $modelled $fit_overdrives] error where
    list [format %.3f $error] $where
} -result {20.000 {5 fall}}

test model-judged-missed {a missed decision is left out of the error} -body {
    set transistor [law_decisions 0.15 $law_u 0.6 0.8 $all_overdrives]
    set modelled [scaled $transistor "0.2 rise" 2.0]
    dict set modelled "0.2 rise" missed
    lassign [model::judged_error $transistor $modelled $fit_overdrives] error where compared
    list [format %.3f $error] $compared
} -result {0.000 7}

test model-judged-none {no judged decision resolved by both fails} -body {
    set transistor [law_decisions 0.15 $law_u 0.6 0.8 {1 5}]
    dict set transistor "5 rise" missed
    dict set transistor "5 fall" missed
    model::judged_error $transistor $transistor {1}
} -returnCodes error -match glob -result {*no judged decision*}

test model-capture {the capture intercept of a known law} -body {
    set decisions [law_decisions 0.15 $law_u 0.6 0.8 $all_overdrives 0.35]
    lassign [model::capture [model::resolved $decisions $fit_overdrives 1] [dict create tau 0.15 u $law_u]] \
        intercept rms
    list [format %.4f $intercept] [format %.4f $rms]
} -result {0.3500 0.0000}

test model-missed-transistor {more misses on the transistor side} -body {
    set transistor [law_decisions 0.15 $law_u 0.6 0.8 {0.2 0.5 1}]
    set modelled $transistor
    dict set transistor "0.2 rise" missed
    dict set transistor "0.2 fall" missed
    dict set transistor "0.5 fall" missed
    dict set modelled "0.2 rise" missed
    model::missed $transistor $modelled {0.2 0.5 1}
} -result {{{0.2 2 1} {0.5 1 0} {1 0 0}} 2}

test model-missed-model {more misses on the model side} -body {
    set transistor [law_decisions 0.15 $law_u 0.6 0.8 {0.2 0.5 1}]
    set modelled $transistor
    dict set modelled "0.2 rise" missed
    dict set modelled "0.2 fall" missed
    dict set modelled "1 fall" missed
    dict set transistor "0.5 rise" missed
    model::missed $transistor $modelled {0.2 0.5 1}
} -result {{{0.2 0 2} {0.5 1 0} {1 0 1}} 4}

test model-decisions-log {decision lines of a log, missed ones too} -body {
    set log [file join $scratch decisions.log]
    set channel [open $log w]
    puts $channel "decision 0.2 rise missed\ndecision 0.2 fall delay 1.5 separation 0.9"
    close $channel
    set decisions [model::decisions $log {0.2}]
    list [dict get $decisions "0.2 rise"] [dict get $decisions "0.2 fall"]
} -result {missed {1.5 0.9}}

test model-decisions-missing {a log without every decision fails} -body {
    set log [file join $scratch decisions_short.log]
    set channel [open $log w]
    puts $channel "decision 0.2 rise delay 1.2 separation 0.8"
    close $channel
    model::decisions $log {0.2}
} -returnCodes error -match glob -result {*no decision at 0.2 mV fall*}

# exponential step in a table, time in s as wrdata writes it
proc step_table {path tau start stop {from 0.0} {change -0.05}} {
    set rows {}
    for {set k 0} {$k <= 24000} {incr k} {
        set t [expr {$stop * $k / 24000.0}]
        set value $from
        if {$t > $start} {
            set value [expr {$from + $change * (1.0 - exp(-($t - $start) / $tau))}]
        }
        lappend rows [list [expr {$t * 1e-9}] $value]
    }
    table $path {time diff} $rows
}

test model-settling-tau {a known exponential gives its time constant} -body {
    lassign [model::table [step_table $scratch/step3.dat 3.0 2.0 62.0]] times values
    lassign [model::settling $times $values 2.0 61.9] tau t63 change
    list [format %.2f $tau] [format %.2f $t63] [format %.4f $change]
} -result {3.00 3.00 -0.0500}

test model-settling-slow {a step twice as slow reads twice the time constant} -body {
    lassign [model::table [step_table $scratch/step6.dat 6.0 2.0 62.0 0.02 0.05]] times values
    lassign [model::settling $times $values 2.0 61.9] tau t63 change
    list [format %.2f $tau] [format %.4f $change]
} -result {6.00 0.0500}

test model-settling-kick {a kick past the final value is left out, the tail after it is fitted} -body {
    set rows {}
    for {set k 0} {$k <= 24000} {incr k} {
        set t [expr {62.0 * $k / 24000.0}]
        set since [expr {$t - 2.0}]
        if {$since <= 0} {
            set left 1.0
        } elseif {$since < 0.5} {
            set left [expr {1.0 - $since}]
        } elseif {$since < 6.0} {
            set left -0.4
        } else {
            set left [expr {exp(-$since / 5.0)}]
        }
        lappend rows [list [expr {$t * 1e-9}] [expr {0.05 * $left}]]
    }
    lassign [model::table [table $scratch/kick.dat {time diff} $rows]] times values
    lassign [model::settling $times $values 2.0 61.9] tau t63 change
    list [format %.2f $tau] [format %.2f $t63] [format %.4f $change]
} -result {5.00 0.50 -0.0500}

test model-settling-unsettled {a step that has not settled fails} -body {
    lassign [model::table [step_table $scratch/step30.dat 30.0 2.0 62.0]] times values
    model::settling $times $values 2.0 61.9
} -returnCodes error -match glob -result {*has not settled*}

test model-settling-garbled {a garbled table fails} -body {
    model::table [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*is not a number*}

# plusargs files
proc plusargs_file {path lines} {
    set channel [open $path w]
    puts $channel "# generated for a test"
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}

set committed_lines {+trim_step_mv=1.0 +comp_offset_mv=0.0001 +half_step_mv=0.5 +regen_tau_ns=0.2 +trim_tau_ns=4.0}

test model-drift-relative-up {a parameter 5% high and another 8% low read 8%} -body {
    set committed [model::read_plusargs [plusargs_file $scratch/c1.plusargs $committed_lines]]
    set fresh [dict replace $committed regen_tau_ns 0.21 trim_tau_ns 3.68]
    lassign [model::drift $fresh $committed] drift name
    list [format %.3f $drift] $name
} -result {8.000 trim_tau_ns}

test model-drift-relative-down {the same deviations on the other parameters} -body {
    set committed [model::read_plusargs [plusargs_file $scratch/c2.plusargs $committed_lines]]
    set fresh [dict replace $committed regen_tau_ns 0.184 trim_tau_ns 4.2]
    lassign [model::drift $fresh $committed] drift name
    list [format %.3f $drift] $name
} -result {8.000 regen_tau_ns}

test model-drift-step-scaled {an offset near zero is judged over the trim step} -body {
    set committed [model::read_plusargs [plusargs_file $scratch/c3.plusargs $committed_lines]]
    set fresh [dict replace $committed comp_offset_mv -0.0299 half_step_mv 0.52]
    lassign [model::drift $fresh $committed] drift name
    list [format %.3f $drift] $name
} -result {3.000 comp_offset_mv}

test model-drift-missing {a missing committed file fails} -body {
    model::read_plusargs $scratch/none.plusargs
} -returnCodes error -match glob -result {*none.plusargs is missing*}

test model-drift-garbled {a garbled line fails} -body {
    model::read_plusargs [plusargs_file $scratch/c4.plusargs {+trim_step_mv=1.0 +noise_mv=low}]
} -returnCodes error -match glob -result {*bad line '+noise_mv=low'*}

test model-drift-keys {a parameter missing from one side fails} -body {
    set committed [model::read_plusargs [plusargs_file $scratch/c5.plusargs $committed_lines]]
    model::drift [dict remove $committed trim_tau_ns] $committed
} -returnCodes error -match glob -result {*not in both sets: trim_tau_ns*}

cleanupTests
