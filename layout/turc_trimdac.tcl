# turc_trimdac: VREF resistor string and 5-level transmission-gate tree
source layout/draw.tcl
start_cell turc_trimdac

# The tree stands in columns 4.6 um apart, in the order of a walk through it,
# so each output reaches its parent along one track of the channel between
# the NMOS and PMOS rows. Leaves take their inputs 2.3 um either side of the
# column, which puts the string taps on the same 4.6 um pitch right below.
# The reference mux stands next to the root, over the half-step segment that
# feeds it, so TRP and TRN leave side by side. Gate tracks run under the NMOS
# row and over the PMOS row, fed from the code inverters at the left end.
# The PMOS well is on VREF.
set unitl 1.4
set bottomunits 12
set bottoml 77.37
set rowtop -18.75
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
    mos inv${i}n nfet_01v8 1.68 0.15 $xi 0
    mos inv${i}p pfet_01v8 3.36 0.15 $xi $yp
    set ynm [expr {0.785 + 1.68 / 2.0}]
    set ypm [expr {$yp + 0.83 + 3.36 / 2.0}]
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
    pin $name m3 $xi [expr {-0.8 - 1.2 * $i}]
}

# string, unit k between taps k and k + 1
set ys -12.0
set ytop [expr {$ys + $unitl / 2.0 + 0.995}]
set ybot [expr {$ys - $unitl / 2.0 - 0.995}]
for {set k 0} {$k < 32} {incr k} {
    set tap($k) [expr {$pitch * $k + ($k < 16 ? -2.3 : 2.3)}]
}
for {set k 0} {$k < 31} {incr k} {
    if {$k == 15} continue
    set xu [expr {($tap($k) + $tap([expr {$k + 1}])) / 2.0}]
    res unit$k 0p35 $unitl $xu $ys
    wire m1 $xu $ybot $tap($k) $ybot
    wire m1 $xu $ytop $tap([expr {$k + 1}]) $ytop
}

# half step, two parallel pairs between taps 15 and 16, on the same 2.3 um
# pitch as the units, with HALF in the middle under the reference mux
set xhalf [expr {$tap(15) + 4.6}]
foreach {name offset} {half0 1.15 half1 3.45 half2 5.75 half3 8.05} {
    res $name 0p35 $unitl [expr {$tap(15) + $offset}] $ys
}
wire m1 $tap(15) $ybot [expr {$tap(15) + 3.45}] $ybot
wire m1 [expr {$tap(15) + 1.15}] $ytop $xhalf $ytop
wire m1 $xhalf $ybot [expr {$tap(15) + 8.05}] $ybot
wire m1 [expr {$tap(15) + 5.75}] $ytop $tap(16) $ytop
set tap(half) $xhalf

# dummies, shorted and tied to VSS, so no node of theirs floats in the
# extraction (a floating one leaves the operating point singular)
foreach {name xu} [list dummy0 -4.6 dummy1 [expr {$tap(31) + 2.3}]] {
    res $name 0p35 $unitl $xu $ys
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
    set yr [expr {$rowtop - 0.9 * $j}]
    lying_res bottom$j $bottoml 0 [expr {$yr - 0.175}]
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
wire m1 $xleft $rowtop $tap(0) $rowtop
wire m1 $tap(0) $rowtop $tap(0) $ybot
set yend [expr {$rowtop - 0.9 * ($bottomunits - 1)}]
wire m1 $xleft $yend -5.5 $yend
wire m1 -5.5 [expr {$rowtop - 0.9 * $bottomunits}] -5.5 0

# rails and wells
set xl -20.5
set xr [expr {$tap(31) + 0.5}]
wire m1 $xl 0 [expr {$tap(31) + 3.0}] 0 0.23
wire m1 -19.8 $yp -5.2 $yp 0.23
rect nwell -20.06 [expr {$yp - 0.27}] -4.94 [expr {$yp + 3.36 + 1.66 + 0.27}]
wire m1 -1.78 $yp $xr $yp 0.23
rect nwell -2.05 [expr {$yp - 0.27}] [expr {$xr + 0.27}] [expr {$yp + 5.93}]
stack $tap(31) $yp

# ports
wire m3 [expr {15 * $pitch}] $ypp [expr {15 * $pitch}] 20.0
wire m3 $out(trn) $ypp $out(trn) 20.0
pin TRP m3 [expr {15 * $pitch}] 20.0
pin TRN m3 $out(trn) 20.0
pin VREF m3 $tap(31) $ytop
wire m1 -22.2 0 $xl 0 0.23
wire m1 -25.7 $yp -19.8 $yp 0.23
pin VSS m1 -22.0 0
pin VDD m1 -25.5 $yp

finish_cell turc_trimdac
