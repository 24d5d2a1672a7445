* TURC hysteresis: trip points, width and the held rising point of comparator 2
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include hysteresis_comp.spice

.param vdd=1.8
.param centre=0

* Sequence, from benches/hysteresis_bench.sv
* The tap sits 10 mV below VREF through calibration and the quiet edges.
* When the shift applies it steps to the rising trip point's design value,
* VREF + 6.12 mV, under the ripple for the 200 decisions of the hold window.
* It then goes to VREF + 12 mV, to VREF - 2 mV and down at 8 mV/us (40 uV a
* clock cycle) until ABOVE2 falls, then to VREF + 2 mV and up until ABOVE2
* rises. scripts/check.tcl reads each trip on the tap itself just before the
* deciding clock edge, so neither the tap's lag behind the source nor the
* two edges from a decision to ABOVE2 enter it; half a ramp step remains
* (20 uV, 0.002% of the threshold).

.control
set num_threads=1
* With a code model in the circuit ngspice lowers trtol from 7 to 1 for the
* whole run. The analog part keeps the default, as in the benches without one.
set xtrtol=7

* Ripple
* A new value every 5.3 ns, +3.06 mV or -3.06 mV as the minimal standard
* generator (x = 16807 x mod 2^31 - 1, seed 11) lies above or below half its
* range, linear in between, added at the source. The period is a little
* longer than the clock's, so the clock edges walk through the ripple's
* segments. The generator is written out here because a deck may not set
* ngspice's own seed.
let count = 1000
let points = vector(2 * count)
let state = 11
let k = 0
while k lt count
  let state = 16807 * state - 2147483647 * floor(16807 * state / 2147483647)
  let points[2 * k] = k * 5.3e-9
  let points[2 * k + 1] = 3.06e-3 * (2 * (state gt 1073741823) - 1)
  let k = k + 1
end
alter @vripple[pwl] = points

save v(ck2) v(tap) v(source) v(above2) v(cal_done) v(window) v(falling) v(rising) v(finished)
save v(trim2_4) v(trim2_3) v(trim2_2) v(trim2_1) v(trim2_0) v(xcomp.latp) v(xcomp.latn)
stop when v(finished) > 1.4
tran 100p 5u
set wr_singlescale
set wr_vecnames
wrdata hysteresis.dat v(ck2) v(tap) v(source) v(above2) v(cal_done) v(window) v(falling) v(rising) v(trim2_4) v(trim2_3) v(trim2_2) v(trim2_1) v(trim2_0) v(xcomp.latp) v(xcomp.latn)
.endc
.end
