# Drawing procedures shared by the layout scripts
# Coordinates are in um and rounded to Magic's 5 nm internal grid. A script
# runs from the project root and writes its cell into build/layout.

drc off
snap internal
file mkdir build/layout
cd build/layout

proc internal {um} { expr {int(round($um * 200.0))} }

proc start_cell {name} {
    cellname rename (UNNAMED) $name
}

proc finish_cell {name} {
    save $name
    writeall force
    quit -noprompt
}

# paint and wires
proc rect {layer x1 y1 x2 y2} {
    box [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

array set wirewidth {m1 0.2 m2 0.28 m3 0.4 m4 0.4 m5 1.6}

proc wire {layer x1 y1 x2 y2 {width {}}} {
    global wirewidth
    if {$width eq {}} { set width $wirewidth($layer) }
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# vias
# via1 takes its metal1 pad along the strip (v) or across it (h)
proc via1 {x y {direction v}} {
    if {$direction eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.215}] [expr {$x + 0.13}] [expr {$y + 0.215}]
    } else {
        rect m1 [expr {$x - 0.215}] [expr {$y - 0.13}] [expr {$x + 0.215}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via4 {x y} {
    rect m4 [expr {$x - 0.69}] [expr {$y - 0.69}] [expr {$x + 0.69}] [expr {$y + 0.69}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# vias from metal low up to metal high at one point
proc tower {x y low high} {
    for {set metal $low} {$metal < $high} {incr metal} {
        if {$metal == 1} { via1 $x $y } else { via$metal $x $y }
    }
}

proc stack {x y {direction v}} {
    via1 $x $y $direction
    via2 $x $y
}

# A port of the cell, labelled on a small square of its layer
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# A net name inside the cell, not a port
proc netlabel {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}

# devices
# A MOS is placed by its centre x and the centre line of its bottom guard
# bar, which carries metal1 for the body rail. Its terminals are kept in dev.
proc mos {name type w l x yb args} {
    global dev
    set halfw [expr {$l / 2.0 + 0.715}]
    if {[string match p* $type]} { set edge 0.83 } else { set edge 0.785 }
    set yc [expr {$yb + $w / 2.0 + $edge}]
    set corner [list [internal [expr {$x - $halfw}]] [internal $yb]]
    box {*}$corner {*}$corner
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 viagb 100 {*}$args
    set strip [expr {$l / 2.0 + 0.145}]
    set dev($name,left) [expr {$x - $strip}]
    set dev($name,right) [expr {$x + $strip}]
    set dev($name,x) $x
    set dev($name,bottom) [expr {$yc - $w / 2.0}]
    set dev($name,top) [expr {$yc + $w / 2.0}]
    set dev($name,gatetop) [expr {$yc + $w / 2.0 + 0.32}]
    set dev($name,gatebottom) [expr {$yc - $w / 2.0 - 0.32}]
    set dev($name,halfw) $halfw
    set dev($name,ring) [expr {$yc + $w / 2.0 + $edge}]

    # The generator's gate pads are under the metal1 minimum area alone.
    foreach side {top bottom} {
        set yg $dev($name,gate$side)
        rect m1 [expr {$x - 0.215}] [expr {$yg - 0.13}] [expr {$x + 0.215}] [expr {$yg + 0.13}]
    }
}

# A res_high_po unit standing along y, placed by its centre, with its
# terminal pads in dev
proc res {name type l x yc} {
    global dev
    set w [expr {[string map {p .} $type] + 0.0}]
    set corner [list [internal [expr {$x - $w / 2.0}]] [internal [expr {$yc - $l / 2.0 - 2.08}]]]
    box {*}$corner {*}$corner
    magic::gencell sky130::sky130_fd_pr__res_high_po_$type $name l $l guard 0
    set dev($name,x) $x
    set dev($name,top) [expr {$yc + $l / 2.0 + 0.995}]
    set dev($name,bottom) [expr {$yc - $l / 2.0 - 0.995}]
}

# A res_high_po_0p35 lying along x, its lower left corner at x0 y0
proc lying_res {name l x0 y0} {
    set corner [list [internal $x0] [internal $y0]]
    box {*}$corner {*}$corner
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l guard 0
    select cell $name
    rotate 90
    select clear
}

# A row of MOS left to right with the given gap between guard rings,
# centred on x0. Each entry is {name type w l ?generator options?}.
proc row {devices gap x0 yb} {
    set total [expr {-$gap}]
    foreach device $devices { set total [expr {$total + [lindex $device 3] + 1.43 + $gap}] }
    set x [expr {$x0 - $total / 2.0}]
    foreach device $devices {
        lassign $device name type w l
        set halfw [expr {$l / 2.0 + 0.715}]
        mos $name $type $w $l [expr {$x + $halfw}] $yb {*}[lrange $device 4 end]
        set x [expr {$x + 2 * $halfw + $gap}]
    }
}

# x midway between the guard rings of two neighbours
proc gapx {a b} {
    global dev
    expr {($dev($a,x) + $dev($a,halfw) + $dev($b,x) - $dev($b,halfw)) / 2.0}
}

proc gatevia {name side {vias stack}} {
    global dev
    $vias $dev($name,x) $dev($name,gate$side) h
}

# An NMOS on the VSS rail and a PMOS on the VDD rail with one gate, their
# strips taken out 0.9 um either side of the column to a rail or to a via
# stack. Each stack is kept in point for channel.
proc column {name c nw pw gate strips yp {types {nfet_01v8 pfet_01v8 0.15 0.15}}} {
    global dev point
    lassign $types ntype ptype nl pl
    mos ${name}n $ntype $nw $nl $c 0
    mos ${name}p $ptype $pw $pl $c $yp
    lassign $strips nleft nright pleft pright
    foreach {device strip net ys rail} [list n left $nleft 0.995 0 n right $nright 0.995 0 \
            p left $pleft [expr {$yp + 1.25}] $yp p right $pright [expr {$yp + 1.25}] $yp] {
        set xs [expr {$strip eq "left" ? $c - 0.9 : $c + 0.9}]
        wire m1 $dev(${name}$device,$strip) $ys $xs $ys
        if {$net eq "rail"} {
            wire m1 $xs $ys $xs $rail
        } else {
            stack $xs $ys
            lappend point($net) [list $xs $ys]
        }
    }
    gatevia ${name}n top
    gatevia ${name}p bottom
    lappend point($gate) [list $c $dev(${name}n,gatetop)] [list $c $dev(${name}p,gatebottom)]
}

# Metal2 tracks from y0 up, one a group of nets, each net joined to its
# points by metal3. Returns the ends of each net's track as {xleft xright y}.
proc channel {groups y0 {pitch 0.5}} {
    global point
    set t 0
    set track {}
    foreach group $groups {
        set yt [expr {$y0 + $pitch * $t}]
        foreach net $group {
            set xs {}
            foreach spot $point($net) {
                lassign $spot xp ypoint
                wire m3 $xp $ypoint $xp $yt
                lappend xs $xp
            }
            foreach xp [lsort -unique -real $xs] { via2 $xp $yt }
            set xleft [tcl::mathfunc::min {*}$xs]
            set xright [tcl::mathfunc::max {*}$xs]
            wire m2 $xleft $yt $xright $yt
            lappend track $net [list $xleft $xright $yt]
        }
        incr t
    }
    return $track
}
