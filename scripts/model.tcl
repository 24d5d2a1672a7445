# Model bench: block simulations at the corner, the model's parameters, and
# the model's delay against the transistor comparator's, as one command bench
#
# usage: model.tcl, inside a sign-off command bench (cell turc_comp and
# turc_divider)

source [file join [file dirname [info script]] deck.tcl]

namespace eval model {
    variable benches [file join $deck::root benches]
    variable committed [file join $deck::root model params]

    # Overdrives of the delay runs, mV. The law is fitted on some of them and
    # judged on the others, among them the 5 mV of the model_delay row.
    variable overdrives {0.2 0.5 1 2 5 10 20 50}
    variable fitted {1 2 10 50}
    variable compared 5

    # Code steps of the trim transient, ns and codes, in the order of
    # benches/model_trim.sp: each starts at the buffer inputs' edge and lasts
    # until the next one
    variable trim_steps {{2.025 16 24} {62.025 24 16} {122.025 16 8} {182.025 8 16}}
    variable trim_end 242.0

    # corners whose parameters are committed in model/params
    variable committed_corners {tt ss_cold ff_hot}

    # Parameters near zero, whose drift is taken over the trim step
    variable step_scaled {comp_offset_mv half_step_mv}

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

# Decisions of a delay log, lines "decision OVERDRIVE DIRECTION delay D
# separation S" or "decision OVERDRIVE DIRECTION missed", as a dict keyed
# "overdrive direction" of {delay separation} or "missed"
proc model::decisions {log overdrives} {
    set result [dict create]
    foreach words [model::lines $log decision] {
        lassign $words - overdrive direction what delay - separation
        set overdrive [model::number $overdrive overdrive]
        if {$direction ni {rise fall}} {
            error "$log: direction '$direction'"
        }
        set key "[model::key $overdrive] $direction"
        if {[dict exists $result $key]} {
            error "$log has two decisions at $key"
        }
        if {$what eq "missed"} {
            dict set result $key missed
        } elseif {$what eq "delay"} {
            set delay [model::number $delay delay]
            if {$separation eq ""} {
                dict set result $key [list $delay {}]
            } else {
                dict set result $key [list $delay [model::number $separation separation]]
            }
        } else {
            error "$log: decision line '[join $words]'"
        }
    }
    foreach overdrive $overdrives {
        foreach direction {rise fall} {
            if {![dict exists $result "[model::key $overdrive] $direction"]} {
                error "$log has no decision at $overdrive mV $direction"
            }
        }
    }
    return $result
}

# one spelling of an overdrive for the keys
proc model::key {overdrive} {
    return [format %g $overdrive]
}

# Transistor decisions about the comparator's own trip points, and the clock
# high time and the trips (mV) from OUT low and from OUT high
proc model::transistor_delays {header netlist folder} {
    variable benches
    variable overdrives
    set settings [dict create "compose overdrives values 1 5" [list "compose overdrives values $overdrives"]]
    set path [file join $folder delay.sp]
    deck::write $path [file join $benches model_delay.sp] $header $netlist "" $settings
    set log [deck::run $path]
    set decisions [model::decisions $log $overdrives]
    dict for {key value} $decisions {
        if {$value ne "missed" && [lindex $value 1] eq ""} {
            error "$log has no latch separation time at $key"
        }
    }
    set high [model::lines $log clock]
    set figures [deck::figures [deck::read_file $log]]
    if {[llength $high] != 1 || ![dict exists $figures trip_rise_mv] || ![dict exists $figures trip_fall_mv]} {
        error "$log has no clock high time or trips"
    }
    return [list $decisions [model::number [lindex $high 0 2] "clock high time"] \
        [list [dict get $figures trip_rise_mv] [dict get $figures trip_fall_mv]]]
}

# resolved decisions at the given overdrives, as {overdrive direction value},
# value the delay (column 0) or the separation (column 1)
proc model::resolved {decisions overdrives column} {
    set result {}
    dict for {key value} $decisions {
        lassign $key overdrive direction
        if {$value ne "missed" && [lsearch -real $overdrives $overdrive] >= 0} {
            lappend result [list $overdrive $direction [lindex $value $column]]
        }
    }
    return $result
}

# Intercept of the capture time t = t_c + tau ln(1 + u / v) over the latch
# separation times, with tau and u of the delay law. Returns {t_c rms}.
proc model::capture {separations law} {
    if {[llength $separations] < 4} {
        error "only [llength $separations] separation times to fit"
    }
    set tau [dict get $law tau]
    set u [dict get $law u]
    set sum 0.0
    set rests {}
    foreach item $separations {
        lassign $item overdrive direction time
        set rest [expr {$time - $tau * log(1.0 + $u / ($overdrive * 1e-3))}]
        lappend rests $rest
        set sum [expr {$sum + $rest}]
    }
    set intercept [expr {$sum / [llength $rests]}]
    set squares 0.0
    foreach rest $rests {
        set squares [expr {$squares + ($rest - $intercept) ** 2}]
    }
    return [list $intercept [expr {sqrt($squares / [llength $rests])}]]
}

# Largest relative delay error, %, over the decisions at overdrives outside
# the fitted set that both sides resolved. Returns {error key compared}.
proc model::judged_error {transistor modelled fitted} {
    set worst -1.0
    set where ""
    set compared 0
    dict for {key value} $transistor {
        lassign $key overdrive direction
        if {[lsearch -real $fitted $overdrive] >= 0} continue
        if {![dict exists $modelled $key]} {
            error "the model has no decision at $key"
        }
        set other [dict get $modelled $key]
        if {$value eq "missed" || $other eq "missed"} continue
        set reference [lindex $value 0]
        set error [expr {100.0 * abs([lindex $other 0] - $reference) / $reference}]
        incr compared
        if {$error > $worst} {
            set worst $error
            set where $key
        }
    }
    if {$compared == 0} {
        error "no judged decision was resolved by both the transistors and the model"
    }
    return [list $worst $where $compared]
}

# Missed decisions at each overdrive, both directions, as
# {overdrive transistor model}, and the sum of their differences
proc model::missed {transistor modelled overdrives} {
    set rows {}
    set difference 0
    foreach overdrive $overdrives {
        set counts {}
        foreach decisions [list $transistor $modelled] {
            set count 0
            foreach direction {rise fall} {
                set key "[model::key $overdrive] $direction"
                if {![dict exists $decisions $key]} {
                    error "no decision at $overdrive mV $direction"
                }
                if {[dict get $decisions $key] eq "missed"} {
                    incr count
                }
            }
            lappend counts $count
        }
        lappend rows [list $overdrive {*}$counts]
        incr difference [expr {abs([lindex $counts 0] - [lindex $counts 1])}]
    }
    return [list $rows $difference]
}

# worse polarity at one overdrive, both polarities resolved
proc model::worse {decisions overdrive} {
    set found {}
    foreach direction {rise fall} {
        set key "[model::key $overdrive] $direction"
        if {![dict exists $decisions $key] || [dict get $decisions $key] eq "missed"} {
            error "no delay of both polarities at $overdrive mV"
        }
        lappend found [lindex [dict get $decisions $key] 0]
    }
    return [tcl::mathfunc::max {*}$found]
}

# Trim settling: the preamp output of the trim transient, one table
proc model::trim_run {header netlist folder} {
    variable benches
    set path [file join $folder trim.sp]
    deck::write $path [file join $benches model_trim.sp] $header $netlist ""
    set log [deck::run $path]
    if {[string match "*no figures*" [deck::read_file $log]]} {
        error "$log: the trim transient failed"
    }
    return [model::table [file join $folder model_trim.dat]]
}

# Two-column table of wrdata with a header line, as {times values}, time in ns
proc model::table {path} {
    set times {}
    set values {}
    set lines [split [string trim [deck::read_file $path]] "\n"]
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            error "$path: line '$line'"
        }
        lassign $words time value
        set time [expr {1e9 * [model::number $time time]}]
        if {[llength $times] > 0 && $time < [lindex $times end]} {
            error "$path: time goes back at $time ns"
        }
        lappend times $time
        lappend values [model::number $value value]
    }
    if {[llength $times] < 2} {
        error "$path has no rows"
    }
    return [list $times $values]
}

# value at a time, linear between rows
proc model::at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "$time ns is outside the table"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Time constant of one code step from start to stop (ns). The final value is
# the mean of the last nanosecond and must agree within 1% of the change
# with the value 4 ns earlier. Every sample after the last one with more
# than 50% of the change left, and with at least 2% left, is fitted with
# exp(-t / tau), t from the step, through its start. The first nanoseconds
# hold a kick of the tree's switches, at some corners past the final value,
# and a slow tail follows, which sets the code seen by the search's votes
# 10 to 30 ns after a change. Returns {tau t63 change}.
proc model::settling {times values start stop} {
    set before [model::at $times $values [expr {$start - 0.1}]]
    set sum 0.0
    set count 0
    for {set k 0} {$k <= 20} {incr k} {
        set sum [expr {$sum + [model::at $times $values [expr {$stop - 1.0 + 0.05 * $k}]]}]
        incr count
    }
    set final [expr {$sum / $count}]
    set change [expr {$final - $before}]
    if {$change == 0.0} {
        error "no change in the step at $start ns"
    }
    set earlier [model::at $times $values [expr {$stop - 4.5}]]
    if {abs($final - $earlier) > 0.01 * abs($change)} {
        error "the step at $start ns has not settled by $stop ns"
    }

    # left fractions every 20 ps; the fit starts after the last 50%
    set samples {}
    for {set t [expr {$start + 0.02}]} {$t < $stop - 1.0} {set t [expr {$t + 0.02}]} {
        lappend samples [list [expr {$t - $start}] \
            [expr {([model::at $times $values $t] - $final) / ($before - $final)}]]
    }
    set first 0
    set t63 ""
    for {set k 0} {$k < [llength $samples]} {incr k} {
        set left [lindex $samples $k 1]
        if {$left > 0.5} {
            set first [expr {$k + 1}]
        }
        if {$left > 1.0 - 0.632} {
            set t63 ""
        } elseif {$t63 eq ""} {
            set t63 [lindex $samples $k 0]
        }
    }
    set squares 0.0
    set products 0.0
    set points 0
    foreach sample [lrange $samples $first end] {
        lassign $sample t left
        if {$left < 0.02} continue
        set squares [expr {$squares + $t * $t}]
        set products [expr {$products - $t * log($left)}]
        incr points
    }
    if {$points < 5 || $t63 eq "" || $products <= 0.0} {
        error "the step at $start ns has no part from 50% to 2% left to fit"
    }
    return [list [expr {$squares / $products}] $t63 $change]
}

# Parameters of a plusargs file, as a dict. Lines starting with # are
# comments; every other line must be +name=number.
proc model::read_plusargs {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set result [dict create]
    foreach line [split [deck::read_file $path] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^\+(\w+)=(\S+)$} $line - name value] || ![string is double -strict $value]} {
            error "$path: bad line '$line'"
        }
        if {[dict exists $result $name]} {
            error "$path gives +$name twice"
        }
        dict set result $name $value
    }
    if {[dict size $result] == 0} {
        error "$path holds no parameters"
    }
    return $result
}

# Largest deviation, %, of fresh parameters from committed ones: relative
# for most, over the committed trim step for those near zero. Both must give
# the same parameters. Returns {drift name}.
proc model::drift {fresh committed} {
    variable step_scaled
    set missing {}
    foreach name [lsort -unique [concat [dict keys $fresh] [dict keys $committed]]] {
        if {![dict exists $fresh $name] || ![dict exists $committed $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        error "parameters not in both sets: [join $missing {, }]"
    }
    if {![dict exists $committed trim_step_mv] || [dict get $committed trim_step_mv] <= 0} {
        error "no positive trim step among the committed parameters"
    }
    set step [dict get $committed trim_step_mv]
    set worst -1.0
    set where ""
    dict for {name value} $committed {
        set deviation [expr {abs([dict get $fresh $name] - $value)}]
        if {$name in $step_scaled} {
            set drift [expr {100.0 * $deviation / $step}]
        } elseif {$value == 0.0} {
            error "committed +$name is zero and has no scale"
        } else {
            set drift [expr {100.0 * $deviation / abs($value)}]
        }
        if {$drift > $worst} {
            set worst $drift
            set where $name
        }
    }
    return [list $worst $where]
}

# The model's own bench in Icarus: trip, decisions about it, trim nulls
proc model::icarus {folder plusargs} {
    variable overdrives
    set root $deck::root
    set list [file join $folder overdrives.txt]
    set channel [open $list w]
    puts $channel [join $overdrives "\n"]
    close $channel

    set vvp [file join $folder model_bench.vvp]
    exec iverilog -g2012 -o $vvp -s model_bench \
        [file join $root model turc_comp.sv] [file join $root benches model_bench.sv]
    set log [file join $folder model_bench.log]
    exec vvp -n $vvp +overdrives=$list {*}$plusargs > $log 2>@1
    if {[llength [model::lines $log done]] != 1} {
        error "the model bench did not finish: $log"
    }
    set result [dict create decisions [model::decisions $log $overdrives]]
    set trip [model::lines $log trip]
    if {[llength $trip] != 1} {
        error "the model bench printed no trip: $log"
    }
    dict set result trip_mv [model::number [lindex $trip 0 2] "model trip"]
    foreach words [model::lines $log null] {
        lassign $words - - code - mv
        dict set result null[expr {int([model::number $code code])}] [model::number $mv "model null"]
    }
    if {![dict exists $result null0] || ![dict exists $result null31]} {
        error "the model bench printed no trim nulls: $log"
    }
    return $result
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

    set noise [model::noise $header $netlist $folder]
    set divider [model::divider $header $netlist $folder]

    # trim settling after a change of eight codes, the slowest step
    variable trim_steps
    variable trim_end
    lassign [model::trim_run $header $netlist $folder] times values
    set trim_tau 0.0
    set settling {}
    foreach item $trim_steps next [lrange $trim_steps 1 end] {
        lassign $item start from to
        set stop [expr {$next eq "" ? $trim_end - 0.1 : [lindex $next 0] - 0.1}]
        lassign [model::settling $times $values $start $stop] tau t63 change
        # a higher code lowers PREP - PREN
        if {$change * ($to - $from) >= 0} {
            error "the preamp output moved the wrong way from code $from to $to"
        }
        lappend settling [list $from $to $tau $t63 [expr {1e3 * $change}]]
        set trim_tau [expr {max($trim_tau, $tau)}]
    }

    # delay against overdrive about the trip, transistors, then the fits
    variable overdrives
    variable fitted
    lassign [model::transistor_delays $header $netlist $folder] transistor high trips
    set law [model::fit [model::resolved $transistor $fitted 0]]
    lassign [model::capture [model::resolved $transistor $fitted 1] $law] capture capture_rms
    set fitted_count [llength [model::resolved $transistor $fitted 0]]

    set plusargs [list \
        +comp_offset_mv=[expr {-$null_cal}] +trim_step_mv=$step +half_step_mv=$half_step \
        +preamp_gain=$gain \
        +latch_swing_v=[expr {[dict get $law u] * $gain}] +regen_tau_ns=[dict get $law tau] \
        +delay_rise_ns=[dict get $law rise] +delay_fall_ns=[dict get $law fall] \
        +capture_ns=$capture +trim_tau_ns=$trim_tau]
    foreach k {1 2 3} {
        lappend plusargs +ratio$k=[expr {0.9 / [dict get $divider threshold$k]}] +lag${k}_ns=[dict get $divider lag$k]
    }
    set written [file join $folder model.plusargs]
    set channel [open $written w]
    puts $channel "+untrimmed_sigma_mv=$sigma"
    puts $channel "+noise_mv=$noise"
    puts $channel [join $plusargs "\n"]
    close $channel

    # The transistor transients have no noise, so the model's run has none.
    set run [model::icarus $folder [list {*}$plusargs +noise_mv=0 +clock_high_ns=$high]]
    set modelled [dict get $run decisions]

    set channel [open [file join $folder delays.dat] w]
    puts $channel "overdrive_mv direction transistor_ns model_ns transistor_separation_ns fitted"
    foreach overdrive $overdrives {
        foreach direction {rise fall} {
            set key "[model::key $overdrive] $direction"
            set row $key
            foreach source [list $transistor $modelled] {
                set value [dict get $source $key]
                append row " [expr {$value eq "missed" ? "missed" : [lindex $value 0]}]"
            }
            set value [dict get $transistor $key]
            append row " [expr {$value eq "missed" ? "missed" : [lindex $value 1]}]"
            append row " [expr {[lsearch -real $fitted $overdrive] >= 0 ? "yes" : "no"}]"
            puts $channel $row
        }
    }
    close $channel

    lassign [model::missed $transistor $modelled $overdrives] missed_rows missed_difference
    set range [expr {min(abs([dict get $run null0]), abs([dict get $run null31]))}]
    set model_step [expr {([dict get $run null31] - [dict get $run null0]) / 31.0}]

    # A decision missed on either side leaves its delay figures out, and the
    # missed rows judge it.
    if {[catch {list [model::worse $transistor $compared] [model::worse $modelled $compared]} result]} {
        puts "no delay_error_pct: $result"
    } else {
        lassign $result transistor_ns model_ns
        puts "transistor_delay_ns = $transistor_ns"
        puts "model_delay_ns = $model_ns"
        puts "delay_error_pct = [expr {100.0 * abs($model_ns - $transistor_ns) / $transistor_ns}]"
    }
    if {[catch {model::judged_error $transistor $modelled $fitted} result]} {
        puts "no unfitted_error_pct: $result"
    } else {
        lassign $result unfitted_error unfitted_at unfitted_compared
        puts "unfitted_error_pct = $unfitted_error"
        puts "largest error at [lindex $unfitted_at 0] mV [lindex $unfitted_at 1], of $unfitted_compared\
            decisions outside the fitted overdrives ($fitted mV) that both resolved"
    }
    foreach row $missed_rows {
        lassign $row overdrive transistor_count model_count
        puts "missed at $overdrive mV: transistor $transistor_count, model $model_count"
    }
    set transistor_missed [tcl::mathop::+ {*}[lmap row $missed_rows {lindex $row 1}]]
    set model_missed [tcl::mathop::+ {*}[lmap row $missed_rows {lindex $row 2}]]
    puts "transistor_missed = $transistor_missed"
    puts "model_missed = $model_missed"
    puts "missed_difference = $missed_difference"
    puts "trip_rise_mv = [lindex $trips 0]"
    puts "trip_fall_mv = [lindex $trips 1]"
    puts "model_trip_mv = [dict get $run trip_mv]"
    puts "clock_high_ns = $high"
    puts "regen_tau_ns = [dict get $law tau]"
    puts "delay_rise_ns = [dict get $law rise]"
    puts "delay_fall_ns = [dict get $law fall]"
    puts "latch_swing_v = [expr {[dict get $law u] * $gain}]"
    puts "fit_rms_ps = [expr {1e3 * sqrt([dict get $law error] / $fitted_count)}]"
    puts "capture_ns = $capture"
    puts "capture_rms_ps = [expr {1e3 * $capture_rms}]"
    foreach row $settling {
        lassign $row from to tau t63 change
        puts "trim step $from to $to: [format %.1f $change] mV at the preamp output,\
            tau [format %.3f $tau] ns, 63% at [format %.3f $t63] ns"
    }
    puts "trim_tau_ns = $trim_tau"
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

    # Drift from the committed parameters of this corner. A corner of
    # model/params must have its file; the temperature and supply points of
    # make model-params have none.
    variable committed
    variable committed_corners
    set corner [file tail $folder]
    set path [file join $committed $corner.plusargs]
    if {[file exists $path] || $corner in $committed_corners} {
        if {[catch {model::drift [model::read_plusargs $written] [model::read_plusargs $path]} result]} {
            puts "no param_drift_pct: $result"
        } else {
            lassign $result drift name
            puts "param_drift_pct = $drift"
            puts "largest drift in +$name against model/params/$corner.plusargs"
        }
    } else {
        puts "no committed parameters for $corner, no drift"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}
