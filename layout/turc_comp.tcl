# turc_comp: the comparator core, its blocks placed as cells and joined
source layout/draw.tcl
start_cell turc_comp

# CAL inverter for the input switch, a cell of its own drawn afresh and
# written before any block is loaded
file delete -force turc_calinv.mag
load turc_calinv
column calb 0 0.42 0.84 CAL {rail CALB rail CALB} 4.3
array set calinv [channel {CAL CALB} 2.7 0.8]
wire m1 -2.5 0 1.2 0 0.23
wire m1 -2.5 4.3 1.2 4.3 0.23
rect nwell -1.3 4.03 1.3 7.1
pin CAL m3 [lindex $calinv(CAL) 0] [lindex $calinv(CAL) 2]
pin CALB m3 [lindex $calinv(CALB) 1] [lindex $calinv(CALB) 2]
pin VSS m1 -2.3 0
pin VDD m1 -2.3 4.3
writeall force

# placement
# The trim DAC fills the left. The preamp stands at its right end with the
# trim pair facing it, and the right column holds the input switch at the
# bottom, level with the main pair, and the latch with the buffer on it,
# level with the preamp outputs.
array set origin {
    turc_trimdac  {0 0}
    turc_preamp   {172.8 -29.5}
    turc_inswitch {199.8 -29.5}
    turc_latch    {210.0 -3.8}
    turc_buffer   {210.0 9.6}
    turc_calinv   {229.5 -21.0}
}

array set ports {
    turc_trimdac  {TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CAL TRP TRN VREF VDD VSS}
    turc_preamp   {INP INN TRP TRN IB OUTP OUTN VDD VSS}
    turc_inswitch {INP INN VREF CAL CALB TAP VSS}
    turc_latch    {CLK INP INN OUTP OUTN VDD VSS}
    turc_buffer   {INP INN OUT VDD VSS}
    turc_calinv   {CAL CALB VDD VSS}
}

# port positions in the top cell, read from the labels of each block
foreach cell [array names origin] {
    load $cell
    lassign $origin($cell) ox oy
    foreach name $ports($cell) {
        box 0 0 0 0
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        if {$x1 == 0 && $x2 == 0} { error "no label $name in $cell" }
        set term($cell,$name) [list [expr {($x1 + $x2) / 400.0 + $ox}] [expr {($y1 + $y2) / 400.0 + $oy}]]
    }
}
load turc_comp
foreach cell [array names origin] {
    lassign $origin($cell) ox oy
    box [internal $ox] [internal $oy] [internal $ox] [internal $oy]
    getcell $cell child 0 0
}

proc at {cell name} {
    global term
    return $term(turc_$cell,$name)
}

# a metal4 route through the given corners, with a tower at each end
proc route {from to points} {
    tower {*}[lindex $points 0] $from 4
    tower {*}[lindex $points end] $to 4
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        wire m4 {*}$a {*}$b
    }
}

# trim DAC to the trim pair, over the top of the trim DAC
lassign [at trimdac TRP] xa ya
lassign [at preamp TRP] xb yb
route 3 2 [list [list $xa $ya] [list $xa [expr {$ya - 0.8}]] [list [expr {$xb - 0.76}] [expr {$ya - 0.8}]] \
                [list [expr {$xb - 0.76}] $yb] [list $xb $yb]]
lassign [at trimdac TRN] xa ya
lassign [at preamp TRN] xb yb
route 3 2 [list [list $xa $ya] [list $xb $ya] [list $xb $yb]]

# input switch to the main pair
# Each route lands on the metal3 riser that joins the two rows of the pair,
# INN low and INP high, so they need not cross.
lassign [at inswitch INN] xa ya
lassign [at preamp INN] xb yb
route 3 3 [list [list $xa $ya] [list $xb $ya]]
lassign [at inswitch INP] xa ya
lassign [at preamp INP] xb yb
set yjoin [expr {$yb - 5.6}]
route 3 3 [list [list $xa $ya] [list $xa $yjoin] [list $xb $yjoin]]

# reference from the top of the string to the input switch, under the preamp
lassign [at trimdac VREF] xa ya
lassign [at inswitch VREF] xb yb
route 3 3 [list [list $xa $ya] [list $xa -24.0] [list $xb -24.0] [list $xb $yb]]

# preamp to latch, under the latch
# OUTP rises to its latch input on metal3, under the OUTN route.
lassign [at preamp OUTP] xa ya
lassign [at latch INP] xb yb
set ylow [expr {$yb - 1.6}]
tower $xa $ya 3 4
wire m4 $xa $ya $xa $ylow
netlabel PREP m4 $xa [expr {($ya + $ylow) / 2.0}]
wire m4 $xa $ylow $xb $ylow
via3 $xb $ylow
wire m3 $xb $ylow $xb $yb
lassign [at preamp OUTN] xa ya
lassign [at latch INN] xb yb
route 3 3 [list [list $xa $ya] [list $xa [expr {$yb - 0.8}]] [list $xb [expr {$yb - 0.8}]] [list $xb $yb]]
netlabel PREN m4 $xa [expr {($ya + $yb - 0.8) / 2.0}]

# latch outputs straight up into the buffer inputs
# Both risers start at the lower output track, so each output carries the
# same length of wire.
set ystart [expr {min([lindex [at latch OUTP] 1], [lindex [at latch OUTN] 1])}]
foreach {side net} {P LATP N LATN} {
    lassign [at latch OUT$side] xa ya
    lassign [at buffer IN$side] xb yb
    wire m2 $xa $ystart $xb $yb
    netlabel $net m2 $xa [expr {($ya + $yb) / 2.0}]
}

# CAL and its complement
lassign [at inswitch CAL] xa ya
lassign [at calinv CAL] xb yb
set xfar [expr {$xb + 2.0}]
route 3 3 [list [list $xa $ya] [list $xb $ya] [list $xb $yb]]
wire m4 $xb $ya $xfar $ya
lassign [at trimdac CAL] xc yc
route 3 4 [list [list $xc $yc] [list $xc -26.8] [list $xfar -26.8] [list $xfar $ya]]
lassign [at calinv CALB] xa ya
lassign [at inswitch CALB] xb yb
route 3 3 [list [list $xa $ya] [list $xb $ya] [list $xb $yb]]

# supplies
# VSS comes from a metal5 bus along the bottom and VDD from one along the
# top. The latch, the buffer and the CAL inverter take VDD on a metal4 line
# over the buffer's rail, since the buffer's VSS drop stands between them
# and the top bus.
set yvss -28.5
set yvdd 21.0
set xs {}
foreach cell {trimdac preamp inswitch latch buffer calinv} {
    lassign [at $cell VSS] x y
    tower $x $y 1 5
    wire m5 $x $y $x $yvss
    lappend xs $x
}
wire m5 [tcl::mathfunc::min {*}$xs] $yvss [tcl::mathfunc::max {*}$xs] $yvss
pin VSS m5 [tcl::mathfunc::min {*}$xs] $yvss

lassign [at latch VDD] xa ya
lassign [at buffer VDD] xb yb
wire m1 $xa $ya $xb $ya
wire m1 $xb $ya $xb $yb
tower $xb $yb 1 4
lassign [at calinv VDD] xc yc
tower $xc $yc 1 4
wire m4 $xc $yc $xc $yb
set xdrop 194.5
wire m4 $xdrop $yb $xc $yb
tower $xdrop $yb 4 5
wire m5 $xdrop $yb $xdrop $yvdd
set xs [list $xdrop]
foreach cell {trimdac preamp} {
    lassign [at $cell VDD] x y
    tower $x $y 1 5
    wire m5 $x $y $x $yvdd
    lappend xs $x
}
wire m5 [tcl::mathfunc::min {*}$xs] $yvdd [tcl::mathfunc::max {*}$xs] $yvdd
pin VDD m5 [tcl::mathfunc::min {*}$xs] $yvdd

# ports on the block pins
foreach {cell name} {inswitch TAP trimdac VREF latch CLK trimdac CAL preamp IB buffer OUT
                     trimdac TRIM0 trimdac TRIM1 trimdac TRIM2 trimdac TRIM3 trimdac TRIM4} {
    pin $name m3 {*}[at $cell $name]
}

# Only the top is saved. Magic rewrites the generated devices of the blocks
# loaded here at half their scale, which breaks them.
save turc_comp
quit -noprompt
