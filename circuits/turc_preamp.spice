* turc_preamp: resistor-loaded LVT pair with a trim pair on the same loads

.subckt turc_preamp INP INN TRP TRN IB OUTP OUTN VDD VSS

* bias diode and tails
* The tails repeat the diode unit, so the 6:3 split holds the trim pair at the
* current density of the main pair.
xdiode IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* main tail, 60 uA
xtailm1 TAILM IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtailm2 TAILM IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtailm3 TAILM IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtailm4 TAILM IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtailm5 TAILM IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtailm6 TAILM IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* trim tail, 30 uA
xtailt1 TAILT IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtailt2 TAILT IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtailt3 TAILT IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* main pair, six 3.5 um fingers a side (10.5 um2) for offset, moderate
* inversion for headroom. Fingers are separate instances, because the
* binned models are misread with nf.
xmainp1 OUTN INP TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainp2 OUTN INP TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainp3 OUTN INP TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainp4 OUTN INP TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainp5 OUTN INP TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainp6 OUTN INP TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainn1 OUTP INN TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainn2 OUTP INN TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainn3 OUTP INN TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainn4 OUTP INN TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainn5 OUTP INN TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmainn6 OUTP INN TAILM VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58

* trim pair, three fingers a side, half the main pair
xtrimp1 OUTP TRP TAILT VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xtrimp2 OUTP TRP TAILT VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xtrimp3 OUTP TRP TAILT VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xtrimn1 OUTN TRN TAILT VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xtrimn2 OUTN TRN TAILT VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xtrimn3 OUTN TRN TAILT VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58

* loads
* Wide poly keeps the load mismatch near 0.3 mV at the input. The drop is
* 0.47 V at ss_cold and 0.86 V at ff_hot, as the tail follows the bias, so
* the output common mode stays above 1.1 V for the latch.
xloadp VDD OUTP VSS sky130_fd_pr__res_high_po w=1 l=43
xloadn VDD OUTN VSS sky130_fd_pr__res_high_po w=1 l=43

.ends turc_preamp
