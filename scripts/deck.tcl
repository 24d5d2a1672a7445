# Bench decks assembled for the sign-off's command benches
#
# A command bench gets the corner's models in $SIGNOFF_HEADER and the cells
# under test in $SIGNOFF_NETLIST (schematic or extracted). deck::write puts a
# bench deck behind them, the way the sign-off does for a plain deck: its .lib
# lines and its copies of those cells are dropped, the header's parameters
# stand, and the bench's own include files are read in place.

namespace eval deck {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# a variable that the sign-off sets for a command bench
proc deck::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc deck::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# subcircuit names defined in a netlist
proc deck::defined {netlist} {
    set names {}
    foreach {all name} [regexp -all -inline -nocase -line {^\.subckt\s+(\S+)} [deck::read_file $netlist]] {
        lappend names [string tolower $name]
    }
    return $names
}

# The bench deck's lines, with the bench's include files read in place.
# Circuits that the netlist defines are dropped, the others are included
# from circuits/ by their full path.
proc deck::body {path defined} {
    variable root
    set folder [file dirname $path]
    set out {}
    foreach line [split [deck::read_file $path] "\n"] {
        if {[regexp -nocase {^\.lib\s} $line]} {
            continue
        }
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> file]} {
            set full [file normalize [file join $folder $file]]
            set cell [file rootname [file tail $full]]
            if {[file dirname $full] eq [file join $root circuits]} {
                if {[string tolower $cell] in $defined} {
                    continue
                }
                set line ".include $full"
            } elseif {[file dirname $full] eq [file join $root benches]} {
                lappend out "* $file"
                lappend out {*}[deck::body $full $defined]
                continue
            } elseif {[file exists $full]} {
                set line ".include $full"
            }
        }
        lappend out [string map [list {$ROOT} $root] $line]
    }
    return $out
}

# Writes the deck: title, header (its .temp replaced when temp is given),
# netlist, then the bench's body without the parameters that the header sets.
# settings is a dict of parameter values and marker lines to replace.
proc deck::write {path bench header netlist temp {settings {}}} {
    set lines [split [deck::read_file $bench] "\n"]
    set out [list [lindex $lines 0]]

    set temp_seen 0
    set given {}
    foreach line [split [deck::read_file $header] "\n"] {
        if {[regexp -nocase {^\.temp\s} $line]} {
            set temp_seen 1
            if {$temp ne ""} {
                set line ".temp $temp"
            }
        }
        if {[regexp -nocase {^\.param\s+(\w+)\s*=} $line -> name]} {
            lappend given [string tolower $name]
        }
        lappend out $line
    }
    if {!$temp_seen} {
        error "no .temp line in $header"
    }
    lappend out ".include $netlist"

    set body [deck::body $bench [deck::defined $netlist]]
    foreach line [lrange $body 1 end] {
        if {[regexp -nocase {^\.param\s+(\w+)\s*=} $line -> name]} {
            if {[string tolower $name] in $given} {
                continue
            }
            if {[dict exists $settings $name]} {
                set line ".param $name=[dict get $settings $name]"
            }
        }
        if {[dict exists $settings $line]} {
            lappend out {*}[dict get $settings $line]
            continue
        }
        lappend out $line
    }

    set channel [open $path w]
    puts $channel [join $out "\n"]
    close $channel
}

# name = value lines of an ngspice log or a script's output
proc deck::figures {text} {
    set figures {}
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# runs in the deck's folder, where its waveform tables are written
proc deck::run {path} {
    set log "[file rootname $path].log"
    set here [pwd]
    cd [file dirname $path]
    set failed [catch {exec ngspice -b $path > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $path: $message"
    }
    return $log
}

# Kit MOS devices of model whose gate is on net of subcircuit top, searched
# down the hierarchy. Each is returned as its ngspice path below an instance
# of top, for example xpreamp.xmainp1.msky130_fd_pr__nfet_01v8_lvt.
proc deck::gate_devices {netlist top net model} {
    set text [string map [list "\n+" " "] [deck::read_file $netlist]]
    set cells {}
    set name ""
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name ports]} {
            set name [string tolower $name]
            set ports [lsearch -all -inline -not -regexp $ports {=}]
            dict set cells $name [dict create ports [string tolower $ports] lines {}]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set name ""
        } elseif {$name ne "" && [regexp -nocase {^x} $line]} {
            dict with cells $name { lappend lines [string tolower $line] }
        }
    }
    set top [string tolower $top]
    if {![dict exists $cells $top]} {
        error "$netlist has no subcircuit $top"
    }
    return [deck::walk $cells $top [string tolower $net] [string tolower $model] ""]
}

proc deck::walk {cells cell net model prefix} {
    set found {}
    foreach line [dict get $cells $cell lines] {
        set words [lsearch -all -inline -not -regexp [split [regsub -all {\s+} $line " "] " "] {=}]
        set instance [lindex $words 0]
        set master [lindex $words end]
        set nodes [lrange $words 1 end-1]
        if {$master eq $model} {
            if {[lindex $nodes 1] eq $net} {
                lappend found "$prefix$instance.m$model"
            }
        } elseif {[dict exists $cells $master]} {
            foreach node $nodes port [dict get $cells $master ports] {
                if {$node eq $net} {
                    lappend found {*}[deck::walk $cells $master $port $model "$prefix$instance."]
                }
            }
        }
    }
    return $found
}
