* TURC handover: first ratio outputs after a calibration that ends at vstart
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include turc_harness.spice
.include turc_logic_cosim.spice

.param vdd=1.8
.param tclock=5n
.param vstart=4.3

vsupply supply 0 {vdd}
vreference reference 0 0.9
vrst reset 0 pwl(0 0 52.45n 0 52.55n {vdd})
vbat battery 0 {vstart}

.control
set num_threads=1
* With a code model in the circuit ngspice lowers trtol from 7 to 1 for the
* whole run. The analog part keeps the default, as in the benches without one.
set xtrtol=7
save v(clk) v(vbat) v(cal_done) v(uv) v(r43) v(r32) v(r21) v(above1) v(above2) v(above3) v(xturc.cal) v(xturc.tap3) v(vref) v(xturc.ck3)
tran 250p 380n

* TAP3 at the first registered decision against its static level
* While CAL is high the tap is off its switch and sits at its static level.
* When CAL falls every input network, held on VREF, takes charge from its
* tap, and TAP1 and TAP2 pull TAP3 down through the string for tens of ns.
* The decision register first loads on the 18th edge after the one that
* lowers CAL, and it loads what the latch decided on the 17th. TAP3 is read
* as that 17th edge starts to rise at CK3 (10% of VDD), ahead of its kickback.
* Each measure starts out of range, because a failed one keeps its value.
let half = @vsupply[dc] / 2
let edge_start = @vsupply[dc] / 10
let tap3diff = v(xturc.tap3) - v(vref)
let cal_fall = -1
let decision_edge = -1
let static3 = 99
let recovered3 = 99
meas tran cal_fall when v(xturc.cal)=$&half fall=1
meas tran decision_edge when v(xturc.ck3)=$&edge_start rise=17 td=$&cal_fall
let before = cal_fall - 2n
meas tran static3 find tap3diff at=$&before
meas tran recovered3 find tap3diff at=$&decision_edge
if (cal_fall gt 0) & (decision_edge gt cal_fall)
  if static3 lt 99
    if recovered3 lt 99
      let tap3_static_mv = static3 * 1e3
      let tap3_after_cal_mv = recovered3 * 1e3
      let tap3_shortfall_mv = tap3_static_mv - tap3_after_cal_mv
      let first_decision_ns = (decision_edge - cal_fall) * 1e9
      echo "first_decision_ns = $&first_decision_ns"
      echo "tap3_static_mv = $&tap3_static_mv"
      echo "tap3_after_cal_mv = $&tap3_after_cal_mv"
      echo "tap3_shortfall_mv = $&tap3_shortfall_mv"
    end
  end
end

set wr_singlescale
set wr_vecnames
wrdata handover.dat v(clk) v(vbat) v(cal_done) v(uv) v(r43) v(r32) v(r21) v(above1) v(above2) v(above3)
.endc
.end
