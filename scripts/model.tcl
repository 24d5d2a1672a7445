# Model bench: block simulations at the corner, the model's parameters, and
# the model's delay against the transistor comparator's, as one command bench
#
# usage: model.tcl, inside a sign-off command bench (cell turc_comp and
# turc_divider)

source [file join [file dirname [info script]] deck.tcl]

namespace eval model {
    variable benches [file join $deck::root benches]

    # overdrives of the delay law, mV, and the one the row compares at
    variable overdrives {1 2 5 10 20 50}
    variable compared 5
    variable warmup 6

    # mismatch seeds of the untrimmed sigma, those of the offset row
    variable seeds 20
}

# Lines of an ngspice log that start with a word, as lists of their words.
# A deck that found a measure missing says "no figures", and its log is void.
proc model::lines {log word} {
    set text [deck::read_file $log]
    if {[string match "*no figures*" $text]} {
        error "$log: [lindex [regexp -inline -line {^.*no figures.*$} $text] 0]"
    }
    set found {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $word} {
            lappend found $words
        }
    }
    return $found
}

proc model::number {value what} {
    if {![string is double -strict $value]} {
        error "$what '$value' is not a number"
    }
    return $value
}

# Header with the kit's mismatch switched on and the given seed
proc model::mismatch_header {header seed path} {
    set out {}
    set switched 0
    foreach line [split [deck::read_file $header] "\n"] {
        if {[regexp -nocase {^\.param\s+mc_mm_switch\s*=} $line]} {
            set line ".param MC_MM_SWITCH=1"
            set switched 1
        }
        if {[regexp -nocase {^\.option\s} $line]} {
            if {![regsub -nocase {seed=\d+} $line "seed=$seed" line]} {
                error "no seed in the header's .option line"
            }
        }
        lappend out $line
    }
    if {!$switched} {
        error "no MC_MM_SWITCH parameter in $header"
    }
    lappend out ".param mismatch_factor=1"
    set channel [open $path w]
    puts $channel [join $out "\n"]
    close $channel
    return $path
}

# Preamp nulls (mV) and gains at the given codes, and the output at code 16
# with CAL high (mV)
proc model::nulls {header netlist folder name codes} {
    variable benches
    set path [file join $folder $name.sp]
    deck::write $path [file join $benches model_dc.sp] $header $netlist "" \
        [dict create "compose codes values 16 31" [list "compose codes values $codes"]]
    set log [deck::run $path]
    set result [dict create]
    foreach words [model::lines $log null] {
        lassign $words - - code - mv - gain
        dict set result null[expr {int([model::number $code code])}] [model::number $mv null]
        dict set result gain[expr {int($code)}] [model::number $gain gain]
    }
    set figures [deck::figures [deck::read_file $log]]
    if {![dict exists $figures cal_output_mv] || [dict size $result] != 2 * [llength $codes]} {
        error "$log has no complete set of nulls"
    }
    dict set result cal_output_mv [dict get $figures cal_output_mv]
    return $result
}

# Tap thresholds and lags of the divider loaded by the comparators
proc model::divider {header netlist folder} {
    variable benches
    set path [file join $folder divider.sp]
    deck::write $path [file join $benches model_divider.sp] $header $netlist ""
    set log [deck::run $path]
    set result [dict create]
    foreach words [model::lines $log tap] {
        lassign $words - index - threshold - lag
        dict set result threshold$index [model::number $threshold threshold]
        dict set result lag$index [model::number $lag lag]
    }
    if {[dict size $result] != 6} {
        error "$log has no threshold and lag for every tap"
    }
    foreach k {1 2 3} design {2.7 3.3 4.2} {
        set threshold [dict get $result threshold$k]
        set lag [dict get $result lag$k]
        if {abs($threshold / $design - 1.0) > 0.02 || $lag <= 0 || $lag > 100} {
            error "$log: tap $k threshold $threshold V and lag $lag ns are not credible"
        }
    }
    return $result
}

# Input noise, schematic estimate of the noise bench
proc model::noise {header netlist folder} {
    variable benches
    set path [file join $folder noise.sp]
    deck::write $path [file join $benches noise.sp] $header $netlist ""
    set figures [deck::figures [deck::read_file [deck::run $path]]]
    if {![dict exists $figures input_mv_rms]} {
        error "the noise run printed no input_mv_rms"
    }
    return [dict get $figures input_mv_rms]
}

# Input of every cycle of the delay runs, V: the null plus or minus each
# overdrive, the sign changing every cycle. Each overdrive has three cycles,
# the last two measured, so each measured decision follows one of the same
# size and the other sign. Returns {inputs measured} with measured a list of
# {cycle overdrive direction}.
proc model::sequence {null_v} {
    variable overdrives
    variable compared
    variable warmup
    set inputs {}
    set measured {}
    set cycle 0
    set drives {}
    for {set k 0} {$k < $warmup} {incr k} {
        lappend drives $compared 0
    }
    foreach overdrive $overdrives {
        lappend drives $overdrive 0 $overdrive 1 $overdrive 1
    }
    foreach {overdrive kept} $drives {
        set sign [expr {$cycle % 2 == 0 ? 1 : -1}]
        lappend inputs [expr {$null_v + $sign * $overdrive * 1e-3}]
        if {$kept} {
            lappend measured [list $cycle $overdrive [expr {$sign > 0 ? "rise" : "fall"}]]
        }
        incr cycle
    }
    return [list $inputs $measured]
}

# Delays of the measured cycles, ns, from lines "cycle N delay D", as
# {overdrive direction delay}, and the missed ones as {overdrive direction}
proc model::delays {log measured} {
    set delays [dict create]
    foreach words [model::lines $log cycle] {
        lassign $words - cycle what delay
        set cycle [expr {int([model::number $cycle cycle])}]
        if {$what eq "missed"} {
            dict set delays $cycle missed
        } else {
            dict set delays $cycle [model::number $delay delay]
        }
    }
    set result {}
    set missed {}
    foreach item $measured {
        lassign $item cycle overdrive direction
        if {![dict exists $delays $cycle]} {
            error "$log has no delay for cycle $cycle"
        }
        # a cycle after a missed one starts from the wrong OUT level
        set previous [expr {$cycle - 1}]
        if {[dict get $delays $cycle] eq "missed"
                || ([dict exists $delays $previous] && [dict get $delays $previous] eq "missed")} {
            lappend missed [list $overdrive $direction]
        } else {
            lappend result [list $overdrive $direction [dict get $delays $cycle]]
        }
    }
    return [list $result $missed]
}

# Transistor delays: the reference steps as a PWL, one transient
proc model::transistor_delays {header netlist folder inputs measured} {
    variable benches
    set points [list 0 [expr {0.9 - [lindex $inputs 0]}]]
    for {set cycle 1} {$cycle < [llength $inputs]} {incr cycle} {
        set start [expr {5.0 * $cycle - 0.5}]
        lappend points ${start}n [expr {0.9 - [lindex $inputs [expr {$cycle - 1}]]}]
        lappend points [expr {$start + 0.08}]n [expr {0.9 - [lindex $inputs $cycle]}]
    }
    set cycles [lmap item $measured {lindex $item 0}]
    set rising [lmap item $measured {expr {[lindex $item 2] eq "rise"}}]
    set stop [expr {5.0 * [llength $inputs] + 5.0}]
    set settings [dict create \
        "vrefsource vrefsrc 0 0.9" [list "vrefsource vrefsrc 0 pwl($points)"] \
        "let stop = 52e-9" [list "let stop = ${stop}e-9"] \
        "compose cycles values 6 7" [list "compose cycles values $cycles"] \
        "compose rising values 1 0" [list "compose rising values $rising"]]
    set path [file join $folder delay.sp]
    deck::write $path [file join $benches model_delay.sp] $header $netlist "" $settings
    set log [deck::run $path]
    set high [model::lines $log clock]
    if {[llength $high] != 1} {
        error "$log has no clock high time"
    }
    return [list [model::delays $log $measured] [model::number [lindex $high 0 2] "clock high time"]]
}

# Regeneration law t = t_dir + tau ln(1 + u / v), with u the latch swing
# over the preamp gain. For each u on a log grid, t_rise, t_fall and tau are
# a linear least-squares fit; the u with the least squared error is kept.
proc model::fit {delays} {
    if {[llength $delays] < 6} {
        error "only [llength $delays] delays to fit"
    }
    set best {}
    for {set step 0} {$step <= 400} {incr step} {
        set u [expr {1e-4 * pow(10.0, $step / 100.0)}]
        set sums [dict create]
        foreach item $delays {
            lassign $item overdrive direction delay
            set x [expr {log(1.0 + $u / ($overdrive * 1e-3))}]
            dict lappend sums $direction [list $x $delay]
        }
        set covariance 0.0
        set variance 0.0
        set means [dict create]
        dict for {direction points} $sums {
            set xmean 0.0
            set ymean 0.0
            foreach point $points {
                lassign $point x y
                set xmean [expr {$xmean + $x / [llength $points]}]
                set ymean [expr {$ymean + $y / [llength $points]}]
            }
            dict set means $direction [list $xmean $ymean]
            foreach point $points {
                lassign $point x y
                set covariance [expr {$covariance + ($x - $xmean) * ($y - $ymean)}]
                set variance [expr {$variance + ($x - $xmean) ** 2}]
            }
        }
        set tau [expr {$covariance / $variance}]
        set error 0.0
        set fixed [dict create]
        dict for {direction points} $sums {
            lassign [dict get $means $direction] xmean ymean
            set intercept [expr {$ymean - $tau * $xmean}]
            dict set fixed $direction $intercept
            foreach point $points {
                lassign $point x y
                set error [expr {$error + ($y - $intercept - $tau * $x) ** 2}]
            }
        }
        if {$best eq "" || $error < [dict get $best error]} {
            set best [dict create error $error u $u tau $tau \
                rise [dict get $fixed rise] fall [dict get $fixed fall]]
        }
    }
    return $best
}

# The model's own bench in Icarus: the same inputs, then the trim nulls
proc model::icarus {folder plusargs inputs measured} {
    set root $deck::root
    set cycles [lmap item $measured {lindex $item 0}]
    set levels [file join $folder levels.txt]
    set channel [open $levels w]
    set cycle 0
    foreach input $inputs {
        puts $channel "$input [expr {$cycle in $cycles}]"
        incr cycle
    }
    close $channel

    set vvp [file join $folder model_bench.vvp]
    exec iverilog -g2012 -o $vvp -s model_bench \
        [file join $root model turc_comp.sv] [file join $root benches model_bench.sv]
    set arguments [list +levels=$levels {*}$plusargs]
    set log [file join $folder model_bench.log]
    exec vvp -n $vvp {*}$arguments > $log 2>@1
    if {[llength [model::lines $log done]] != 1} {
        error "the model bench did not finish: $log"
    }
    set result [dict create delays [model::delays $log $measured]]
    foreach words [model::lines $log null] {
        lassign $words - - code - mv
        dict set result null[expr {int([model::number $code code])}] [model::number $mv "model null"]
    }
    if {![dict exists $result null0] || ![dict exists $result null31]} {
        error "the model bench printed no trim nulls: $log"
    }
    return $result
}

# worse polarity at one overdrive, both polarities resolved
proc model::worse {delays overdrive} {
    set found {}
    foreach item $delays {
        lassign $item drive direction delay
        if {$drive == $overdrive} {
            lappend found $delay
        }
    }
    if {[llength $found] != 2} {
        error "no delay of both polarities at $overdrive mV"
    }
    return [tcl::mathfunc::max {*}$found]
}

proc model::main {} {
    variable seeds
    variable compared
    set folder [deck::environment SIGNOFF_DIR]
    set header [deck::environment SIGNOFF_HEADER]
    set netlist [deck::environment SIGNOFF_NETLIST]

    # trim transfer and gain
    set codes {}
    for {set code 0} {$code < 32} {incr code} {
        lappend codes $code
    }
    set nominal [model::nulls $header $netlist $folder nulls $codes]
    set channel [open [file join $folder nulls.dat] w]
    puts $channel "code null_mv"
    foreach code $codes {
        puts $channel "$code [dict get $nominal null$code]"
    }
    close $channel
    set step [expr {([dict get $nominal null31] - [dict get $nominal null0]) / 31.0}]
    set gain [dict get $nominal gain16]
    set null_cal [expr {-[dict get $nominal cal_output_mv] / $gain}]
    set half_step [expr {[dict get $nominal null16] - $null_cal}]

    # untrimmed sigma over the offset row's seeds
    set samples {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        set seeded [model::mismatch_header $header $seed [file join $folder header_seed$seed.spice]]
        set result [model::nulls $seeded $netlist $folder nulls_seed$seed {16 31}]
        lappend samples [dict get $result null16]
    }
    set mean [expr {[tcl::mathop::+ {*}$samples] / $seeds}]
    set sum 0.0
    foreach sample $samples {
        set sum [expr {$sum + ($sample - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($seeds - 1))}]

    set noise [model::noise $header $netlist $folder]
    set divider [model::divider $header $netlist $folder]

    # delay against overdrive, transistors, then the fit
    lassign [model::sequence [expr {1e-3 * [dict get $nominal null16]}]] inputs measured
    lassign [model::transistor_delays $header $netlist $folder $inputs $measured] transistor high
    lassign $transistor transistor transistor_missed
    set law [model::fit $transistor]

    set plusargs [list \
        +comp_offset_mv=[expr {-$null_cal}] +trim_step_mv=$step +half_step_mv=$half_step \
        +preamp_gain=$gain \
        +latch_swing_v=[expr {[dict get $law u] * $gain}] +regen_tau_ns=[dict get $law tau] \
        +delay_rise_ns=[dict get $law rise] +delay_fall_ns=[dict get $law fall]]
    foreach k {1 2 3} {
        lappend plusargs +ratio$k=[expr {0.9 / [dict get $divider threshold$k]}] +lag${k}_ns=[dict get $divider lag$k]
    }
    set channel [open [file join $folder model.plusargs] w]
    puts $channel "+untrimmed_sigma_mv=$sigma"
    puts $channel "+noise_mv=$noise"
    puts $channel [join $plusargs "\n"]
    close $channel

    # The transistor transient has no noise, so the model's delay run has none.
    set run [model::icarus $folder [list {*}$plusargs +noise_mv=0 +clock_high_ns=$high] $inputs $measured]

    lassign [dict get $run delays] modelled model_missed
    set table [dict create]
    set channel [open [file join $folder delays.dat] w]
    puts $channel "overdrive_mv direction transistor_ns model_ns"
    foreach {source items} [list transistor $transistor model $modelled] {
        foreach item $items {
            lassign $item overdrive direction delay
            dict set table "$overdrive $direction" $source $delay
        }
    }
    foreach item $measured {
        lassign $item - overdrive direction
        set key "$overdrive $direction"
        set row $key
        foreach source {transistor model} {
            if {[dict exists $table $key $source]} {
                append row " [dict get $table $key $source]"
            } else {
                append row " missed"
            }
        }
        puts $channel $row
    }
    close $channel

    set transistor_ns [model::worse $transistor $compared]
    set model_ns [model::worse $modelled $compared]
    set range [expr {min(abs([dict get $run null0]), abs([dict get $run null31]))}]
    set model_step [expr {([dict get $run null31] - [dict get $run null0]) / 31.0}]

    puts "transistor_delay_ns = $transistor_ns"
    puts "model_delay_ns = $model_ns"
    puts "delay_error_pct = [expr {100.0 * abs($model_ns - $transistor_ns) / $transistor_ns}]"
    puts "transistor_missed = [llength $transistor_missed]"
    puts "model_missed = [llength $model_missed]"
    puts "regen_tau_ns = [dict get $law tau]"
    puts "delay_rise_ns = [dict get $law rise]"
    puts "delay_fall_ns = [dict get $law fall]"
    puts "latch_swing_v = [expr {[dict get $law u] * $gain}]"
    puts "fit_rms_ps = [expr {1e3 * sqrt([dict get $law error] / [llength $transistor])}]"
    puts "preamp_gain = $gain"
    puts "comp_offset_mv = [expr {-$null_cal}]"
    puts "half_step_mv = $half_step"
    puts "trim_step_mv = $model_step"
    puts "range_mv = $range"
    puts "untrimmed_sigma_mv = $sigma"
    puts "range_sigma = [expr {$range / $sigma}]"
    puts "noise_mv = $noise"
    foreach k {1 2 3} {
        puts "lag${k}_ns = [dict get $divider lag$k]"
        puts "threshold${k}_v = [dict get $divider threshold$k]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}
