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

cleanupTests
