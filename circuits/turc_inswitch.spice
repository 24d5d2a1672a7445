* turc_inswitch: input T-switches, tap to INP and VREF to INN

* one T-switch: outer gate, middle node, inner gate, and a shunt on each
* While CAL is high both gates are off and both shunts hold MID and OUT on
* VREF. A tap above VDD makes the outer PMOS leak (its gate is only at VDD),
* but that leak ends in VREF through the middle shunt, and the inner gate sees
* only a few mV across it, so OUT stays on VREF.
* The shunts are NMOS only. With CAL low their gates sit at 0 V and both ends
* at 0.5 V or more, so they never conduct from a tap above VDD.
.subckt turc_inswitch_tee IN CAL CALB OUT VREF VDD VSS

* outer gate, PMOS in its own n-well on IN, which can sit above VDD or be
* present with VDD off
* The PMOS are w=8, half the first cut's tap gate, because every channel
* and overlap charge they take when CAL falls comes out of the taps. Two in
* series give 3.5 kOhm near 0.9 V at ss_cold (inswitch bench), small against
* the divider's 15 to 20 kOhm.
xouterp MID CAL IN IN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoutern MID CALB IN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* middle shunt, carries the outer gate leak into VREF
xmidshunt MID CAL VREF VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inner gate, n-well on MID, which is on VREF whenever this gate is off
xinnerp OUT CAL MID MID sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinnern OUT CALB MID VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* charge dummies, PMOS of the gate size with source and drain on MID
* They turn off as the gates turn on and give back most of the channel and
* overlap charge, so the taps lose less when CAL falls.
xdummy1 MID CALB MID MID sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdummy2 MID CALB MID MID sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output shunt, holds the preamp input on VREF in calibration
* w=6, because it must also pull the input down to VREF from a tap above it
* when a reset comes during operation. With its source on VREF its VGS is
* only VDD - 0.9 V. At w=2 the early_reset row failed at ss_cold (a reset
* during operation left codes up to 17 apart), and a scratch deck with the
* preamp as load showed the input 97 mV high 60 ns after CAL rose from a
* 1.23 V tap; at w=6 it is 3 uV.
xoutshunt OUT CAL VREF VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends turc_inswitch_tee

.subckt turc_inswitch TAP VREF CAL CALB INP INN VDD VSS

* tap side
xteep TAP CAL CALB INP VREF VDD VSS turc_inswitch_tee

* VREF side, the same switch with VREF at its input
* It switches with CAL like the tap side, so INN carries the same junctions
* and takes the same charge on each CAL edge.
xteen VREF CAL CALB INN VREF VDD VSS turc_inswitch_tee

.ends turc_inswitch
