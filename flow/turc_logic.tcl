# Stock ORFS run of turc_logic on sky130hd, with its slack, violations and size
# Usage: tclsh flow/turc_logic.tcl ?work folder, default build/flow?

package require json

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_metrics {path} {
    if {![file exists $path]} {
        fail "no report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} metrics]} {
        fail "cannot parse $path"
    }
    return $metrics
}

# A figure must be present and a number of its kind, or the run fails
proc metric {metrics key path {kind double}} {
    if {![dict exists $metrics $key]} {
        fail "no $key in $path"
    }
    set value [dict get $metrics $key]
    if {![string is $kind -strict $value]} {
        fail "$key in $path is '$value', not $kind"
    }
    return $value
}

# Paths
set root [pwd]
if {![file exists [file join $root rtl turc_logic.sv]]} {
    fail "start from the project root"
}
if {![info exists env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set"
}
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
if {$argc > 1} {
    fail "usage: tclsh flow/turc_logic.tcl ?work folder?"
}
set work [file normalize [expr {$argc == 1 ? [lindex $argv 0] : [file join $root build flow]}]]
set logs [file join $work logs sky130hd turc_logic base]

# Flow
# A fresh folder every run, so a report left by an earlier run is never read.
# Yosys runs abc under TMPDIR, which hangs when that path is long.
file delete -force $work
file mkdir $work
set env(TMPDIR) /tmp
set command [list make -C $env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work NUM_CORES=2 finish]
if {[catch {exec {*}$command >& [file join $work flow.log]}]} {
    fail "ORFS failed, see [file join $work flow.log]"
}

# Timing of the routed design
# The final report times both corners on the extracted parasitics, so each
# worst slack is already the worse of slow and fast.
set path [file join $logs 6_report.json]
set final [read_metrics $path]
set setup [metric $final finish__timing__setup__ws $path]
set hold [metric $final finish__timing__hold__ws $path]

# Size of the routed design, fill and tap cells included
set cells [metric $final finish__design__instance__count $path integer]
set area [metric $final finish__design__instance__area $path]

# Violations
set violations 0
foreach key {
    finish__timing__drv__max_slew
    finish__timing__drv__max_cap
    finish__timing__drv__max_fanout
} {
    incr violations [metric $final $key $path integer]
}
# A key that a later step writes again appears twice in the routing report.
# The parser keeps the last value, which is the state of the routed design.
set path [file join $logs 5_2_route.json]
set route [read_metrics $path]
foreach key {
    detailedroute__route__drc_errors
    detailedroute__antenna__violating__nets
} {
    incr violations [metric $route $key $path integer]
}

puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "violations = $violations"
puts "cells = $cells"
puts "area_um2 = $area"
