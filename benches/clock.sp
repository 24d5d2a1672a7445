TURC clock buffer: edges and delay with the latches and the logic as loads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/turc_clkbuf.spice
.include ../circuits/turc_latch.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/logic/turc_logic.spice
.param vdd=1.8

vsupply vdd 0 {vdd}

* clock as in the harness, 50 ps edges through 50 Ohm
vclock clocksrc 0 pulse(0 {vdd} 2n 50p 50p 2.45n 5n)
rclock clocksrc clk 50
xclock clk ck1 ck2 ck3 ckl vdd 0 turc_clkbuf
cwire_clkb xclock.clkb 0 5f

* latch loads, inputs at a preamp output level 50 mV apart
vlatchp latchp 0 1.3
vlatchn latchn 0 1.25
xlatch1 ck1 latchp latchn out1p out1n vdd 0 turc_latch
xlatch2 ck2 latchp latchn out2p out2n vdd 0 turc_latch
xlatch3 ck3 latchp latchn out3p out3n vdd 0 turc_latch

* the synthesised logic on CKL, held in reset so that only its clock pins move
xlogic ckl 0 0 0 0 0 0 0 cal
+ t14 t13 t12 t11 t10 t24 t23 t22 t21 t20 t34 t33 t32 t31 t30
+ above3 above2 above1 uv r43 r32 r21 done vdd 0 turc_logic

* wire estimates of the harness
cck1 ck1 0 10f
cck2 ck2 0 10f
cck3 ck3 0 10f
cckl ckl 0 10f

.control
set num_threads=1
save v(vdd) v(clk) v(ck1) v(ckl) i(vsupply) i(vclock)
tran 10p 16n

let low = 0.1 * v(vdd)[0]
let mid = 0.5 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
let missing = 0

* third cycle, 12 to 16 ns
* Each measure starts at -1, because a failed one leaves its vector as it was.
foreach name clockrise clockfall ck1low ck1high ck1mid ck1fallhigh ck1falllow ck1fallmid ckllow cklhigh cklmid cklfallhigh cklfalllow
  let $name = -1
end
let supply = 1
meas tran clockrise when v(clk)=$&mid rise=3
meas tran clockfall when v(clk)=$&mid fall=3
meas tran ck1low when v(ck1)=$&low rise=3
meas tran ck1high when v(ck1)=$&high rise=3
meas tran ck1mid when v(ck1)=$&mid rise=3
meas tran ck1fallhigh when v(ck1)=$&high fall=3
meas tran ck1falllow when v(ck1)=$&low fall=3
meas tran ck1fallmid when v(ck1)=$&mid fall=3
meas tran ckllow when v(ckl)=$&low rise=3
meas tran cklhigh when v(ckl)=$&high rise=3
meas tran cklmid when v(ckl)=$&mid rise=3
meas tran cklfallhigh when v(ckl)=$&high fall=3
meas tran cklfalllow when v(ckl)=$&low fall=3
meas tran supply avg i(vsupply) from=12n to=16n

* load on the CLK pin, the charge the source delivers through a rising edge
let clkcharge = 1
let chargestart = clockrise - 0.5e-9
let chargestop = clockrise + 1.5e-9
meas tran clkcharge integ i(vclock) from=$&chargestart to=$&chargestop
if clkcharge ge 0
  let missing = missing + 1
end
foreach name clockrise clockfall ck1low ck1high ck1mid ck1fallhigh ck1falllow ck1fallmid ckllow cklhigh cklmid cklfallhigh cklfalllow
  if $name lt 0
    let missing = missing + 1
  end
end
if supply gt 0
  let missing = missing + 1
end

let ck1_rise_ps = 1e12 * (ck1high - ck1low)
let ck1_fall_ps = 1e12 * (ck1falllow - ck1fallhigh)
let ckl_rise_ps = 1e12 * (cklhigh - ckllow)
let ckl_fall_ps = 1e12 * (cklfalllow - cklfallhigh)
let edge_ps = max(max(ck1_rise_ps, ck1_fall_ps), max(ckl_rise_ps, ckl_fall_ps))
let ck1_delay_ps = 1e12 * (ck1mid - clockrise)
let ck1_fall_delay_ps = 1e12 * (ck1fallmid - clockfall)
let ckl_delay_ps = 1e12 * (cklmid - clockrise)
let supply_uw = -1e6 * supply * v(vdd)[0]
let clk_load_ff = -1e15 * clkcharge / v(vdd)[0]
if missing = 0
  echo "ck1_rise_ps = $&ck1_rise_ps"
  echo "ck1_fall_ps = $&ck1_fall_ps"
  echo "ckl_rise_ps = $&ckl_rise_ps"
  echo "ckl_fall_ps = $&ckl_fall_ps"
  echo "edge_ps = $&edge_ps"
  echo "ck1_delay_ps = $&ck1_delay_ps"
  echo "ck1_fall_delay_ps = $&ck1_fall_delay_ps"
  echo "ckl_delay_ps = $&ckl_delay_ps"
  echo "supply_uw = $&supply_uw"
  echo "clk_load_ff = $&clk_load_ff"
else
  echo "clock bench: $&missing measures missing, no figures"
end
.endc
.end
