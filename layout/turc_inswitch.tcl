# turc_inswitch: two T-switches, TAP to INP and VREF to INN
source layout/draw.tcl
start_cell turc_inswitch

# One T-switch of four columns, an NMOS and a PMOS on the same gate each:
# the middle shunt under the outer gate, the output shunt under the inner
# gate, then the two NMOS gates under the charge dummies. The outer PMOS has
# its own well on the switch input and the other three share a well on the
# middle node.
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

tee 0 TAP MIDP INP
tee 15.0 VREF MIDN INN

# The switch input takes the top track, clear of the VREF shunts below it.
array set track [channel {VREF MIDP MIDN INN INP CAL CALB TAP} 7.6 0.7]
wire m1 -1.2 0 26.0 0 0.23
# inputs and outputs at the left end, towards the preamp, and the
# controls at the right end, towards the CAL inverter
foreach net {INP INN VREF} {
    lassign $track($net) xleft xright y
    pin $net m3 $xleft $y
}
foreach net {CAL CALB TAP} {
    lassign $track($net) xleft xright y
    pin $net m3 $xright $y
}
pin VSS m1 12.4 0

finish_cell turc_inswitch
