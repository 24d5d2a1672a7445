# Waveform tables written by ngspice's wrdata (wr_singlescale, wr_vecnames)

namespace eval wave {}

# read
# Every problem with the file is an error, because a check that cannot read
# its waveform must fail rather than count nothing.
proc wave::read {path} {
    if {![file readable $path]} {
        error "waveform file $path is missing"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
    if {[llength $lines] < 3} {
        error "waveform file $path has fewer than two rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "waveform file $path has no header starting with time"
    }
    set width [llength $names]
    set columns [lrepeat $width {}]

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set row 1
    set last ""
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "waveform file $path row $row has [llength $values] values, expected $width"
        }
        foreach value $values {
            if {![regexp $number $value]} {
                error "waveform file $path row $row holds '$value', not a number"
            }
        }
        set time [lindex $values 0]
        if {$last ne "" && $time < $last} {
            error "waveform file $path row $row goes back in time"
        }
        set last $time
        for {set i 0} {$i < $width} {incr i} {
            lset columns $i end+1 [lindex $values $i]
        }
        incr row
    }

    set data [dict create]
    foreach name $names column $columns {
        dict set data $name $column
    }
    return $data
}

proc wave::column {data name} {
    if {![dict exists $data $name]} {
        error "waveform has no column $name"
    }
    return [dict get $data $name]
}

# last row at or before a time
proc wave::index {times time} {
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
    return $low
}

# value at a time, linear between rows
proc wave::at {data name time} {
    set times [wave::column $data time]
    set values [wave::column $data $name]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the waveform"
    }
    set low [wave::index $times $time]
    set high [expr {min($low + 1, [llength $times] - 1)}]
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# crossings of a level, rise or fall, after a start time
proc wave::crossings {data name level edge {start -1e99}} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not $edge"
    }
    set times [wave::column $data time]
    set values [wave::column $data $name]
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previous < $level && $value >= $level}]
        set down [expr {$previous > $level && $value <= $level}]
        if {($edge eq "rise" && $up) || ($edge eq "fall" && $down)} {
            set crossing [expr {$previous_time + ($level - $previous) \
                * ($time - $previous_time) / ($value - $previous)}]
            if {$crossing >= $start} {
                lappend found $crossing
            }
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# largest minus smallest value over a window
proc wave::span {data name from to} {
    set times [wave::column $data time]
    set values [wave::column $data $name]
    set low [wave::at $data $name $from]
    set high $low
    set first [expr {[wave::index $times $from] + 1}]
    set last [wave::index $times $to]
    foreach value [lrange $values $first $last] {
        if {$value < $low} { set low $value }
        if {$value > $high} { set high $value }
    }
    set end [wave::at $data $name $to]
    if {$end < $low} { set low $end }
    if {$end > $high} { set high $end }
    return [expr {$high - $low}]
}
