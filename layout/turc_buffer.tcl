# turc_buffer: set-reset latch that takes only a separated decision, with an output inverter
source layout/draw.tcl
start_cell turc_buffer

# One column per gate, a PMOS on the VDD rail at y = 0 and an NMOS on the
# VSS rail above it, their common gate a metal1 line across the channel
# between them. Every device has its diffusion edge on the channel line of
# its row and reaches its rail with its own strips, so no gate line is
# longer than the channel. Neighbours share guard rings, and strips of one
# net meet on a metal1 line over the shared ring side. The two halves
# mirror each other about x = 0, INN at the left end and INP at the right,
# so both latch outputs see the same wire.

# columns: name, NMOS w, PMOS w, gate, NMOS strips, PMOS strips (left right)
# Sizes as in circuits/turc_buffer.spice.
set columns {
    highn 0.42 3 INN    {INNLOW rail}  {INNLOW rail}
    seta  0.84 2 INN    {rail SET}     {rail SETMIDP}
    setb  0.84 2 INPLOW {SET rail}     {SETMIDP SET}
    out   2    4 QB     {rail OUT}     {rail OUT}
    qba   0.84 3 SET    {rail QB}      {rail QBMIDP}
    qbb   0.84 3 Q      {QB rail}      {QBMIDP QB}
    qb    0.84 2 QB     {rail Q}       {Q QMIDP}
    qa    0.84 2 RESET  {Q rail}       {QMIDP rail}
    dummy 2    4 Q      {QDUMMY rail}  {QDUMMY rail}
    rstb  0.84 2 INNLOW {rail RESET}   {RESET RSTMIDP}
    rsta  0.84 2 INP    {RESET rail}   {RSTMIDP rail}
    highp 0.42 3 INP    {rail INPLOW}  {rail INPLOW}
}
# channel tracks from the bottom up, nets whose spans do not overlap on one
# Q and QB run a track apart, since coupling between them slows the NOR
# latch twice.
set tracks {QB {SET RESET} Q INNLOW INPLOW}

set pitch 1.58
set centregap 0.5
set halfring 0.79
set count [expr {[llength $columns] / 6}]
set half [expr {$count / 2}]
set firstx [expr {-($centregap / 2.0 + $halfring + ($half - 1) * $pitch)}]

set widest_n 0
set widest_p 0
foreach {name nw pw gate nstrips pstrips} $columns {
    set widest_n [expr {max($widest_n, $nw)}]
    set widest_p [expr {max($widest_p, $pw)}]
}
# The input joins are metal1, so they share the height of the first track.
set ytrack0 [expr {1.31 + $widest_p}]
set t 0
foreach group $tracks {
    foreach net $group { set ytrack($net) [expr {$ytrack0 + 0.5 * $t}] }
    incr t
}
set ytop [expr {$ytrack0 + 0.5 * ($t - 1) + 0.1 + 1.26 + $widest_n}]

# Neighbours of different widths would put their ring side contacts out of
# step on the shared side, so only the left side of each ring carries them,
# and the bars carry contacts on alternate columns.
#
# A strip that leaves for a neighbour or the channel ends on the line over
# the guard ring side, at x +-0.79 from the column. Each such end is kept
# as {net x y row} in ends.
set ends {}
set i 0
foreach {name nw pw gate nstrips pstrips} $columns {
    set c [expr {$firstx + $i * $pitch + ($i >= $half ? $centregap : 0)}]
    set contacts [expr {($i < $half ? $i : $count - 1 - $i) % 2 ? 0 : 100}]
    set column($i) $c

    # PMOS, rail side at the bottom, gate contact on top
    set pdifftop [expr {0.475 + $widest_p}]
    set pdiffbottom [expr {$pdifftop - $pw}]
    set pbar [expr {$pdiffbottom - 0.475}]
    box [internal [expr {$c - $halfring}]] [internal $pbar] [internal [expr {$c - $halfring}]] [internal $pbar]
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 ${name}p w $pw l 0.15 nf 1 \
        botc 0 grc 0 viagb $contacts
    set pgate [expr {$pdifftop + 0.32}]

    # NMOS, rail side at the top, gate contact underneath
    set ndiffbottom [expr {$ytop - 0.475 - $widest_n}]
    set ndifftop [expr {$ndiffbottom + $nw}]
    set nbar [expr {$ndiffbottom - 0.785}]
    box [internal [expr {$c - $halfring}]] [internal $nbar] [internal [expr {$c - $halfring}]] [internal $nbar]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 ${name}n w $nw l 0.15 nf 1 \
        topc 0 grc 0 viagt $contacts
    set ngate [expr {$nbar + 0.51}]

    foreach {row strips ystub yrail yfar} [list p $pstrips [expr {$pdifftop - 0.1}] 0 $pdiffbottom \
                                               n $nstrips [expr {$ndiffbottom + 0.1}] $ytop $ndifftop] {
        foreach net $strips sign {-1 1} {
            set xs [expr {$c + $sign * 0.22}]
            if {$net eq "rail"} {
                rect m1 [expr {$xs - 0.115}] $yrail [expr {$xs + 0.115}] $yfar
            } else {
                set xb [expr {$c + $sign * $halfring}]
                wire m1 $xs $ystub $xb $ystub
                lappend ends [list $net $xb $ystub $row]
            }
        }
    }

    # gate line across the channel
    wire m1 $c $pgate $c $ngate
    lappend ends [list $gate $c $pgate gate]
    incr i
}

# Lines over the ring sides, from each strip end to the channel track of
# its net, or from strip to strip where the net stays in its row
foreach end $ends {
    lassign $end net x y row
    lappend at($net) [list $x $y $row]
}
foreach net [array names at] {
    if {![info exists ytrack($net)]} {
        # OUT, QDUMMY and the series nodes, strips on one line; the input
        # gates are joined below
        if {[lindex $at($net) 0 2] eq "gate"} continue
        set ys [lmap spot $at($net) { lindex $spot 1 }]
        set x [lindex $at($net) 0 0]
        wire m1 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
        continue
    }
    set yt $ytrack($net)
    set xs {}
    foreach spot $at($net) {
        lassign $spot x y row
        if {$row ne "gate"} { wire m1 $x $y $x $yt }
        via1 $x $yt
        lappend xs $x
    }
    wire m2 [tcl::mathfunc::min {*}$xs] $yt [tcl::mathfunc::max {*}$xs] $yt 0.2
}

# inputs, each pair of gates joined on metal1, taken down on metal2 over
# the ring side between them to the latch output below
set ybottom -0.6
foreach {net a b} [list INN 0 1 INP [expr {$count - 2}] [expr {$count - 1}]] {
    wire m1 $column($a) $ytrack0 $column($b) $ytrack0
    set xin [expr {($column($a) + $column($b)) / 2.0}]
    via1 $xin $ytrack0 h
    wire m2 $xin $ytrack0 $xin $ybottom
    pin $net m2 $xin $ybottom
}

# output, up on metal3 from the NMOS strip over the NMOS row
set xout [expr {$column(3) + $halfring}]
set yout [expr {$ytop - 0.475 - $widest_n + 0.1}]
stack $xout $yout
wire m3 $xout $yout $xout [expr {$ytop + 1.0}]
pin OUT m3 $xout [expr {$ytop + 1.0}]

# rails and well
set xl [expr {$column(0) - $halfring}]
set xr [expr {$column([expr {$count - 1}]) + $halfring}]
wire m1 $xl 0 [expr {$xr + 1.6}] 0 0.23
wire m1 [expr {$xl - 1.6}] $ytop $xr $ytop 0.23
rect nwell [expr {$xl - 0.265}] -0.385 [expr {$xr + 0.265}] [expr {1.31 + $widest_p + 0.265}]
pin VDD m1 [expr {$xr + 1.5}] 0
pin VSS m1 [expr {$xl - 1.5}] $ytop

finish_cell turc_buffer
