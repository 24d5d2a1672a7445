# turc_latch: StrongARM latch, evaluates while CLK is high
source layout/draw.tcl
start_cell turc_latch

# Mirror-symmetric about x = 0. The cross-coupled NMOS flank the tail and
# the cross-coupled PMOS stand right above them, so each side is an
# inverter in one column: its gates on a metal2 line at the column centre
# and its drains on a metal3 line 1.05 um inside it. Two short metal2
# straps in the channel cross the sides over. The input pair and the
# precharge switches stand outside the columns, and each output leaves over
# the top of its reset switch to x = -8.15 or 8.15, right under the buffer
# input.
set yp 7.6
set xcross 2.655
set xdrain 1.6
set xoutend 8.15
set yleg 11.2
array set strap {n 6.1 p 6.8}
set yjoin [expr {$yp + 1.3}]

# NMOS row on VSS, PMOS row on VDD
mos tail nfet_01v8 4 0.15 0 0
foreach {side far} {n -1 p 1} {
    set input [expr {$side eq "n" ? "inp" : "inn"}]
    mos ncross$side nfet_01v8 2 0.3 [expr {$far * $xcross}] 0
    mos $input nfet_01v8 4 0.5 [expr {$far * ($xcross + 0.865 + 1.0 + 0.965)}] 0
    mos pcross$side pfet_01v8_lvt 3 0.35 [expr {$far * $xcross}] $yp
    mos reset$side pfet_01v8 1 0.15 [expr {$far * ($xcross + 0.89 + 1.0 + 0.79)}] $yp
    mos resetx$side pfet_01v8 1 0.15 [expr {$far * ($xcross + 0.89 + 2.0 + 2.37)}] $yp
}

# rails and well
set xl [expr {$dev(resetxn,x) - $dev(resetxn,halfw)}]
set xr [expr {$dev(resetxp,x) + $dev(resetxp,halfw)}]
set xnl [expr {$dev(inp,x) - $dev(inp,halfw)}]
set xnr [expr {$dev(inn,x) + $dev(inn,halfw)}]
wire m1 $xnl 0 $xnr 0 0.23
wire m1 $xl $yp $xr $yp 0.23
# The well reaches y = 13.13, where it meets the buffer's, because a gap
# between them would be under the nwell spacing.
rect nwell [expr {$xl - 0.27}] [expr {$yp - 0.27}] [expr {$xr + 0.27}] 13.13

# tail, input pair sources on the outer strips
foreach t {inp,left tail,left inn,right} { via1 $dev($t) 1.1 }
wire m2 $dev(inp,left) 1.1 $dev(inn,right) 1.1
set xs [gapx tail ncrossp]
wire m1 $dev(tail,right) 1.5 $xs 1.5
wire m1 $xs 1.5 $xs 0

# VDD sources
foreach {a b strips} {resetxn resetn {resetxn,right} resetn pcrossn {resetn,right pcrossn,left}
                      pcrossp resetp {pcrossp,right resetp,left} resetp resetxp {resetxp,left}} {
    set xs [gapx $a $b]
    foreach strip $strips { wire m1 $dev($strip) $yjoin $xs $yjoin }
    wire m1 $xs $yjoin $xs $yp
}

# outputs
# Side n is OUTN: the drains of its column and of resetn, and the gates of
# the other column.
foreach {side other far} {n p -1 p n 1} {
    set out OUT[string toupper $side]
    set xd [expr {$far * $xdrain}]
    set xg [expr {$far * $xcross}]
    set xother [expr {-$far * $xcross}]
    set strip [expr {$far < 0 ? "right" : "left"}]
    set outer [expr {$far < 0 ? "left" : "right"}]
    set reset reset$side

    # drain line
    via1 $dev(ncross$side,$strip) 2.0
    wire m2 $dev(ncross$side,$strip) 2.0 $xd 2.0
    via2 $xd 2.0
    wire m3 $xd 2.0 $xd $yjoin
    via1 $dev(pcross$side,$strip) $yjoin
    via1 $dev($reset,$outer) $yjoin
    wire m2 $dev($reset,$outer) $yjoin $xd $yjoin
    via2 $xd $yjoin

    # gate line of this column, OUT of the other side
    gatevia ncross$side top via1
    gatevia pcross$side bottom via1
    wire m2 $xg $dev(ncross$side,gatetop) $xg $dev(pcross$side,gatebottom)

    # strap to the gate line of the other column
    via2 $xd $strap($side)
    wire m2 $xd $strap($side) $xother $strap($side)

    # leg to the buffer input over the reset switch
    set xreset $dev($reset,$outer)
    via2 $xreset $yjoin
    wire m3 $xreset $yjoin $xreset $yleg
    via2 $xreset $yleg
    set xend [expr {$far * $xoutend}]
    wire m2 $xreset $yleg $xend $yleg
    pin $out m2 $xend $yleg
}

# inner nodes to their precharge switches
# The runs stay outside the output columns and below the output legs, and
# mirror each other, so the couplings of OUTP and OUTN to XN and XP come in
# equal pairs. Unequal ones gave the drawn comparator 1.3 mV of offset.
set yx 6.6
foreach {a b reset strip} {inp ncrossn resetxn left ncrossp inn resetxp right} {
    set xs [gapx $a $b]
    set xd $dev($reset,$strip)
    wire m1 $dev($a,right) 2.2 $dev($b,left) 2.2
    stack $xs 2.2
    wire m3 $xs 2.2 $xs $yx
    via2 $xs $yx
    wire m2 $xs $yx $xd $yx
    wire m2 $xd $yx $xd $yjoin
    via1 $xd $yjoin
}

# clock, reset gates on top, tail gate at the bottom
# The clock comes down on metal4, which keeps it further from the two
# output drain lines beside it.
foreach d {resetxn resetn resetp resetxp} { gatevia $d top via1 }
set yc $dev(resetn,gatetop)
wire m2 $dev(resetxn,x) $yc $dev(resetxp,x) $yc
gatevia tail bottom
tower 0 $yc 2 4
tower 0 $dev(tail,gatebottom) 3 4
wire m4 0 $yc 0 $dev(tail,gatebottom)
wire m3 0 $dev(tail,gatebottom) 0 -1.0
pin CLK m3 0 -1.0

# inputs
foreach {d name} {inp INP inn INN} {
    gatevia $d bottom
    wire m3 $dev($d,x) $dev($d,gatebottom) $dev($d,x) -1.0
    pin $name m3 $dev($d,x) -1.0
}

# supply taps at the row ends, clear of the output wiring
wire m1 $xnr 0 7.4 0 0.23
wire m1 $xr $yp 9.6 $yp 0.23
pin VSS m1 7.2 0
pin VDD m1 9.4 $yp

finish_cell turc_latch
