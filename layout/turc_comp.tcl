# turc_comp layout: kit device generators wired with straight metal
# Coordinates are in um. Magic's internal grid is 5 nm, so every value is
# rounded to it. Run from the project root (make layout).

drc off
snap internal
file mkdir build/layout
cd build/layout
cellname rename (UNNAMED) turc_comp

# primitives
proc g {v} { expr {int(round($v * 200.0))} }

# Every block is drawn flat into the top cell at the origin set here.
set origin {0 0}

proc rect {layer x1 y1 x2 y2} {
    global origin
    lassign $origin ox oy
    box [g [expr {min($x1, $x2) + $ox}]] [g [expr {min($y1, $y2) + $oy}]] \
        [g [expr {max($x1, $x2) + $ox}]] [g [expr {max($y1, $y2) + $oy}]]
    paint $layer
}

array set wirewidth {m1 0.2 m2 0.28 m3 0.4}

proc wire {layer x1 y1 x2 y2 {width {}}} {
    global wirewidth
    if {$width eq {}} { set width $wirewidth($layer) }
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# via1 with its metal1 pad along the strip (v) or across it (h)
proc via1 {x y {dir v}} {
    if {$dir eq "v"} {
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

proc stack {x y {dir v}} {
    via1 $x $y $dir
    via2 $x $y
}

# A block's port is kept in term for the wiring between blocks. It is
# labelled only where the top cell names it in ports, which maps a block
# port to a port of the top cell.
proc pin {block name layer x y} {
    global origin term ports
    lassign $origin ox oy
    set term($block,$name) [list [expr {$x + $ox}] [expr {$y + $oy}]]
    if {[info exists ports($block,$name)]} {
        rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        label $ports($block,$name) c $layer
        port make
    }
}

# devices
# A MOS is placed by its centre x and the centre line of its bottom guard
# bar, which carries metal1 for the body rail. Its terminals are kept in dev.
proc mos {name type w l x yb} {
    global dev
    set halfw [expr {$l / 2.0 + 0.715}]
    if {[string match p* $type]} { set edge 0.83 } else { set edge 0.785 }
    set yc [expr {$yb + $w / 2.0 + $edge}]
    global origin
    lassign $origin ox oy
    set ll [list [g [expr {$x - $halfw + $ox}]] [g [expr {$yb + $oy}]]]
    box {*}$ll {*}$ll
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 viagb 100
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

# A row of MOS left to right with the given gap between guard rings,
# centred on x0. Each entry is {name type w l}.
proc row {devices gap x0 yb} {
    set total [expr {-$gap}]
    foreach d $devices { set total [expr {$total + [lindex $d 3] + 1.43 + $gap}] }
    set x [expr {$x0 - $total / 2.0}]
    foreach d $devices {
        lassign $d name type w l
        set halfw [expr {$l / 2.0 + 0.715}]
        mos $name $type $w $l [expr {$x + $halfw}] $yb
        set x [expr {$x + 2 * $halfw + $gap}]
    }
}

proc gapx {a b} {
    global dev
    expr {($dev($a,x) + $dev($a,halfw) + $dev($b,x) - $dev($b,halfw)) / 2.0}
}

proc gatevia {name side {vias stack}} {
    global dev
    $vias $dev($name,x) $dev($name,gate$side) h
}


# latch
# StrongARM, mirror-symmetric about x = 0. The NMOS row sits on the VSS rail
# at y = 0, the PMOS row on the VDD rail at y = 8.2, and the channel between
# them carries OUTN, OUTP and the inner nodes.
proc latch {x y} {
    global dev origin
    set origin [list $x $y]
    set gap 1.0
    row {{crossnn nfet_01v8 2 0.3} {inp nfet_01v8 4 0.5} {tail nfet_01v8 4 0.15}
         {inn nfet_01v8 4 0.5} {crossnp nfet_01v8 2 0.3}} $gap 0 0
    set yp 8.2
    row {{resetxn pfet_01v8 1 0.15} {resetn pfet_01v8 1 0.15} {crosspn pfet_01v8 3 0.3}
         {crosspp pfet_01v8 3 0.3} {resetp pfet_01v8 1 0.15} {resetxp pfet_01v8 1 0.15}} $gap 0 $yp

    # rails and well
    set xl [expr {$dev(resetxn,x) - $dev(resetxn,halfw)}]
    set xr [expr {$dev(resetxp,x) + $dev(resetxp,halfw)}]
    wire m1 $xl 0 $xr 0 0.23
    wire m1 $xl $yp $xr $yp 0.23
    rect nwell [expr {$xl - 0.27}] [expr {$yp - 0.27}] [expr {$xr + 0.27}] [expr {$dev(crosspn,ring) + 0.27}]

    # inner nodes, crossed pair source to input pair drain
    wire m1 $dev(crossnn,right) 1.5 $dev(inp,left) 1.5
    wire m1 $dev(inn,right) 1.5 $dev(crossnp,left) 1.5

    # tail
    foreach t {inp,right tail,left inn,left} { via1 $dev($t) 3.5 }
    wire m2 $dev(inp,right) 3.5 $dev(inn,left) 3.5
    set xs [gapx tail inn]
    wire m1 $dev(tail,right) 1.5 $xs 1.5
    wire m1 $xs 1.5 $xs 0

    # VDD sources
    foreach {a b} {resetxn resetn crosspn crosspp resetp resetxp} {
        set xs [gapx $a $b]
        wire m1 $dev($a,right) 9.5 $dev($b,left) 9.5
        wire m1 $xs 9.5 $xs $yp
    }

    # outputs, each crossed pair drain with the reset switch beside it
        wire m1 $dev(resetn,right) 9.5 $dev(crosspn,left) 9.5
    wire m1 $dev(crosspp,right) 9.5 $dev(resetp,left) 9.5
    foreach {side drain reset cross nfar ngate pgate y} {
        n crossnn resetn crosspn -1 crossnp crosspp 6.2
        p crossnp resetp crosspp 1 crossnn crosspn 6.8} {
        set xout [expr {$dev($drain,x) + $nfar * ($dev($drain,halfw) + 0.5)}]
        set strip [expr {$nfar < 0 ? $dev($drain,left) : $dev($drain,right)}]
        via1 $strip 2.0
        wire m2 $strip 2.0 $xout 2.0
        via2 $xout 2.0
        wire m3 $xout 2.0 $xout $y
        via2 $xout $y
        set xbar [expr {$nfar < 0 ? [gapx $reset $cross] : [gapx $cross $reset]}]
        stack $xbar 9.5
        wire m3 $xbar 9.5 $xbar $y
        via2 $xbar $y
        gatevia $ngate top
        wire m3 $dev($ngate,x) $dev($ngate,gatetop) $dev($ngate,x) $y
        via2 $dev($ngate,x) $y
        gatevia $pgate bottom
        wire m3 $dev($pgate,x) $dev($pgate,gatebottom) $dev($pgate,x) $y
        via2 $dev($pgate,x) $y
        set xend [expr {$nfar * 8.0}]
        wire m2 [expr {-$xout}] $y $xend $y
        pin latch OUT[string toupper $side] m2 $xend $y
    }

    # inner nodes up to the precharge switches
    set yx 7.7
    foreach {a b reset strip far} {crossnn inp resetxn left -1 inn crossnp resetxp right 1} {
        set xs [gapx $a $b]
        via1 $xs 1.5
        via2 $xs 1.5
        wire m3 $xs 1.5 $xs $yx
        via2 $xs $yx
        set xr $dev($reset,$strip)
        stack $xr [expr {$dev($reset,bottom) + 0.3}]
        wire m3 $xr [expr {$dev($reset,bottom) + 0.3}] $xr $yx
        via2 $xr $yx
        wire m2 $xs $yx $xr $yx
    }

    # clock, reset gates on top, tail gate at the bottom
    foreach d {resetxn resetn resetp resetxp} { gatevia $d top via1 }
    set yc $dev(resetn,gatetop)
    wire m2 $dev(resetxn,x) $yc $dev(resetxp,x) $yc
    via2 0 $yc
    gatevia tail bottom
    wire m3 0 $yc 0 -1.0
    pin latch CLK m3 0 -1.0

    # inputs
    foreach {d name} {inp INP inn INN} {
        gatevia $d bottom
        wire m3 $dev($d,x) $dev($d,gatebottom) $dev($d,x) -1.0
        pin latch $name m3 $dev($d,x) -1.0
    }

    pin latch VSS m1 $dev(tail,x) 0
    pin latch VDD m1 0 $yp
}

# A scratch run may set block to draw one block alone, under its own name
# and with its own ports, for a block-level check.
if {[info exists block]} {
    cellname rename turc_comp turc_$block
    foreach name $blockports { set ports($block,$name) $name }
    $block 0 0
    save turc_$block
    writeall force
    quit -noprompt
}

# top
latch 0 0

save turc_comp
writeall force
quit -noprompt
