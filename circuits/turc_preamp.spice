* turc_preamp: resistor-loaded LVT pair with a trim pair on the same loads

.subckt turc_preamp INP INN TRP TRN IB OUTP OUTN VDD VSS

* bias diode and tails
* The tails repeat the diode unit, so the 10:5 split holds the trim pair at the
* current density of the main pair.
xdiode IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* main tail, 100 uA
xtailm1 TAILM IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtailm2 TAILM IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtailm3 TAILM IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtailm4 TAILM IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtailm5 TAILM IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtailm6 TAILM IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtailm7 TAILM IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtailm8 TAILM IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtailm9 TAILM IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtailm10 TAILM IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* trim tail, 50 uA
xtailt1 TAILT IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtailt2 TAILT IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtailt3 TAILT IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtailt4 TAILT IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtailt5 TAILT IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* main pair, twelve 3.5 um fingers a side (21 um2)
* The area sets most of the untrimmed offset. The width and current were
* raised together, so the pair stays in moderate inversion and its gm keeps
* the pole above 300 MHz against the larger drains. Fingers are separate
* instances, because the binned models are misread with nf.
xmainp1 OUTN INP TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainp2 OUTN INP TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainp3 OUTN INP TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainp4 OUTN INP TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainp5 OUTN INP TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainp6 OUTN INP TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainp7 OUTN INP TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainp8 OUTN INP TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainp9 OUTN INP TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainp10 OUTN INP TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainp11 OUTN INP TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainp12 OUTN INP TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainn1 OUTP INN TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainn2 OUTP INN TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainn3 OUTP INN TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainn4 OUTP INN TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainn5 OUTP INN TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainn6 OUTP INN TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainn7 OUTP INN TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainn8 OUTP INN TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainn9 OUTP INN TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainn10 OUTP INN TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainn11 OUTP INN TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainn12 OUTP INN TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58

* trim pair, six fingers a side, half the main pair
xtrimp1 OUTP TRP TAILT VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xtrimp2 OUTP TRP TAILT VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xtrimp3 OUTP TRP TAILT VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xtrimp4 OUTP TRP TAILT VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xtrimp5 OUTP TRP TAILT VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xtrimp6 OUTP TRP TAILT VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xtrimn1 OUTN TRN TAILT VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xtrimn2 OUTN TRN TAILT VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xtrimn3 OUTN TRN TAILT VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xtrimn4 OUTN TRN TAILT VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xtrimn5 OUTN TRN TAILT VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xtrimn6 OUTN TRN TAILT VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58

* output bleed, mirrored from IB
* The bleed carries part of the tail current past the loads, so the output
* common mode stays above 1.1 V at 125 C and 1.62 V, where the constant-gm
* tail drops 0.82 to 0.88 V across loads alone. A copy of the IB diode pulls
* 10 uA through a PMOS diode of two units, and seven units a side take 35 uA
* off each load. The units are 2/1 LVT so that they stay saturated with
* 0.28 V across them at ss_cold; wider or longer ones cost the pole.
xbleedref BLEEDG IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbleedd1 BLEEDG BLEEDG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbleedd2 BLEEDG BLEEDG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbleedp1 OUTP BLEEDG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbleedp2 OUTP BLEEDG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbleedp3 OUTP BLEEDG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbleedp4 OUTP BLEEDG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbleedp5 OUTP BLEEDG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbleedp6 OUTP BLEEDG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbleedp7 OUTP BLEEDG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbleedn1 OUTN BLEEDG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbleedn2 OUTN BLEEDG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbleedn3 OUTN BLEEDG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbleedn4 OUTN BLEEDG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbleedn5 OUTN BLEEDG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbleedn6 OUTN BLEEDG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbleedn7 OUTN BLEEDG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loads, about 9.2 kOhm
* Drawn 0.69 um wide, because the wider drawable poly adds enough capacitance
* to pull the pole below 300 MHz at ss_cold. l = 18.6 gives the gain back that
* the bleed's output resistance takes at ss_cold (6.11 there, against 6).
xloadp VDD OUTP VSS sky130_fd_pr__res_high_po w=0.69 l=18.6
xloadn VDD OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=18.6

.ends turc_preamp
