# Model record targets: run the model benches, write their sections of doc/model.md
#
# usage: tclsh scripts/model_record.tcl params|stats|trip|sweep

namespace eval record {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable doc [file join $root doc model.md]
    variable params [file join $root build model_params]
    variable jobs 4

    variable corners {tt ss_cold ff_hot}
    variable swept {temp/spec/model/tt_temp_-40.0 temp/spec/model/tt_temp_125.0
        vdd/spec/model/tt_vdd_1.62 vdd/spec/model/tt_vdd_1.98}

    variable dice 10000
    variable die_seed 1
    variable noise_seed 1
    variable repeats 5
    variable sweep_rate_v_us 0.01
    variable ripple_pct 0.34
    variable ripple_ns 40
    variable ripple_seed 1

    variable titles {
        params "Fitted parameters"
        stats "Calibration statistics"
        trip "Trip points under a ramp"
        sweep "Ratio outputs over a full VBAT sweep"
    }
}

proc record::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc record::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run folders of model-params, corners first, as {point folder}
proc record::points {} {
    variable params
    variable corners
    variable swept
    set result {}
    foreach corner $corners {
        lappend result [list $corner [file join $params spec model $corner]]
    }
    foreach folder $swept {
        lappend result [list [file tail $folder] [file join $params $folder]]
    }
    return $result
}

# Temperature and supply of a run folder, from its header
proc record::conditions {folder} {
    set header [read_file [file join $folder header.spice]]
    if {![regexp -line {^\.temp\s+(\S+)} $header - temp]
            || ![regexp -line -nocase {^\.param\s+vdd\s*=\s*(\S+)} $header - vdd]} {
        error "$folder/header.spice has no .temp or vdd"
    }
    return [list [expr {double($temp)}] [expr {double($vdd)}]]
}

# Lines of model.plusargs, which must give every parameter the model reads
proc record::plusargs {folder} {
    set path [file join $folder model.plusargs]
    if {![file exists $path]} {
        error "$path is missing, run make model-params"
    }
    set arguments {}
    foreach line [split [read_file $path] "\n"] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^\+(\w+)=(\S+)$} $line - name value] || ![string is double -strict $value]} {
            error "$path: bad line '$line'"
        }
        lappend arguments $line
    }
    foreach name {untrimmed_sigma_mv noise_mv comp_offset_mv trim_step_mv half_step_mv preamp_gain
            latch_swing_v regen_tau_ns delay_rise_ns delay_fall_ns
            ratio1 ratio2 ratio3 lag1_ns lag2_ns lag3_ns} {
        if {[lsearch -glob $arguments "+$name=*"] < 0} {
            error "$path has no +$name"
        }
    }
    return $arguments
}

proc record::plusarg {arguments name} {
    set line [lsearch -inline -glob $arguments "+$name=*"]
    return [lindex [split $line =] 1]
}

# "name = value" lines of a log
proc record::figures {text} {
    set result [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (.*)$} $line - name value]} {
            dict set result $name [string trim $value]
        }
    }
    return $result
}

proc record::need {figures names what} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$what printed no $name"
        }
    }
}

# Commit and date line of a section
proc record::provenance {} {
    variable root
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set changed 0
    # Untracked files ("??") leave the commit's sources as they are, and so
    # does doc/model.md, which the records themselves rewrite.
    foreach line [split [exec git -C $root status --porcelain] "\n"] {
        if {$line ne "" && [string range $line 0 1] ne "??" && [string range $line 3 end] ne "doc/model.md"} {
            set changed 1
        }
    }
    set state [expr {$changed ? "$commit plus uncommitted changes" : $commit}]
    return "commit $state, [clock format [clock seconds] -format %Y-%m-%d]"
}

# Several commands at once, at most jobs of them; each one's output goes to its
# log. Returns the commands that failed, as {log message}.
proc record::run_all {commands} {
    variable jobs
    variable running
    variable failed
    set running [dict create]
    set failed {}
    set queue $commands
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[llength $queue] > 0 && [dict size $running] < $jobs} {
            set queue [lassign $queue next]
            lassign $next log command
            set channel [open |[list {*}$command 2>@1] r]
            fconfigure $channel -blocking 0
            set output [open $log w]
            dict set running $channel $output
            fileevent $channel readable [list record::drain $channel $log]
        }
        vwait record::finished
    }
    return $failed
}

proc record::drain {channel log} {
    variable running
    variable failed
    variable finished
    set output [dict get $running $channel]
    puts -nonewline $output [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set status [catch {close $channel} message]
        close $output
        if {$status} {
            set tail [lrange [split [string trim [read_file $log]] "\n"] end-4 end]
            lappend failed [list $log "$message, log ends:\n[join $tail "\n"]"]
        }
        dict unset running $channel
        set finished 1
    }
}

# Replace the generated section of one target, or append it
proc record::section {name body} {
    variable doc
    variable titles
    if {![file exists $doc]} {
        error "$doc is missing"
    }
    set begin "<!-- generated by make model-$name through scripts/model_record.tcl: begin -->"
    set end "<!-- generated by make model-$name through scripts/model_record.tcl: end -->"
    set text [string cat "## [dict get $titles $name]\n\n" \
        "This section is written by `make model-$name` (scripts/model_record.tcl), " \
        "which replaces it on every run.\n\n" $body]
    set block "$begin\n$text\n$end"

    # Record targets may run side by side under make -j, so the read and
    # rewrite of the document happen under a lock file.
    set lock "$doc.lock"
    for {set tries 0} {[catch {open $lock {WRONLY CREAT EXCL}} channel]} {incr tries} {
        if {$tries >= 600} {
            error "$lock has been held for a minute; remove it if no record target is running"
        }
        after 100
    }
    close $channel
    try {
        replace_section $doc $name $begin $end $block
    } finally {
        file delete $lock
    }
}

# A new section goes ahead of the first later one in the order of titles
proc record::replace_section {doc name begin end block} {
    variable titles
    set old [read_file $doc]
    set first [string first $begin $old]
    set last [string first $end $old]
    if {$first >= 0 && $last > $first} {
        write_file $doc [string replace $old $first [expr {$last + [string length $end] - 1}] $block]
        return
    }
    set names [dict keys $titles]
    foreach later [lrange $names [expr {[lsearch $names $name] + 1}] end] {
        set next [string first "<!-- generated by make model-$later through" $old]
        if {$next >= 0} {
            write_file $doc [string replace $old $next $next "$block\n\n<"]
            return
        }
    }
    write_file $doc "[string trimright $old "\n"]\n\n$block\n"
}

proc record::failure {name command message} {
    set body "Run: `$command`, [provenance].\n\n**The run failed**, so no figures are given.\n\n```\n$message\n```\n"
    section $name $body
}

proc record::format {value digits} {
    return [::format "%.${digits}f" $value]
}

proc record::signed {value digits} {
    return [::format "%+.${digits}f" $value]
}

# model-params: the fitted parameters and fit figures of every point
proc record::params {} {
    set rows {}
    set notes {}
    foreach point [points] {
        lassign $point name folder
        set arguments [plusargs $folder]
        lassign [conditions $folder] temp vdd
        set log [file join $folder command.log]
        if {![file exists $log]} {
            error "$log is missing"
        }
        set figures [figures [read_file $log]]
        need $figures {transistor_missed model_missed fit_rms_ps range_mv range_sigma
            transistor_delay_ns model_delay_ns} $log
        set high [clock_high $folder]
        lappend rows [list $name $temp $vdd $arguments $figures $high]
        set delays [read_file [file join $folder delays.dat]]
        set missed [regexp -all -line {^\S+ \S+ missed} $delays]
        if {$missed > 0} {
            lappend notes "At $name the transistor comparator missed $missed of the measured decisions\
                in its delay run ([missed_list $delays]), with a clock high phase of [format $high 2] ns.\
                A decision right after a missed one counts as missed too, because it starts from the wrong OUT level.\
                The model's own delay run missed [dict get $figures model_missed]."
        }
    }

    set body "Run: `make model-params`, which runs\
        `signoff sim signoff/turc.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/model_params`,\
        then `--corner tt --at temp=-40,125` into build/model_params/temp and\
        `--corner tt --at vdd=1.62,1.98` into build/model_params/vdd, [provenance].\
        The comparator is the layout extracted by Magic, the divider its schematic.\n\n"
    append body "| point | temp (C) | VDD (V) | sigma (mV) | noise (mV rms) | systematic (mV) | step (mV) | half step (mV) | gain | swing (mV) | tau (ps) | rise (ps) | fall (ps) | fit rms (ps) | lags (ns) |\n"
    append body "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach row $rows {
        lassign $row name temp vdd arguments figures
        set lags [join [lmap k {1 2 3} {format [plusarg $arguments lag${k}_ns] 1}] " / "]
        append body "| $name | [format $temp 0] | [format $vdd 2] | [format [plusarg $arguments untrimmed_sigma_mv] 3]\
            | [format [plusarg $arguments noise_mv] 3] | [signed [plusarg $arguments comp_offset_mv] 4]\
            | [format [plusarg $arguments trim_step_mv] 4] | [format [plusarg $arguments half_step_mv] 4]\
            | [format [plusarg $arguments preamp_gain] 2] | [format [expr {1e3 * [plusarg $arguments latch_swing_v]}] 1]\
            | [format [expr {1e3 * [plusarg $arguments regen_tau_ns]}] 0]\
            | [format [expr {1e3 * [plusarg $arguments delay_rise_ns]}] 0]\
            | [format [expr {1e3 * [plusarg $arguments delay_fall_ns]}] 0]\
            | [format [dict get $figures fit_rms_ps] 1] | $lags |\n"
    }
    append body "\nThe trim range is the smaller end of the model's nulls, once as its own delay bench measures them\
        (the figure of the model_trim_cover row) and once from its equation with the fitted parameters.\n\n"
    append body "| point | delay at 5 mV, transistor (ns) | model (ns) | trim range, model bench (mV) | from the equation (mV) | range over sigma | taps (V) |\n"
    append body "|---|---|---|---|---|---|---|\n"
    foreach row $rows {
        lassign $row name temp vdd arguments figures
        set taps [join [lmap k {1 2 3} {format [expr {0.9 / [plusarg $arguments ratio$k]}] 4}] " / "]
        set step [plusarg $arguments trim_step_mv]
        set half [plusarg $arguments half_step_mv]
        set offset [plusarg $arguments comp_offset_mv]
        set range [expr {min(abs(-16.0 * $step + $half - $offset), abs(15.0 * $step + $half - $offset))}]
        append body "| $name | [format [dict get $figures transistor_delay_ns] 3] | [format [dict get $figures model_delay_ns] 3]\
            | [format [dict get $figures range_mv] 3] | [format $range 3] | [format [dict get $figures range_sigma] 2] | $taps |\n"
    }
    if {[llength $notes] > 0} {
        append body "\n[join $notes "\n\n"]\n"
    }
    return $body
}

proc record::clock_high {folder} {
    set log [file join $folder delay.log]
    if {![regexp -line {^clock high (\S+)} [read_file $log] - high]} {
        error "$log has no clock high time"
    }
    return $high
}

proc record::missed_list {delays} {
    set found {}
    foreach line [split $delays "\n"] {
        if {[regexp {^(\S+) (\S+) missed} $line - overdrive direction]} {
            lappend found "$overdrive mV $direction"
        }
    }
    return [join $found ", "]
}

# model-stats: many dice per corner, one run each
proc record::stats {} {
    variable root
    variable corners
    variable dice
    variable die_seed
    variable noise_seed
    set build [file join $root build model_stats]
    set vvp [file join $build model_stats.vvp]

    # The quiet runs repeat the same dice without decision noise. The
    # simulator takes the first of repeated plusargs, so the override goes
    # ahead of the file's lines.
    set variants {noisy {} quiet {+noise_mv=0}}
    set commands {}
    foreach point [lrange [points] 0 2] {
        lassign $point name folder
        foreach {variant override} $variants {
            set run [file join $build $name $variant]
            file mkdir $run
            set command [list vvp -n $vvp {*}$override {*}[plusargs $folder] +dice=$dice +die_seed=$die_seed \
                +seed=$noise_seed +histogram=[file join $run histogram.dat] +codes=[file join $run codes.dat]]
            lappend commands [list [file join $run stats.log] $command]
        }
    }
    set failed [run_all $commands]
    if {[llength $failed] > 0} {
        error [join [lmap item $failed {join $item ": "}] "\n"]
    }

    set results [dict create]
    foreach corner $corners {
        foreach {variant override} $variants {
            set run [file join $build $corner $variant]
            set log [file join $run stats.log]
            set text [read_file $log]
            if {![regexp -line {^done$} $text]} {
                error "$log has no closing line"
            }
            set figures [figures $text]
            need $figures {dice comparators residual_mean_mv residual_sigma_mv residual_worst_mv beyond_1mv_pct
                beyond_2mv_pct outside_comparators outside_dice wrong_done unknown_codes drawn_sigma_mv worst_case} $log
            need $figures {applied_checks applied_mismatches} $log
            set settings {}
            foreach line [regexp -all -inline -line {^hysteresis .*$} $text] {
                set words [regexp -all -inline {\S+} $line]
                if {[llength $words] != 18} {
                    error "$log: bad line '$line'"
                }
                lappend settings [lrange $words 1 end]
            }
            if {[llength $settings] != 3} {
                error "$log has [llength $settings] hysteresis lines, not 3"
            }
            dict set figures hysteresis $settings
            dict set figures outside [regexp -all -inline -line {^outside .*$} $text]
            dict set figures histogram [columns [file join $run histogram.dat]]
            dict set figures codes [columns [file join $run codes.dat]]
            dict set results $corner $variant $figures
        }
    }

    set body "Run: `make model-stats`, which runs for each corner\
        `vvp -n build/model_stats/model_stats.vvp` with the corner's model.plusargs and\
        `+dice=$dice +die_seed=$die_seed +seed=$noise_seed +histogram=build/model_stats/CORNER/noisy/histogram.dat\
        +codes=build/model_stats/CORNER/noisy/codes.dat`, and once more with `+noise_mv=0` ahead of the plusargs\
        into build/model_stats/CORNER/quiet, [provenance].\
        Parameters from build/model_params (comparator from the extracted layout).\n\n"
    append body "Every die draws three offsets from a normal distribution with the corner's untrimmed sigma\
        and is calibrated through the model top, with the decision noise on and again with it off.\
        The model's systematic offset acts in both.\
        The residual is the decision input at the trip point with CAL low and no noise,\
        from the die's offset and the code it ended at. A comparator is outside the trim range\
        when the code that would centre its residual lies below 0 or above 31.\n\n"
    append body "| corner | noise | dice | drawn sigma (mV) | residual mean (mV) | residual sigma (mV) | worst (mV) | beyond 1 mV | beyond 2 mV | comparators outside range | dice outside range | wrong CAL_DONE |\n"
    append body "|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach corner $corners {
        foreach variant {noisy quiet} {
            set f [dict get $results $corner $variant]
            append body "| $corner | [expr {$variant eq "noisy" ? "on" : "off"}] | [dict get $f dice]\
                | [format [dict get $f drawn_sigma_mv] 3]\
                | [signed [dict get $f residual_mean_mv] 4] | [format [dict get $f residual_sigma_mv] 4]\
                | [format [dict get $f residual_worst_mv] 3]\
                | [format [dict get $f beyond_1mv_pct] 2] % ([dict get $f beyond_1mv])\
                | [format [dict get $f beyond_2mv_pct] 3] % ([dict get $f beyond_2mv])\
                | [dict get $f outside_comparators] | [dict get $f outside_dice] | [lindex [dict get $f wrong_done] 0] |\n"
        }
    }
    append body "\nHysteresis from the calibrated codes, noise on. At HYST = 1 to 3 the logic runs a comparator at its\
        code plus h below its trip point and minus h above it (h = 2, 4, 6 steps), clamped to 0 and 31, so the width is\
        the difference of the two applied codes times the model's step. A comparator is clamped when either code\
        reaches an end of the range, which narrows its width on one side. The first 100 dice of each run also check\
        that the model's trim outputs at HYST = 3, 40 edges after CAL_DONE, are the codes this rule gives.\n\n"
    append body "| corner | HYST | h (steps) | mean width (steps) | mean width (mV at the tap) | narrowest (steps) | comparators clamped | dice with one clamped | applied codes checked, wrong |\n"
    append body "|---|---|---|---|---|---|---|---|---|\n"
    foreach corner $corners {
        set f [dict get $results $corner noisy]
        foreach words [dict get $f hysteresis] {
            lassign $words setting - h - steps - mv - narrowest - - - clamped - percent - dice
            append body "| $corner | $setting | $h | [format $steps 3] | [format $mv 2] | $narrowest\
                | $clamped ([format $percent 3] %) | $dice | [dict get $f applied_checks], [dict get $f applied_mismatches] |\n"
        }
    }

    append body "\nWorst comparator of each corner, noise on:\n\n"
    foreach corner $corners {
        append body "- $corner: [dict get $results $corner noisy worst_case]\n"
    }
    foreach corner $corners {
        set outside [dict get $results $corner noisy outside]
        if {[llength $outside] > 0} {
            append body "\nComparators outside the trim range at $corner:\n\n"
            foreach line $outside {
                append body "- `$line`\n"
            }
        }
    }

    # histogram, 0.1 mV bins from the 0.05 mV ones
    append body "\nResidual histogram with the noise on, comparators per 0.1 mV bin (all three comparators of every die):\n\n"
    append body "| bin (mV) | [join $corners " | "] |\n|---|---|---|---|\n"
    set order [dict create]
    set merged [dict create]
    foreach corner $corners {
        foreach row [dict get $results $corner noisy histogram] {
            lassign $row low high count
            if {$low eq "-inf"} {
                set key "below $high"
                set position -1e9
            } elseif {$high eq "inf"} {
                set key "above $low"
                set position 1e9
            } else {
                set position [expr {0.1 * floor(($low + 1e-9) / 0.1)}]
                set key [::format "%+.1f to %+.1f" $position [expr {$position + 0.1}]]
            }
            dict set order $key $position
            dict incr merged "$key,$corner" $count
        }
    }
    foreach {key position} [lsort -real -stride 2 -index 1 $order] {
        set counts [lmap corner $corners {expr {[dict exists $merged "$key,$corner"] ? [dict get $merged "$key,$corner"] : 0}}]
        if {[tcl::mathop::+ {*}$counts] > 0} {
            append body "| $key | [join $counts " | "] |\n"
        }
    }

    append body "\nFinal codes, comparators per code (the three comparators added), with the noise on and off:\n\n"
    append body "| code | [join $corners " | "] | [join [lmap corner $corners {string cat $corner ", quiet"}] " | "] |\n"
    append body "|---|---|---|---|---|---|---|\n"
    for {set code 0} {$code < 32} {incr code} {
        set counts {}
        foreach variant {noisy quiet} {
            foreach corner $corners {
                set row [lindex [dict get $results $corner $variant codes] $code]
                lappend counts [expr {[lindex $row 1] + [lindex $row 2] + [lindex $row 3]}]
            }
        }
        if {[tcl::mathop::+ {*}$counts] > 0} {
            append body "| $code | [join $counts " | "] |\n"
        }
    }
    return $body
}

# Rows of a table file, header dropped
proc record::columns {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set rows {}
    foreach line [lrange [split [string trim [read_file $path]] "\n"] 1 end] {
        lappend rows [regexp -all -inline {\S+} $line]
    }
    return $rows
}

# model-trip: every point of model-params, one run each
proc record::trip {} {
    variable root
    variable repeats
    set build [file join $root build model_trip]
    set vvp [file join $build model_trip.vvp]
    set commands {}
    set conditions [dict create]
    foreach point [points] {
        lassign $point name folder
        dict set conditions $name [conditions $folder]
        foreach setting {0 3} {
            set command [list vvp -n $vvp {*}[plusargs $folder] +point=$name +repeats=$repeats +hyst=$setting \
                +table=[file join $build ${name}_hyst$setting.dat]]
            lappend commands [list [file join $build ${name}_hyst$setting.log] $command]
        }
    }
    set failed [run_all $commands]
    if {[llength $failed] > 0} {
        error [join [lmap item $failed {join $item ": "}] "\n"]
    }
    set body "Run: `make model-trip`, which runs for each point of model-params and for HYST = 0 and 3\
        `vvp -n build/model_trip/model_trip.vvp` with the point's model.plusargs and\
        `+point=POINT +repeats=$repeats +hyst=HYST +table=build/model_trip/POINT_hystHYST.dat`, [provenance].\n\n"
    append body "The model is calibrated once per point with no die offset, so only the fitted\
        systematic offset and the decision noise act. VBAT is then parked 3 % of the threshold\
        away on the side where the ABOVE bit must be settled, held for 60 clock periods, and ramped\
        through the threshold. The trip point is VBAT at the first change of that threshold's ABOVE bit\
        during the ramp, which stops there. A ramp that gets 5 % past the threshold without a change,\
        or an ABOVE bit on the wrong side before the ramp, is a miss.\
        Each case runs $repeats times and the table gives the mean error with the smallest and largest,\
        in % of the nominal threshold (2.7, 3.3, 4.2 V). At HYST = 3 the design trip points are\
        +0.68 % rising and -0.68 % falling (6 steps of 0.113 %), which the errors include.\n\n"
    foreach setting {0 3} {
        append body "### HYST = $setting\n\n"
        append body [trip_setting $build $setting $conditions]
    }
    return $body
}

proc record::trip_setting {build setting conditions} {
    variable repeats

    set summary [dict create]
    set ranges [dict create]
    set statics [dict create]
    set misses 0
    set low 1e9
    set high -1e9
    foreach point [points] {
        set name [lindex $point 0]
        set log [file join $build ${name}_hyst$setting.log]
        set text [read_file $log]
        if {![regexp -line {^done$} $text]} {
            error "$log has no closing line"
        }
        set figures [figures $text]
        need $figures {misses static_trip1_v static_trip2_v static_trip3_v} $log
        incr misses [dict get $figures misses]
        dict set statics $name [lmap k {1 2 3} {dict get $figures static_trip${k}_v}]
        foreach line [regexp -all -inline -line {^trip .*$} $text] {
            set words [regexp -all -inline {\S+} $line]
            lassign $words - - threshold rate direction - trips - of
            if {$trips > 0} {
                lassign [lrange $words 10 end] - minimum - mean - maximum
                dict set summary $name $threshold $direction $rate [list $trips $of $minimum $mean $maximum]
                set low [expr {min($low, $minimum)}]
                set high [expr {max($high, $maximum)}]
                if {![dict exists $ranges $rate]} {
                    dict set ranges $rate [list $minimum $maximum]
                }
                lassign [dict get $ranges $rate] bottom top
                dict set ranges $rate [list [expr {min($bottom, $minimum)}] [expr {max($top, $maximum)}]]
            } else {
                dict set summary $name $threshold $direction $rate [list 0 $of]
            }
        }
    }

    set body "Errors range from [signed $low 3] % to [signed $high 3] %, with $misses misses.\
        By ramp rate over every point, threshold and direction:\n\n"
    append body "| ramp (%/us) | smallest error (%) | largest error (%) |\n|---|---|---|\n"
    foreach rate {0.6 6.0 60.0} {
        if {[dict exists $ranges $rate]} {
            lassign [dict get $ranges $rate] bottom top
            append body "| $rate | [signed $bottom 3] | [signed $top 3] |\n"
        } else {
            append body "| $rate | miss | miss |\n"
        }
    }
    append body "\n"
    append body "| point | temp (C) | VDD (V) | threshold (V) | ramp | 0.6 %/us | 6 %/us | 60 %/us |\n"
    append body "|---|---|---|---|---|---|---|---|\n"
    foreach point [points] {
        set name [lindex $point 0]
        lassign [dict get $conditions $name] temp vdd
        foreach threshold {2.7 3.3 4.2} {
            foreach direction {rise fall} {
                set cells {}
                foreach rate {0.6 6.0 60.0} {
                    set item [dict get $summary $name $threshold $direction $rate]
                    if {[lindex $item 0] == 0} {
                        lappend cells "miss"
                    } else {
                        lassign $item trips of minimum mean maximum
                        set cell "[signed $mean 3] ([signed $minimum 3] to [signed $maximum 3])"
                        if {$trips != $of} {
                            append cell ", $trips of $of"
                        }
                        lappend cells $cell
                    }
                }
                append body "| $name | [format $temp 0] | [format $vdd 2] | $threshold | $direction | [join $cells " | "] |\n"
            }
        }
    }
    append body "\nStatic trip points after the calibration, at the code found (VBAT at which the decision input is zero without noise):\n\n"
    append body "| point | 2.7 V | 3.3 V | 4.2 V |\n|---|---|---|---|\n"
    foreach point [points] {
        set name [lindex $point 0]
        set cells [lmap value [dict get $statics $name] nominal {2.7 3.3 4.2} {
            ::format "%.4f V (%+.3f %%)" $value [expr {100.0 * ($value / $nominal - 1.0)}]}]
        append body "| $name | [join $cells " | "] |\n"
    }
    return $body
}

# model-sweep: tt, 0 to 5.5 V and back
proc record::sweep {} {
    variable root
    variable params
    variable sweep_rate_v_us
    variable noise_seed
    variable ripple_pct
    variable ripple_ns
    variable ripple_seed
    set build [file join $root build model_sweep]
    set vvp [file join $build model_sweep.vvp]
    set folder [file join $params spec model tt]
    set commands {}
    foreach setting {0 1 2 3} {
        lappend commands [list [file join $build sweep_hyst$setting.log] \
            [list vvp -n $vvp {*}[plusargs $folder] +seed=$noise_seed +rate_v_us=$sweep_rate_v_us +hyst=$setting \
                +ripple_pct=$ripple_pct +ripple_ns=$ripple_ns +ripple_seed=$ripple_seed \
                +changes=[file join $build changes_hyst$setting.dat]]]
    }
    set failed [run_all $commands]
    if {[llength $failed] > 0} {
        error [join [lmap item $failed {join $item ": "}] "\n"]
    }

    set body "Run: `make model-sweep`, which runs `vvp -n build/model_sweep/model_sweep.vvp` with the\
        model.plusargs of tt and `+seed=$noise_seed +rate_v_us=$sweep_rate_v_us +hyst=HYST +ripple_pct=$ripple_pct\
        +ripple_ns=$ripple_ns +ripple_seed=$ripple_seed +changes=build/model_sweep/changes_hystHYST.dat` for HYST = 0 to 3,\
        [provenance].\n\n"
    append body "The model is calibrated with VBAT at 0 V. Under CAL the comparator inputs are shorted to VREF\
        and the model ignores the taps, so this calibration is the same as at any other VBAT.\
        VBAT then ramps to 5.5 V and back to 0 at $sweep_rate_v_us V/us\
        ([format [expr {5.5 / $sweep_rate_v_us}] 0] us each way), with no die offset. On top of the ramp\
        VBAT carries a ripple that stands in for the converter's input current steps: a uniform draw\
        within plus and minus $ripple_pct % of the ramp's level, new every $ripple_ns ns, from a fixed seed.\
        $ripple_pct % is a quarter of the width at HYST = 3. The taps filter the ripple with their lag of\
        about 35 ns.\n\n"
    append body "| HYST | start at 0 V | at 5.5 V | back at 0 V | changes | skipped a ratio | to a state not one-hot | periods not one-hot | ratios seen |\n"
    append body "|---|---|---|---|---|---|---|---|---|\n"
    set rows {}
    foreach setting {0 1 2 3} {
        set log [file join $build sweep_hyst$setting.log]
        set text [read_file $log]
        if {![regexp -line {^done$} $text]} {
            error "$log has no closing line"
        }
        set figures [figures $text]
        need $figures {start top end changes skips not_onehot_changes not_onehot_samples ratios_seen} $log
        append body "| $setting | [dict get $figures start] | [dict get $figures top] | [dict get $figures end]\
            | [dict get $figures changes] | [dict get $figures skips] | [dict get $figures not_onehot_changes]\
            | [dict get $figures not_onehot_samples] | [dict get $figures ratios_seen] |\n"
        foreach line [regexp -all -inline -line {^threshold .*$} $text] {
            lappend rows [list $setting {*}[regexp -all -inline {\S+} $line]]
        }
        columns [file join $build changes_hyst$setting.dat]
    }
    append body "\nChanges across each threshold, with the ramp's level (without the ripple) at the first and the\
        last change. Without hysteresis the ripple and the noise make the outputs toggle while the tap is near\
        the threshold, so these bound the band in which they did.\n\n"
    append body "| HYST | threshold | ramp | changes | first at (V) | last at (V) | band (% of threshold) |\n|---|---|---|---|---|---|---|\n"
    foreach row $rows {
        lassign $row setting - k direction - count - first - last
        set nominal [lindex {0 2.7 3.3 4.2} $k]
        if {$count > 0} {
            append body "| $setting | $nominal V | $direction | $count | [format $first 4] | [format $last 4]\
                | [signed [expr {100.0 * ($first / $nominal - 1.0)}] 3] to [signed [expr {100.0 * ($last / $nominal - 1.0)}] 3] |\n"
        } else {
            append body "| $setting | $nominal V | $direction | 0 | | | |\n"
        }
    }
    append body "\nEvery change at HYST = 3, with the ramp's level at the moment the outputs changed:\n\n"
    append body "| time (ns) | level (V) | ramp | from | to | one-hot |\n|---|---|---|---|---|---|\n"
    foreach row [columns [file join $build changes_hyst3.dat]] {
        lassign $row time level ramp from to onehot
        append body "| $time | $level | $ramp | $from | $to | [expr {$onehot ? "yes" : "no"}] |\n"
    }
    return $body
}

proc record::main {name} {
    variable titles
    if {![dict exists $titles $name]} {
        error "no record target '$name'"
    }
    set command "make model-$name"
    if {[catch {record::$name} body]} {
        set message $body
        if {[catch {failure $name $command $message} written]} {
            puts stderr "model_record.tcl: could not write the failure to the document: $written"
        }
        puts stderr "model_record.tcl: $name failed: $message"
        exit 1
    }
    section $name $body
    puts "model_record.tcl: wrote the $name section of doc/model.md"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/model_record.tcl params|stats|trip|sweep"
        exit 1
    }
    record::main [lindex $argv 0]
}
