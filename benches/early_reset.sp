* TURC early reset: RST_N released as VDD reaches 1.62 V on a 100 ns ramp, then a late release
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include turc_harness.spice
.include turc_logic_cosim.spice

.param vdd=1.8
.param tclock=5n
.param ramp=100n
.param tcross={10n + ramp * 1.62 / vdd}

* input offsets given to the three comparators, in volts
.param offset1=0
.param offset2=0
.param offset3=0

vsupply supply 0 pwl(0 0 10n 0 {10n + ramp} {vdd})
vreference reference 0 pwl(0 0 10n 0 {10n + ramp} 0.9)
vbat battery 0 3.7

* Early release at the 1.62 V crossing. The logic then waits for BIAS_OK,
* which takes up to 1 us at ss_cold, so the late release comes at 1.65 us.
vrst reset 0 pwl(0 0 {tcross} 0 {tcross + 0.1n} {vdd}
+ 1.6u {vdd} 1.6001u 0 1.65245u 0 1.65255u {vdd})

* offsets read back in the control section
voffset1 offset_node1 0 {offset1}
voffset2 offset_node2 0 {offset2}
voffset3 offset_node3 0 {offset3}
roffset1 offset_node1 0 1meg
roffset2 offset_node2 0 1meg
roffset3 offset_node3 0 1meg

.control
set num_threads=1

* Offsets
* Raising the threshold of every finger on the INP side of a main pair by
* the same amount moves that comparator's trip point up by it, on top of
* the corner's own shift, which is read first. The reset sets the devices up
* so that their parameters can be read; without it ngspice crashes.
reset
foreach k 1 2 3
  let shift = @voffset{$k}[dc]
  foreach finger 1 2 3 4 5 6
    let base = @m.xturc.xcomp{$k}.xpreamp.xmainp{$finger}.msky130_fd_pr__nfet_01v8_lvt[delvto]
    let moved = base + shift
    alter @m.xturc.xcomp{$k}.xpreamp.xmainp{$finger}.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&moved
  end
end

save v(clk) v(rst_n) v(cal_done)
+ v(xturc.trim1_4) v(xturc.trim1_3) v(xturc.trim1_2) v(xturc.trim1_1) v(xturc.trim1_0)
+ v(xturc.trim2_4) v(xturc.trim2_3) v(xturc.trim2_2) v(xturc.trim2_1) v(xturc.trim2_0)
+ v(xturc.trim3_4) v(xturc.trim3_3) v(xturc.trim3_2) v(xturc.trim3_1) v(xturc.trim3_0)
tran 250p 1.92u
set wr_singlescale
set wr_vecnames
wrdata early_reset.dat v(clk) v(rst_n) v(cal_done)
+ v(xturc.trim1_4) v(xturc.trim1_3) v(xturc.trim1_2) v(xturc.trim1_1) v(xturc.trim1_0)
+ v(xturc.trim2_4) v(xturc.trim2_3) v(xturc.trim2_2) v(xturc.trim2_1) v(xturc.trim2_0)
+ v(xturc.trim3_4) v(xturc.trim3_3) v(xturc.trim3_2) v(xturc.trim3_1) v(xturc.trim3_0)
.endc
.end
