# turc_preamp: resistor-loaded pair with a trim pair on the same loads
source layout/draw.tcl
start_cell turc_preamp

# A tail row on VSS with the bias diode in the middle, the main pair in two
# rows and the trim pair in one, each pair row with a dummy at both ends.
# Only the end devices of a row carry contacts on the shared guard ring,
# since those of neighbours would overlap. Every device has its source on
# the left strip. Across the strips the tracks run OUTP, tail, OUTN, so each
# output has the tail on one side and one input on the other. The trim DAC
# feeds the trim pair from the left, the input switch feeds the main pair
# from the right, and the outputs leave on the right. The loads stand above
# with a dummy either side, and the output bleed stands left of them.
set loadtype 0p69
set loadl 18.6
set mainorder {{a b b a a b b a a b b a} {b a a b b a a b b a a b}}
set trimorder {a b b a a b b a a b b a}
set tailorder {m t m m t m m t d b m m t m m t m}

proc dummy {name} {
    global dev
    rect m1 [expr {$dev($name,left) - 0.115}] $dev($name,top) \
        [expr {$dev($name,right) + 0.115}] [expr {$dev($name,gatetop) + 0.13}]
}

# One pair row: plus gates on the top track, minus gates on the bottom one.
# The gates are fed from the side given, the tail from the left and the
# outputs leave on the right, and each track ends at its last via.
# Returns {left right OUTP OUTN tail plus minus} as x and y.
proc pairrow {prefix order yb nets feed} {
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
    # from its gate track as the other, and kept near the tail track, which
    # halves their coupling to the gates against an even spread
    set yp [expr {$yb + 1.87}]
    set yt [expr {$yb + 2.535}]
    set yn [expr {$yb + 3.2}]
    set ygt [expr {$yb + 4.605}]
    set ygb [expr {$yb + 0.465}]
    foreach device $devices {
        set name [lindex $device 0]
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
    foreach y [list $yp $yn $yt $ygt $ygb] { set vias($y) {} }
    foreach device [lrange $devices 1 end-1] {
        set name [lindex $device 0]
        set a [string match ${prefix}a* $name]
        lappend vias($yt) $dev($name,left)
        lappend vias([expr {$a ? $yn : $yp}]) $dev($name,right)
        lappend vias([expr {$a ? $ygt : $ygb}]) $dev($name,x)
    }
    foreach y [list $yp $yn $ygt $ygb $yt] {
        set low [tcl::mathfunc::min {*}$vias($y)]
        set high [tcl::mathfunc::max {*}$vias($y)]
        if {$y == $yt || ($feed eq "left" && $y in [list $ygt $ygb])} {
            wire m2 $xl $y $high $y
        } else {
            wire m2 $low $y $xr $y
        }
    }
    wire m1 $dev($first,left) [expr {$yb + 2.5}] [expr {$xl + 0.5}] [expr {$yb + 2.5}]
    wire m1 [expr {$xl + 0.5}] [expr {$yb + 2.5}] [expr {$xl + 0.5}] $yb
    wire m1 $dev($last,right) [expr {$yb + 2.5}] [expr {$xr - 0.5}] [expr {$yb + 2.5}]
    wire m1 [expr {$xr - 0.5}] [expr {$yb + 2.5}] [expr {$xr - 0.5}] $yb
    wire m1 [expr {$xl + 0.5}] $yb [expr {$xr - 0.5}] $yb 0.23
    return [list $xl $xr $yp $yn $yt $ygt $ygb]
}

# tails and bias diode, drain on the right strip
set devices {}
set count(m) 0
set count(t) 0
set last [expr {[llength $tailorder] - 1}]
foreach kind $tailorder i [lsearch -all $tailorder *] {
    set name tail$kind[expr {$kind in {d b} ? "" : [incr count($kind)]}]
    lappend devices [list $name nfet_01v8 6 1 viagb [expr {$i == 0 || $i == $last ? 100 : 0}]]
}
row $devices 0 0 0
set tailhalf [expr {[llength $devices] * 1.215}]
set mainhalf [expr {([llength [lindex $mainorder 0]] + 2) * 0.965}]
set trimhalf [expr {([llength $trimorder] + 2) * 0.965}]
set xe [expr {max($tailhalf, $mainhalf, $trimhalf)}]
set xvss [expr {-$xe - 2.0}]
foreach y {1.5 2.5 3.5 4.5} { wire m2 $xvss $y [expr {$tailhalf + 1.85}] $y }
set ygate 7.105
set xib [expr {$tailhalf + 1.35}]
wire m2 [expr {-$tailhalf + 0.5}] $ygate $xib $ygate
foreach device $devices {
    set name [lindex $device 0]
    via1 $dev($name,left) 1.5
    set y [dict get {m 2.5 t 3.5 d 4.5 b 5.5} [string index $name 4]]
    via1 $dev($name,right) $y
    gatevia $name top via1
}
stack $xib 4.5
stack $xib $ygate
wire m3 $xib 4.5 $xib $ygate
wire m1 [expr {-$tailhalf - 0.85}] 0 [expr {$tailhalf + 0.85}] 0 0.23

# pairs
set rowy {8.2 14.5 20.8}
set main1 [pairrow main1 [lindex $mainorder 0] 8.2 {INP INN TAILM OUTP OUTN} right]
set main2 [pairrow main2 [lindex $mainorder 1] 14.5 {INP INN TAILM OUTP OUTN} right]
set trim [pairrow trim $trimorder 20.8 {TRN TRP TAILT OUTP OUTN} left]
lassign $main1 mxl mxr m1yp m1yn m1yt m1ygt m1ygb
lassign $main2 mxl mxr m2yp m2yn m2yt m2ygt m2ygb
lassign $trim txl txr typ tyn tyt tygt tygb

# tails to the pairs
set xtailm [expr {-$xe - 0.5}]
via2 $xtailm 2.5
wire m3 $xtailm 2.5 $xtailm $m2yt
foreach y [list $m1yt $m2yt] {
    via2 $xtailm $y
    wire m2 $xtailm $y $mxl $y
}
set xtailt [expr {-$xe - 1.3}]
via2 $xtailt 3.5
via2 $xtailt $tyt
wire m3 $xtailt 3.5 $xtailt $tyt
wire m2 $xtailt $tyt $txl $tyt

# VSS rails
set ytoprow [lindex $rowy end]
wire m1 $xvss 0 $xvss $ytoprow
foreach yr [concat 0 $rowy] xr [list $tailhalf $mainhalf $mainhalf $trimhalf] {
    wire m1 $xvss $yr [expr {-$xr + 1.0}] $yr 0.23
}
via1 $xvss 1.5

# loads
set yc [expr {$ytoprow + 6.5 + $loadl / 2.0 + 2.0}]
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
wire m1 $xvss $ybelow $xvss $ytoprow
wire m1 -1.0 $dev(loadp,top) 1.0 $dev(loadp,top)

# outputs, pair drains to the load bottoms
set yb $dev(loadp,bottom)
set xoutp [expr {$xe + 1.0}]
set xoutn [expr {$xe + 2.5}]
foreach {xv load ylink rows} [list $xoutp loadp [expr {$yb - 0.6}] [list $m1yp $m2yp $typ] \
                                   $xoutn loadn [expr {$yb - 1.2}] [list $m1yn $m2yn $tyn]] {
    foreach y $rows {
        via2 $xv $y
        wire m2 [expr {min($mxr, $txr) - 1.0}] $y $xv $y
    }
    set xload $dev($load,x)
    stack $xload $yb
    wire m3 $xload $yb $xload $ylink
    via2 $xload $ylink
    wire m2 $xload $ylink $xv $ylink
    via2 $xv $ylink
    wire m3 $xv [lindex $rows 0] $xv $ylink
}
pin OUTP m3 $xoutp [expr {$yb - 0.6}]
pin OUTN m3 $xoutn [expr {$yb - 1.2}]

# output bleed
# Four rows of four units left of the loads, each row with a dummy at both
# ends. The two diode units stand on one diagonal at the centre, and the
# OUTP and OUTN units are placed point-symmetric about it, all but one pair
# of them, so both sides have their centroid within 0.1 unit of the middle.
# Every unit has its source on the left strip, taken to its row's rail down
# the ring side, because the l = 1 gate pads leave no room under the strip,
# and its gate on the BLEEDG track along the top of the row. The OUTP and
# OUTN tracks change places from row to row, so each sees the gate track
# as often.
set bleedorder {{p n p n} {n d p p} {p n d n} {n p n p}}
set bleedx -13.0
set bleedy {27.8 32.4 37.0 41.6}
set xbleedg [expr {$bleedx - 4.86}]
set xbleedp -4.55
set xbleedn -3.55
set count(p) 0
set count(n) 0
set count(d) 0
foreach order $bleedorder yr $bleedy r {0 1 2 3} {
    set devices [list [list bleeddummy${r}a pfet_01v8_lvt 2 1]]
    foreach kind $order {
        lappend devices [list bleed$kind[incr count($kind)] pfet_01v8_lvt 2 1 viagb 0]
    }
    lappend devices [list bleeddummy${r}b pfet_01v8_lvt 2 1]
    row $devices 0 $bleedx $yr
    set ytrack(p) [expr {$yr + ($r % 2 ? 2.55 : 1.1)}]
    set ytrack(n) [expr {$yr + ($r % 2 ? 1.1 : 2.55)}]
    set ybleedgate [expr {$yr + 3.15}]
    set first(p) $xbleedp
    set first(n) $xbleedn
    foreach device $devices {
        set name [lindex $device 0]
        set xring [expr {$dev($name,x) - 1.215}]
        set ymid [expr {$yr + 1.83}]
        wire m1 $dev($name,left) $ymid $xring $ymid
        wire m1 $xring $ymid $xring $yr
        if {[string match *dummy* $name]} { dummy $name; continue }
        gatevia $name top via1
        set kind [string index $name 5]
        if {$kind eq "d"} {
            rect m1 [expr {$dev($name,x) - 0.215}] $dev($name,top) \
                [expr {$dev($name,right) + 0.115}] [expr {$dev($name,gatetop) + 0.13}]
        } else {
            via1 $dev($name,right) $ytrack($kind)
            set first($kind) [expr {min($first($kind), $dev($name,right))}]
        }
    }
    set xl [expr {$dev(bleeddummy${r}a,x) - 1.215}]
    set xr [expr {$dev(bleeddummy${r}b,x) + 1.215}]
    wire m1 [expr {$xl + 0.5}] $yr [expr {$xr + 0.6}] $yr 0.23
    wire m2 $xbleedg $ybleedgate [expr {$xr - 1.0}] $ybleedgate
    via2 $xbleedg $ybleedgate
    foreach kind {p n} {
        wire m2 $first($kind) $ytrack($kind) [set xbleed$kind] $ytrack($kind)
        via2 [set xbleed$kind] $ytrack($kind)
    }
}
set xbleedl [expr {$dev(bleeddummy0a,x) - 1.215}]
set xbleedr [expr {$dev(bleeddummy0b,x) + 1.215}]
set ybleedtop [expr {[lindex $bleedy end] + 3.66}]
rect nwell [expr {$xbleedl - 0.27}] [expr {[lindex $bleedy 0] - 0.27}] \
    [expr {$xbleedr + 0.27}] [expr {$ybleedtop + 0.27}]

# bleed supply, up to the top of the loads
set xvddb [expr {$xbleedr + 0.6}]
wire m1 $xvddb [lindex $bleedy 0] $xvddb $dev(loadp,top)
via1 $xvddb $dev(loadp,top)
wire m2 $xvddb $dev(loadp,top) $dev(loadp,x) $dev(loadp,top)
via1 $dev(loadp,x) $dev(loadp,top)

# bleed outputs onto the load links, and its gate down to the reference
wire m3 $xbleedp [expr {$yb - 0.6}] $xbleedp [expr {[lindex $bleedy end] + 2.55}]
via2 $xbleedp [expr {$yb - 0.6}]
wire m2 $xbleedp [expr {$yb - 0.6}] $dev(loadp,x) [expr {$yb - 0.6}]
wire m3 $xbleedn [expr {$yb - 1.2}] $xbleedn [expr {[lindex $bleedy end] + 2.55}]
via2 $xbleedn [expr {$yb - 1.2}]
wire m2 $xbleedn [expr {$yb - 1.2}] $dev(loadn,x) [expr {$yb - 1.2}]
set yref 5.5
wire m2 $xbleedg $yref $dev(tailb,right) $yref
via2 $xbleedg $yref
wire m3 $xbleedg $yref $xbleedg [expr {[lindex $bleedy end] + 3.15}]

# inputs, main pair from the right and trim pair from the left
foreach {net xv rows} [list INP [expr {$xe + 3.8}] [list $m1ygt $m2ygt] INN [expr {$xe + 4.6}] [list $m1ygb $m2ygb]] {
    foreach y $rows {
        wire m2 $mxr $y $xv $y
        via2 $xv $y
    }
    wire m3 $xv [lindex $rows 0] $xv [lindex $rows 1]
    pin $net m3 $xv [lindex $rows 1]
}
set xtrim [expr {-$xe - 2.5}]
wire m2 $xtrim $tygb $txl $tygb
wire m2 $xtrim $tygt $txl $tygt
pin TRP m2 $xtrim $tygb
pin TRN m2 $xtrim $tygt
pin IB m3 $xib $ygate
pin VDD m1 0 $dev(loadp,top)
wire m1 [expr {$xvss - 1.7}] 0 $xvss 0 0.23
pin VSS m1 [expr {$xvss - 1.5}] 0

finish_cell turc_preamp
