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

array set wirewidth {m1 0.2 m2 0.28 m3 0.4 m4 0.4 m5 1.6}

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

# vias from metal a up to metal b at one point
proc tower {x y a b} {
    for {set m $a} {$m < $b} {incr m} {
        if {$m == 1} { via1 $x $y } else { via$m $x $y }
    }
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
proc mos {name type w l x yb args} {
    global dev origin
    set halfw [expr {$l / 2.0 + 0.715}]
    if {[string match p* $type]} { set edge 0.83 } else { set edge 0.785 }
    set yc [expr {$yb + $w / 2.0 + $edge}]
    lassign $origin ox oy
    set ll [list [g [expr {$x - $halfw + $ox}]] [g [expr {$yb + $oy}]]]
    box {*}$ll {*}$ll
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

# A res_high_po unit, placed by its centre, with its terminal pads in dev
proc res {name type l x yc} {
    global dev origin
    lassign $origin ox oy
    set w [expr {[string map {p .} $type] + 0.0}]
    set ll [list [g [expr {$x - $w / 2.0 + $ox}]] [g [expr {$yc - $l / 2.0 - 2.08 + $oy}]]]
    box {*}$ll {*}$ll
    magic::gencell sky130::sky130_fd_pr__res_high_po_$type $name l $l guard 0
    set dev($name,x) $x
    set dev($name,top) [expr {$yc + $l / 2.0 + 0.995}]
    set dev($name,bottom) [expr {$yc - $l / 2.0 - 0.995}]
}

# A res_high_po_0p35 lying along x, its lower left corner at x0 y0
proc hres {name l x0 y0} {
    global origin
    lassign $origin ox oy
    set ll [list [g [expr {$x0 + $ox}]] [g [expr {$y0 + $oy}]]]
    box {*}$ll {*}$ll
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l guard 0
    select cell $name
    rotate 90
    select clear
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
        mos $name $type $w $l [expr {$x + $halfw}] $yb {*}[lrange $d 4 end]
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
    # The run across to each switch is on metal4. On metal2 it lay nearer the
    # OUTP track than the OUTN one, and that coupling alone gave the drawn
    # comparator 1.3 mV of offset.
    set yx 7.7
    foreach {a b reset strip far} {crossnn inp resetxn left -1 inn crossnp resetxp right 1} {
        set xs [gapx $a $b]
        via1 $xs 1.5
        via2 $xs 1.5
        wire m3 $xs 1.5 $xs $yx
        via3 $xs $yx
        set xd $dev($reset,$strip)
        stack $xd [expr {$dev($reset,bottom) + 0.3}]
        wire m3 $xd [expr {$dev($reset,bottom) + 0.3}] $xd $yx
        via3 $xd $yx
        wire m4 $xs $yx $xd $yx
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

    # supply taps at the row ends, clear of the output wiring
    wire m1 $xr 0 7.4 0 0.23
    wire m1 -8.6 $yp $xl $yp 0.23
    pin latch VSS m1 7.2 0
    pin latch VDD m1 -8.6 $yp
}

# trim DAC
# The tree stands in columns 4.6 um apart, in the order of a walk through it,
# so each output reaches its parent along one track of the channel between
# the NMOS and PMOS rows. Leaves take their inputs 2.3 um either side of the
# column, which puts the string taps on the same 4.6 um pitch right below.
# The reference mux stands next to the root, over the half-step segment that
# feeds it, so TRP and TRN leave side by side. Gate tracks run under the NMOS
# row and over the PMOS row, fed from the code inverters at the left end.
set trimwell VREF
set bottomunits 12
set bottoml 69.11

proc trimdac {x y} {
    global dev origin trimwell bottomunits bottoml
    set origin [list $x $y]
    set pitch 4.6
    set yp 6.0
    set yn 1.285
    set ypp 8.8

    # muxes, position in the walk and level
    # The two devices of a mux on each row share a guard ring, and only one of
    # them carries its contacts, which would otherwise overlap.
    set muxes {}
    for {set p 0} {$p < 31} {incr p} {
        set k 1
        set q $p
        while {$q & 1} { incr k; set q [expr {$q >> 1}] }
        lappend muxes [list l${k}_[expr {$p >> $k}] [expr {$p < 16 ? $p : $p + 1}] $k]
    }
    lappend muxes {trn 16 6}

    foreach m $muxes {
        lassign $m name p k
        set cx [expr {$p * $pitch}]
        mos ${name}an nfet_01v8_lvt 1 0.15 [expr {$cx - 0.79}] 0
        mos ${name}bn nfet_01v8_lvt 1 0.15 [expr {$cx + 0.79}] 0 viagb 0
        mos ${name}ap pfet_01v8_lvt 4 0.35 [expr {$cx - 0.89}] $yp
        mos ${name}bp pfet_01v8_lvt 4 0.35 [expr {$cx + 0.89}] $yp viagb 0

        # output
        wire m1 $dev(${name}an,right) $yn $dev(${name}bn,left) $yn
        wire m1 $dev(${name}ap,right) $ypp $dev(${name}bp,left) $ypp
        stack $cx $yn
        stack $cx $ypp
        wire m3 $cx $yn $cx $ypp
        set out($name) $cx

        # inputs, leaves reach down to the string
        set d [expr {($k == 1 || $k == 6) ? 2.3 : 1.21}]
        foreach {side sign strip} {a -1 left b 1 right} {
            set xin [expr {$cx + $sign * $d}]
            wire m1 $dev(${name}${side}n,$strip) $yn $xin $yn
            wire m1 $dev(${name}${side}p,$strip) $ypp $xin $ypp
            stack $xin $yn
            stack $xin $ypp
            wire m3 $xin $yn $xin $ypp
            set in($name,$side) $xin
        }

        # gates, S and SB of level k on tracks 2k-2 and 2k-1
        set ts [expr {2 * $k - 2}]
        foreach {device side track} [list ${name}an bottom [expr {$ts + 1}] ${name}bn bottom $ts \
                                          ${name}ap top $ts ${name}bp top [expr {$ts + 1}]] {
            gatevia $device $side
            set yt [expr {$side eq "bottom" ? -0.8 - 0.6 * $track : 12.4 + 0.6 * $track}]
            wire m3 $dev($device,x) $dev($device,gate$side) $dev($device,x) $yt
            via2 $dev($device,x) $yt
            set reach($side,$track) $dev($device,x)
        }
    }

    # tree wiring, each output to its parent
    foreach m $muxes {
        lassign $m name p k
        if {$k > 4} continue
        set i [lindex [split $name _] 1]
        set parent l[expr {$k + 1}]_[expr {$i >> 1}]
        set side [expr {$i & 1 ? "b" : "a"}]
        set yt [expr {3.3 + 0.6 * ($k - 1)}]
        via2 $out($name) $yt
        via2 $in($parent,$side) $yt
        wire m2 $out($name) $yt $in($parent,$side) $yt
    }

    # code inverters, one column each left of the tree
    for {set i 0} {$i < 6} {incr i} {
        set xi [expr {-6.0 - 2.6 * $i}]
        mos inv${i}n nfet_01v8 0.42 0.15 $xi 0
        mos inv${i}p pfet_01v8 0.84 0.15 $xi $yp
        set ynm 0.995
        set ypm [expr {$yp + 1.25}]
        gatevia inv${i}n top
        gatevia inv${i}p bottom
        set xo [expr {$xi + 0.9}]
        set xs [expr {$xi - 0.9}]
        wire m1 $dev(inv${i}n,right) $ynm $xo $ynm
        wire m1 $dev(inv${i}p,right) $ypm $xo $ypm
        stack $xo $ynm
        stack $xo $ypm
        wire m1 $dev(inv${i}n,left) $ynm $xs $ynm
        wire m1 $xs $ynm $xs 0
        wire m1 $dev(inv${i}p,left) $ypm $xs $ypm
        wire m1 $xs $ypm $xs $yp
        foreach {track xv} [list [expr {2 * $i}] $xi [expr {2 * $i + 1}] $xo] {
            set ylow [expr {-0.8 - 0.6 * $track}]
            set yup [expr {12.4 + 0.6 * $track}]
            wire m3 $xv $ylow $xv $yup
            via2 $xv $ylow
            via2 $xv $yup
            wire m2 $xv $ylow $reach(bottom,$track) $ylow
            wire m2 $xv $yup $reach(top,$track) $yup
        }
        set name [lindex {TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CAL} $i]
        pin trimdac $name m3 $xi [expr {-0.8 - 1.2 * $i}]
    }

    # string, unit k between taps k and k + 1
    set ys -12.0
    set ytop [expr {$ys + 1.57}]
    set ybot [expr {$ys - 1.57}]
    for {set k 0} {$k < 32} {incr k} {
        set tap($k) [expr {$pitch * $k + ($k < 16 ? -2.3 : 2.3)}]
    }
    for {set k 0} {$k < 31} {incr k} {
        if {$k == 15} continue
        set xu [expr {($tap($k) + $tap([expr {$k + 1}])) / 2.0}]
        res unit$k 0p35 1.15 $xu $ys
        wire m1 $xu $ybot $tap($k) $ybot
        wire m1 $xu $ytop $tap([expr {$k + 1}]) $ytop
    }

    # half step, two parallel pairs between taps 15 and 16, on the same 2.3 um
    # pitch as the units, with HALF in the middle under the reference mux
    set xhalf [expr {$tap(15) + 4.6}]
    foreach {name offset} {half0 1.15 half1 3.45 half2 5.75 half3 8.05} {
        res $name 0p35 1.15 [expr {$tap(15) + $offset}] $ys
    }
    wire m1 $tap(15) $ybot [expr {$tap(15) + 3.45}] $ybot
    wire m1 [expr {$tap(15) + 1.15}] $ytop $xhalf $ytop
    wire m1 $xhalf $ybot [expr {$tap(15) + 8.05}] $ybot
    wire m1 [expr {$tap(15) + 5.75}] $ytop $tap(16) $ytop
    set tap(half) $xhalf

    # dummies, shorted and tied to VSS, so no node of theirs floats in the
    # extraction (a floating one leaves the operating point singular)
    foreach {name xu} [list dummy0 -4.6 dummy1 [expr {$tap(31) + 2.3}]] {
        res $name 0p35 1.15 $xu $ys
        wire m1 $xu $ytop [expr {$xu + 0.6}] $ytop
        wire m1 [expr {$xu + 0.6}] $ytop [expr {$xu + 0.6}] $ybot
        wire m1 [expr {$xu + 0.6}] $ybot $xu $ybot
    }
    wire m1 -5.5 $ybot -4.6 $ybot
    set xd [expr {$tap(31) + 2.9}]
    wire m1 $xd $ytop $xd 0

    # taps up to the leaves, HALF and tap 16 also to the reference mux
    foreach k [array names tap] {
        wire m1 $tap($k) $ybot $tap($k) $ytop
        stack $tap($k) $ytop
        wire m3 $tap($k) $ytop $tap($k) $yn
    }

    # bottom of the string, in rows under the units from tap 0 down to VSS
    # The rows are 0.9 um apart and turn at alternate ends, with a shorted
    # dummy row above and below. An even count leaves the VSS end on the left.
    # The top row keeps 2.5 um from the units, so their implants stay apart.
    set xleft 1.085
    set xright [expr {$bottoml + 3.075}]
    for {set j -1} {$j <= $bottomunits} {incr j} {
        set yr [expr {-18.5 - 0.9 * $j}]
        hres bottom$j $bottoml 0 [expr {$yr - 0.175}]
        if {$j < 0 || $j == $bottomunits} {
            via1 $xleft $yr h
            via1 $xright $yr h
            wire m2 $xleft $yr $xright $yr
            wire m2 -5.5 $yr $xleft $yr
            via1 -5.5 $yr
        } elseif {$j > 0} {
            set xj [expr {$j % 2 ? $xright : $xleft}]
            wire m1 $xj [expr {$yr + 0.9}] $xj $yr
        }
    }
    wire m1 $xleft -18.5 $tap(0) -18.5
    wire m1 $tap(0) -18.5 $tap(0) $ybot
    set yend [expr {-18.5 - 0.9 * ($bottomunits - 1)}]
    wire m1 $xleft $yend -5.5 $yend
    wire m1 -5.5 [expr {-18.5 - 0.9 * $bottomunits}] -5.5 0

    # rails and wells
    set xl -20.5
    set xr [expr {$tap(31) + 0.5}]
    wire m1 $xl 0 [expr {$tap(31) + 3.0}] 0 0.23
    wire m1 -19.8 $yp -5.2 $yp 0.23
    rect nwell -20.06 [expr {$yp - 0.27}] -4.94 [expr {$yp + 2.77}]
    wire m1 -1.78 $yp $xr $yp 0.23
    rect nwell -2.05 [expr {$yp - 0.27}] [expr {$xr + 0.27}] [expr {$yp + 5.93}]
    if {$trimwell eq "VDD"} {
        wire m1 -5.2 $yp -1.78 $yp 0.23
    } else {
        stack $tap(31) $yp
    }

    # ports
    wire m3 [expr {15 * $pitch}] $ypp [expr {15 * $pitch}] 20.0
    wire m3 $out(trn) $ypp $out(trn) 20.0
    pin trimdac TRP m3 [expr {15 * $pitch}] 20.0
    pin trimdac TRN m3 $out(trn) 20.0
    pin trimdac VREF m3 $tap(31) $ytop
    wire m1 -22.2 0 $xl 0 0.23
    wire m1 -25.7 $yp -19.8 $yp 0.23
    pin trimdac VSS m1 -22.0 0
    pin trimdac VDD m1 -25.5 $yp
}

# preamp
# Three rows on VSS rails: tails and the bias diode, the main pair in an ABBA
# order and the trim pair interdigitated, each pair row with a dummy at both
# ends. Only the dummies carry contacts on the shared guard ring, since those
# of neighbours would overlap. Every device has its source on the left strip.
# Across the strips the tracks run OUTP, tail, OUTN, so each output has the
# tail on one side and one input on the other. The loads stand above with a
# dummy either side.
set loadtype 0p69
set loadl 16.3
set mainorder {a b b a a b b a a b b a a b b a a b b a a b b a}
set trimorder {a b b a a b b a a b b a}
set tailorder {m t m m t m m t d m m t m m t m}

proc dummy {name} {
    global dev
    rect m1 [expr {$dev($name,left) - 0.115}] $dev($name,top) \
        [expr {$dev($name,right) + 0.115}] [expr {$dev($name,gatetop) + 0.13}]
}

proc pairrow {prefix order yb nets} {
    global dev
    lassign $nets plus minus tail outp outn
    set devices [list [list ${prefix}dummy0 nfet_01v8_lvt 3.5 0.5]]
    set count(a) 0
    set count(b) 0
    foreach side $order {
        lappend devices [list ${prefix}$side[incr count($side)] nfet_01v8_lvt 3.5 0.5 viagb 0]
    }
    lappend devices [list ${prefix}dummy1 nfet_01v8_lvt 3.5 0.5]
    row $devices 0 0 $yb
    set first [lindex $devices 0 0]
    set last [lindex $devices end 0]
    set xl [expr {$dev($first,x) - 1.5}]
    set xr [expr {$dev($last,x) + 1.5}]
    # drain and tail tracks centred on the gates, so each output lies as far
    # from its gate track as the other
    set yp [expr {$yb + 1.535}]
    set yt [expr {$yb + 2.535}]
    set yn [expr {$yb + 3.535}]
    set ygt [expr {$yb + 4.605}]
    set ygb [expr {$yb + 0.465}]
    foreach d $devices {
        set name [lindex $d 0]
        if {[string match *dummy* $name]} { dummy $name; continue }
        via1 $dev($name,left) $yt
        if {[string match ${prefix}a* $name]} {
            via1 $dev($name,right) $yn
            gatevia $name top via1
        } else {
            via1 $dev($name,right) $yp
            gatevia $name bottom via1
        }
    }
    foreach {y net} [list $yp $outp $yn $outn $yt $tail $ygt $plus $ygb $minus] {
        wire m2 $xl $y $xr $y
    }
    wire m1 $dev($first,left) [expr {$yb + 2.5}] [expr {$xl + 0.5}] [expr {$yb + 2.5}]
    wire m1 [expr {$xl + 0.5}] [expr {$yb + 2.5}] [expr {$xl + 0.5}] $yb
    wire m1 $dev($last,right) [expr {$yb + 2.5}] [expr {$xr - 0.5}] [expr {$yb + 2.5}]
    wire m1 [expr {$xr - 0.5}] [expr {$yb + 2.5}] [expr {$xr - 0.5}] $yb
    wire m1 [expr {$xl + 0.5}] $yb [expr {$xr - 0.5}] $yb 0.23
    return [list $xl $xr $yp $yn $yt $ygt $ygb]
}

proc preamp {x y} {
    global dev origin loadtype loadl mainorder trimorder tailorder
    set origin [list $x $y]

    # tails and bias diode, drain on the right strip
    # Only the two end devices carry contacts on the shared guard ring.
    set devices {}
    set count(m) 0
    set count(t) 0
    set last [expr {[llength $tailorder] - 1}]
    foreach kind $tailorder i [lsearch -all $tailorder *] {
        set name tail$kind[expr {$kind eq "d" ? "" : [incr count($kind)]}]
        lappend devices [list $name nfet_01v8 6 1 viagb [expr {$i == 0 || $i == $last ? 100 : 0}]]
    }
    row $devices 0 0 0
    set tailhalf [expr {[llength $devices] * 1.215}]
    set mainhalf [expr {([llength $mainorder] + 2) * 0.965}]
    set trimhalf [expr {([llength $trimorder] + 2) * 0.965}]
    set xe [expr {max($tailhalf, $mainhalf, $trimhalf)}]
    set xvss [expr {-$xe - 2.0}]
    foreach y {1.5 2.5 3.5 4.5} { wire m2 $xvss $y [expr {$tailhalf + 1.85}] $y }
    set ygate 7.105
    set xib [expr {$tailhalf + 1.35}]
    wire m2 [expr {-$tailhalf + 0.5}] $ygate $xib $ygate
    foreach d $devices {
        set name [lindex $d 0]
        via1 $dev($name,left) 1.5
        set y [dict get {m 2.5 t 3.5 d 4.5} [string index $name 4]]
        via1 $dev($name,right) $y
        gatevia $name top via1
    }
    stack $xib 4.5
    stack $xib $ygate
    wire m3 $xib 4.5 $xib $ygate
    wire m1 [expr {-$tailhalf - 0.85}] 0 [expr {$tailhalf + 0.85}] 0 0.23

    # pairs
    set main [pairrow main $mainorder 8.2 {INP INN TAILM OUTP OUTN}]
    set trim [pairrow trim $trimorder 14.5 {TRN TRP TAILT OUTP OUTN}]
    lassign $main mxl mxr myp myn myt mygt mygb
    lassign $trim txl txr typ tyn tyt tygt tygb

    # tails to the pairs
    foreach {xv ytail yrow xrow} [list [expr {-$xe - 0.5}] 2.5 $myt $mxl [expr {-$xe - 1.3}] 3.5 $tyt $txl] {
        via2 $xv $ytail
        via2 $xv $yrow
        wire m3 $xv $ytail $xv $yrow
        wire m2 $xv $yrow $xrow $yrow
    }

    # VSS rails
    wire m1 $xvss 0 $xvss 14.5
    foreach {yr xr} [list 0 $tailhalf 8.2 $mainhalf 14.5 $trimhalf] {
        wire m1 $xvss $yr [expr {-$xr + 1.0}] $yr 0.23
    }
    via1 $xvss 1.5

    # loads
    set yc [expr {21.0 + $loadl / 2.0 + 2.0}]
    foreach {name xr} {loaddummy0 -3.0 loadp -1.0 loadn 1.0 loaddummy1 3.0} {
        res $name $loadtype $loadl $xr $yc
    }
    set ybelow [expr {$dev(loadp,bottom) - 1.5}]
    foreach {name far} {loaddummy0 -1.2 loaddummy1 1.2} {
        set xd $dev($name,x)
        set xo [expr {$xd + $far}]
        wire m1 $xd $dev($name,bottom) $xd $ybelow
        wire m1 $xd $dev($name,top) $xo $dev($name,top)
        wire m1 $xo $dev($name,top) $xo $ybelow
    }
    wire m1 -4.2 $ybelow 4.2 $ybelow
    wire m1 -4.2 $ybelow $xvss $ybelow
    wire m1 $xvss $ybelow $xvss 14.5
    wire m1 -1.0 $dev(loadp,top) 1.0 $dev(loadp,top)

    # outputs, pair drains to the load bottoms
    set yb $dev(loadp,bottom)
    set xoutp [expr {$xe + 1.0}]
    set xoutn [expr {$xe + 2.5}]
    foreach {xv load yl ylink} [list $xoutp loadp $myp [expr {$yb - 0.6}] $xoutn loadn $myn [expr {$yb - 1.2}]] {
        set ytr [expr {$yl == $myp ? $typ : $tyn}]
        foreach yy [list $yl $ytr] {
            via2 $xv $yy
            wire m2 [expr {min($mxr, $txr) - 1.0}] $yy $xv $yy
        }
        set xload $dev($load,x)
        stack $xload $yb
        wire m3 $xload $yb $xload $ylink
        via2 $xload $ylink
        wire m2 $xload $ylink $xv $ylink
        via2 $xv $ylink
        wire m3 $xv $yl $xv $ylink
    }
    pin preamp OUTP m3 $xoutp [expr {$yb - 0.6}]
    pin preamp OUTN m3 $xoutn [expr {$yb - 1.2}]

    # ports
    set xin [expr {-$xe - 2.5}]
    set xtrim [expr {$xe + 3.8}]
    pin preamp INP m2 $xin $mygt
    pin preamp INN m2 $xin $mygb
    wire m2 $xin $mygt $mxl $mygt
    wire m2 $xin $mygb $mxl $mygb
    pin preamp TRP m2 $xtrim $tygb
    pin preamp TRN m2 $xtrim $tygt
    wire m2 $txr $tygb $xtrim $tygb
    wire m2 $txr $tygt $xtrim $tygt
    pin preamp IB m3 $xib $ygate
    pin preamp VDD m1 0 $dev(loadp,top)
    wire m1 [expr {$xvss - 1.7}] 0 $xvss 0 0.23
    pin preamp VSS m1 [expr {$xvss - 1.5}] 0
}

# buffer
# One column per gate: an NMOS on the VSS rail, a PMOS on the VDD rail and
# their common gate between them. Each NAND takes two columns. Strips go to
# a rail or out to a via stack 0.9 um either side of the column, and the
# nets meet on tracks in the channel between the rows. The buffer stands over
# the latch with INN at its left end and INP at its right, so each latch
# output sees the same wire.
proc column {name c nw pw gate strips yp {types {nfet_01v8 pfet_01v8 0.15 0.15}}} {
    global dev point
    lassign $types ntype ptype nl pl
    mos ${name}n $ntype $nw $nl $c 0
    mos ${name}p $ptype $pw $pl $c $yp
    lassign $strips sl sr tl tr
    foreach {device strip net ys rail} [list n left $sl 0.995 0 n right $sr 0.995 0 \
            p left $tl [expr {$yp + 1.25}] $yp p right $tr [expr {$yp + 1.25}] $yp] {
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

# Tracks from y0 up, one a net, joined to the points of the columns
proc channel {groups y0 {pitch 0.5}} {
    global point
    set t 0
    foreach group $groups {
        set yt [expr {$y0 + $pitch * $t}]
        foreach net $group {
            set xs {}
            foreach pt $point($net) {
                lassign $pt xp ypt
                wire m3 $xp $ypt $xp $yt
                lappend xs $xp
            }
            foreach xp [lsort -unique -real $xs] { via2 $xp $yt }
            wire m2 [tcl::mathfunc::min {*}$xs] $yt [tcl::mathfunc::max {*}$xs] $yt
            lappend track $net [list [lindex $xs 0] $yt]
        }
        incr t
    }
    return $track
}

set buffercolumns {
    highn 0.42 3 INN    {rail INNLOW rail INNLOW}
    seta  0.42 1 INN    {rail SET rail SETMIDP}
    setb  0.42 1 INPLOW {SET rail SETMIDP SET}
    out   1    2 QB     {rail OUT rail OUT}
    qba   0.42 1 SET    {rail QB rail QBMIDP}
    qbb   0.42 1 Q      {QB rail QBMIDP QB}
    qb    0.42 1 QB     {Q rail QMIDP Q}
    qa    0.42 1 RESET  {rail Q rail QMIDP}
    dummy 1    2 Q      {rail QDUMMY rail QDUMMY}
    rstb  0.42 1 INNLOW {rail RESET RESET RSTMIDP}
    rsta  0.42 1 INP    {RESET rail RSTMIDP rail}
    highp 0.42 3 INP    {rail INPLOW rail INPLOW}
}
# Nets whose spans do not overlap share a track.
set buffertracks {{SET RESET} Q QB INNLOW INPLOW {OUT QDUMMY} {INN INP} {SETMIDP QBMIDP QMIDP RSTMIDP}}

proc buffer {x y} {
    global dev origin point buffercolumns buffertracks
    set origin [list $x $y]
    array unset point
    set pitch 2.6
    set yp [expr {3.2 + 0.5 * [llength $buffertracks] + 0.4}]
    set c 0
    foreach {name nw pw gate strips} $buffercolumns {
        column $name $c $nw $pw $gate $strips $yp
        set c [expr {$c + $pitch}]
    }
    array set track [channel $buffertracks 3.2]

    # rails and well
    set xr [expr {$c - $pitch + 1.2}]
    wire m1 -1.2 0 [expr {$xr + 0.8}] 0 0.23
    wire m1 -1.2 $yp [expr {$xr + 0.8}] $yp 0.23
    rect nwell -1.3 [expr {$yp - 0.27}] [expr {$xr + 0.1}] [expr {$yp + 3.93}]

    # inputs at the end columns, each over its latch output
    set first [lindex $buffercolumns 0]n
    set last [lindex $buffercolumns end-4]n
    pin buffer INN m3 $dev($first,x) $dev($first,gatetop)
    pin buffer INP m3 $dev($last,x) $dev($last,gatetop)
    pin buffer OUT m3 {*}$track(OUT)
    pin buffer VSS m1 [expr {$xr + 0.6}] 0
    pin buffer VDD m1 [expr {$xr + 0.6}] $yp
}

# input switch
# Two T-switches, TAP to INP and VREF to INN. Each has four columns, an NMOS
# and a PMOS on the same gate: the middle shunt under the outer gate, the
# output shunt under the inner gate, then the two NMOS gates under the charge
# dummies. The outer PMOS has its own well on the switch input and the other
# three share a well on the middle node.
proc tee {c0 in mid out} {
    global point
    set yp 14.0
    set types {nfet_01v8_lvt pfet_01v8_lvt 0.15 0.35}
    set c $c0
    foreach {name nw gate strips} [list \
        outer 2 CAL [list VREF $mid rail $mid] \
        inner 6 CAL [list VREF $out rail $out] \
        dummya 4 CALB [list $in $mid rail rail] \
        dummyb 4 CALB [list $out $mid rail rail]] {
        column $mid$name $c $nw 8 $gate $strips $yp $types
        set c [expr {$c + ($name eq "outer" ? 4.6 : 2.6)}]
    }
    set xl [expr {$c0 - 0.9}]
    set xr [expr {$c - 2.6 + 0.9}]
    lappend point($in) [list $xl $yp]
    stack $xl $yp
    lappend point($mid) [list $xr $yp]
    stack $xr $yp

    # wells, input under the outer gate and the middle node under the rest
    set ytop [expr {$yp + 9.93}]
    wire m1 [expr {$c0 - 1.2}] $yp [expr {$c0 + 1.2}] $yp 0.23
    wire m1 [expr {$c0 + 3.4}] $yp [expr {$xr + 0.3}] $yp 0.23
    rect nwell [expr {$c0 - 1.16}] [expr {$yp - 0.27}] [expr {$c0 + 1.16}] $ytop
    rect nwell [expr {$c0 + 3.44}] [expr {$yp - 0.27}] [expr {$xr + 0.26}] $ytop
}

proc inswitch {x y} {
    global dev origin point
    set origin [list $x $y]
    array unset point
    tee 0 TAP MIDP INP
    tee 15.0 VREF MIDN INN
    # The switch input takes the top track, clear of the VREF shunts below it.
    array set track [channel {VREF MIDP MIDN INN INP CAL CALB TAP} 7.6 0.7]
    wire m1 -1.2 0 26.0 0 0.23
    foreach net {INP INN CAL CALB TAP VREF} { pin inswitch $net m3 {*}$track($net) }
    pin inswitch VSS m1 12.4 0
    # VDD reaches no device here; the block-level check still wants its label.
    pin inswitch VDD m1 12.4 -1.0
}

# CAL inverter for the input switch
proc calinv {x y} {
    global dev origin point
    set origin [list $x $y]
    array unset point
    set yp 4.3
    column calinv 0 0.42 0.84 CAL {rail CALB rail CALB} $yp
    array set track [channel {CAL CALB} 2.7 0.6]
    wire m1 -1.7 0 1.2 0 0.23
    wire m1 -1.7 $yp 1.2 $yp 0.23
    rect nwell -1.3 [expr {$yp - 0.27}] 1.3 [expr {$yp + 2.8}]
    pin calinv CAL m3 {*}$track(CAL)
    pin calinv CALB m3 {*}$track(CALB)
    pin calinv VSS m1 -1.5 0
    pin calinv VDD m1 -1.5 $yp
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
# Blocks are wired on metal4 and fed from metal5: VSS from a bus under the
# row of blocks, VDD from a bus over it and down the left side to the trim
# DAC. Metal5 spacing is 1.6 um, so the drops stand well apart.
foreach {block name} {inswitch TAP trimdac VREF latch CLK trimdac CAL preamp IB buffer OUT
                      trimdac VDD trimdac VSS trimdac TRIM0 trimdac TRIM1 trimdac TRIM2
                      trimdac TRIM3 trimdac TRIM4} {
    set ports($block,$name) $name
}
set vddtaps {calinv 1 preamp 1 latch 1 buffer 1}
foreach {block x y} {trimdac 21 52 calinv -2 101 inswitch 5 90 preamp 63 80 latch 106 104 buffer 91.7 118.5} {
    $block $x $y
}
set origin {0 0}

proc at {block name} {
    global term
    return $term($block,$name)
}

# a metal4 route through the given corners, with a tower at each end
proc route {from to points} {
    set first [lindex $points 0]
    set last [lindex $points end]
    tower {*}$first $from 4
    tower {*}$last $to 4
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        wire m4 {*}$a {*}$b
    }
}

# supplies, each block's taps up to metal5
set xs {}
foreach block {trimdac calinv inswitch preamp latch buffer} {
    lassign [at $block VSS] x y
    tower $x $y 1 5
    wire m5 $x $y $x 76
    lappend xs $x
}
wire m5 [tcl::mathfunc::min {*}$xs] 76 [tcl::mathfunc::max {*}$xs] 76
set xs {-8.0}
foreach {block layer} $vddtaps {
    lassign [at $block VDD] x y
    tower $x $y $layer 5
    wire m5 $x $y $x 150
    lappend xs $x
}
lassign [at trimdac VDD] x y
tower $x $y 1 5
wire m5 $x $y -8.0 $y
wire m5 -8.0 $y -8.0 150
wire m5 -8.0 150 [tcl::mathfunc::max {*}$xs] 150

# reference and calibration
lassign [at inswitch VREF] xa ya
lassign [at trimdac VREF] xb yb
route 3 3 [list [list $xa $ya] [list $xa $yb] [list $xb $yb]]
lassign [at trimdac CAL] xa ya
lassign [at inswitch CAL] xb yb
lassign [at calinv CAL] xc yc
route 3 3 [list [list $xa $ya] [list 2.0 $ya] [list 2.0 $yb] [list $xb $yb]]
route 3 3 [list [list 2.0 $yb] [list 2.0 [expr {$yc - 0.7}]] [list $xc [expr {$yc - 0.7}]]]
lassign [at calinv CALB] xa ya
lassign [at inswitch CALB] xb yb
route 3 3 [list [list $xa $ya] [list $xa [expr {$ya + 0.9}]] [list $xb [expr {$ya + 0.9}]] [list $xb $yb]]

# switch to preamp
lassign [at inswitch INP] xa ya
lassign [at preamp INP] xb yb
route 3 2 [list [list $xa $ya] [list [expr {$xb - 1.5}] $ya] [list [expr {$xb - 1.5}] $yb] [list $xb $yb]]
# INN leaves 0.8 um under its track, where the INP route passes over it.
lassign [at inswitch INN] xa ya
lassign [at preamp INN] xb yb
set ya [expr {$ya - 0.8}]
route 3 2 [list [list $xa $ya] [list [expr {$xb - 2.5}] $ya] [list [expr {$xb - 2.5}] $yb] [list $xb $yb]]

# trim DAC to preamp
lassign [at trimdac TRP] xa ya
lassign [at preamp TRP] xb yb
route 3 2 [list [list $xa $ya] [list $xa 74.0] [list [expr {$xb + 1.7}] 74.0] [list [expr {$xb + 1.7}] $yb] [list $xb $yb]]
lassign [at trimdac TRN] xa ya
lassign [at preamp TRN] xb yb
route 3 2 [list [list $xa $ya] [list $xa 75.0] [list [expr {$xb + 2.7}] 75.0] [list [expr {$xb + 2.7}] $yb] [list $xb $yb]]

# preamp to latch, under the latch
lassign [at preamp OUTP] xa ya
lassign [at latch INP] xb yb
route 3 3 [list [list $xa $ya] [list $xa 102.0] [list $xb 102.0] [list $xb $yb]]
lassign [at preamp OUTN] xa ya
lassign [at latch INN] xb yb
route 3 3 [list [list $xa $ya] [list $xa 100.0] [list $xb 100.0] [list $xb $yb]]

# latch to buffer, straight up on either side
foreach {side} {P N} {
    lassign [at latch OUT$side] xa ya
    lassign [at buffer IN$side] xb yb
    route 2 3 [list [list $xa $ya] [list $xb $ya] [list $xb $yb]]
}

save turc_comp
writeall force
quit -noprompt
