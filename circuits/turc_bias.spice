* turc_bias: self-biased constant-gm reference with start-up and BIAS_OK

.subckt turc_bias VDD VSS IB1 IB2 IB3 BIAS_OK

* core, 5 uA a branch
* 20/4 units keep the pair in moderate inversion, and L = 4 um halves the
* supply sensitivity against L = 2 um
xn1 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* four repeated units of xn1 set K = 4
xn2a pgate ngate degen VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2b pgate ngate degen VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2c pgate ngate degen VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2d pgate ngate degen VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* LVT loads leave 0.7 V for the NMOS side at 1.62 V and -40 C
xp1 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 ngate pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* degeneration, 8 units of about 1.4 kOhm
xr1 degen r1 VSS sky130_fd_pr__res_high_po w=1.41 l=5.03
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=1.41 l=5.03
xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=1.41 l=5.03
xr4 r3 r4 VSS sky130_fd_pr__res_high_po w=1.41 l=5.03
xr5 r4 r5 VSS sky130_fd_pr__res_high_po w=1.41 l=5.03
xr6 r5 r6 VSS sky130_fd_pr__res_high_po w=1.41 l=5.03
xr7 r6 r7 VSS sky130_fd_pr__res_high_po w=1.41 l=5.03
xr8 r7 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=5.03

* outputs, two units each for 10 uA
xp3a IB1 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp3b IB1 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp4a IB2 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp4b IB2 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp5a IB3 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp5b IB3 pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* The pull-up is two long PMOS in series, about 0.5 uA. Once the core runs,
* the copy of xn1 pulls kick to VSS and xkick is cut off with VGS below zero.
* Narrower pull-ups are avoided because the W = 0.42 um bin of pfet_01v8 at
* L = 20 um stops ngspice at ss (negative pclm).
xpkicka kickmid VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpkickb kick VSS kickmid VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnkick kick ngate VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xkick pgate kick ngate VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* current detector
* The replica of xn2 runs from a string one unit longer (9/8 of R), so its
* current equals the PMOS copy at about 0.86 of the final current, and sense
* rises above that point at every corner.
xpsense sensetop pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The cascode with its gate at VSS starves the copy until VDD clears one
* standard PMOS VSG, where the core current is within a few percent of final.
* Without it BIAS_OK rose at 0.82 V on the slow ramp (ff, 125 C). Its own
* well on its source keeps the body effect from pushing that point to 1.5 V.
xpcasc sense VSS sensetop sensetop sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnsensea sense ngate replica VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnsenseb sense ngate replica VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnsensec sense ngate replica VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnsensed sense ngate replica VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrs1 replica s1 VSS sky130_fd_pr__res_high_po w=1.41 l=5.03
xrs2 s1 s2 VSS sky130_fd_pr__res_high_po w=1.41 l=5.03
xrs3 s2 s3 VSS sky130_fd_pr__res_high_po w=1.41 l=5.03
xrs4 s3 s4 VSS sky130_fd_pr__res_high_po w=1.41 l=5.03
xrs5 s4 s5 VSS sky130_fd_pr__res_high_po w=1.41 l=5.03
xrs6 s5 s6 VSS sky130_fd_pr__res_high_po w=1.41 l=5.03
xrs7 s6 s7 VSS sky130_fd_pr__res_high_po w=1.41 l=5.03
xrs8 s7 s8 VSS sky130_fd_pr__res_high_po w=1.41 l=5.03
xrs9 s8 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=5.03
* holds sense low while the start-up is still kicking
xnclear sense kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters
* long first stage to keep the crowbar current small while sense moves slowly
xpinv1 sense_b sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xninv1 sense_b sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpinv2 BIAS_OK sense_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xninv2 BIAS_OK sense_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends turc_bias
