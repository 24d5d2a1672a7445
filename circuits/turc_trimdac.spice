* turc_trimdac: VREF resistor string and 5-level transmission-gate tree

* one string unit, about 2.36 kOhm
* Every code tap is made of this unit, so the steps between codes are equal
* with the head resistance included, at any corner and temperature.
.subckt turc_trimdac_unit A B VSS
xres A B VSS sky130_fd_pr__res_high_po w=0.35 l=1.4
.ends turc_trimdac_unit

* 2:1 selector, B passes while S is high
* The PMOS sit in a VREF well. In a VDD well their p+ on the string would
* feed a driven VREF into VDD while VDD is held at zero.
.subckt turc_trimdac_mux A B S SB Y VREF VSS
xpassan Y SB A VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpassap Y S A VREF sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpassbn Y S B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpassbp Y SB B VREF sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends turc_trimdac_mux

* complement driver
* Four times the minimum inverter. Each complement line carries 40 to 90 fF
* of gates and wire, and with a minimum inverter its edge lagged the true
* line so long that both gates of a selector conducted, shorting string taps
* whose recovery outlasted the trial. The calibration then ended about a
* code low at ss, 125 C and 1.62 V on the extracted comparator.
.subckt turc_trimdac_inv A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends turc_trimdac_inv

.subckt turc_trimdac VREF CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRP TRN VDD VSS

* control complements
xinvtrim0 TRIM0 TRIM0B VDD VSS turc_trimdac_inv
xinvtrim1 TRIM1 TRIM1B VDD VSS turc_trimdac_inv
xinvtrim2 TRIM2 TRIM2B VDD VSS turc_trimdac_inv
xinvtrim3 TRIM3 TRIM3B VDD VSS turc_trimdac_inv
xinvtrim4 TRIM4 TRIM4B VDD VSS turc_trimdac_inv
xinvcal CAL CALB VDD VSS turc_trimdac_inv

* code taps, T31 is VREF
* The 15-16 segment is two parallel pairs of units, so it keeps one unit of
* resistance and gives the half-step tap HALF at its middle.
xseg31 VREF T30 VSS turc_trimdac_unit
xseg30 T30 T29 VSS turc_trimdac_unit
xseg29 T29 T28 VSS turc_trimdac_unit
xseg28 T28 T27 VSS turc_trimdac_unit
xseg27 T27 T26 VSS turc_trimdac_unit
xseg26 T26 T25 VSS turc_trimdac_unit
xseg25 T25 T24 VSS turc_trimdac_unit
xseg24 T24 T23 VSS turc_trimdac_unit
xseg23 T23 T22 VSS turc_trimdac_unit
xseg22 T22 T21 VSS turc_trimdac_unit
xseg21 T21 T20 VSS turc_trimdac_unit
xseg20 T20 T19 VSS turc_trimdac_unit
xseg19 T19 T18 VSS turc_trimdac_unit
xseg18 T18 T17 VSS turc_trimdac_unit
xseg17 T17 T16 VSS turc_trimdac_unit
xseg16a T16 HALF VSS turc_trimdac_unit
xseg16b T16 HALF VSS turc_trimdac_unit
xseg16c HALF T15 VSS turc_trimdac_unit
xseg16d HALF T15 VSS turc_trimdac_unit
xseg15 T15 T14 VSS turc_trimdac_unit
xseg14 T14 T13 VSS turc_trimdac_unit
xseg13 T13 T12 VSS turc_trimdac_unit
xseg12 T12 T11 VSS turc_trimdac_unit
xseg11 T11 T10 VSS turc_trimdac_unit
xseg10 T10 T9 VSS turc_trimdac_unit
xseg9 T9 T8 VSS turc_trimdac_unit
xseg8 T8 T7 VSS turc_trimdac_unit
xseg7 T7 T6 VSS turc_trimdac_unit
xseg6 T6 T5 VSS turc_trimdac_unit
xseg5 T5 T4 VSS turc_trimdac_unit
xseg4 T4 T3 VSS turc_trimdac_unit
xseg3 T3 T2 VSS turc_trimdac_unit
xseg2 T2 T1 VSS turc_trimdac_unit
xseg1 T1 T0 VSS turc_trimdac_unit

* bottom of the string, 397 units in twelve long resistors, about 0.84 V
* The steps between codes come from the tap units alone, so they stay equal.
* The bottom only sets the string current and with it the step size. It has
* 12 heads where 397 units would have 397, and the heads have no temperature
* coefficient in the models, so the step falls by a few percent from -40 C to
* 125 C (the trim bench's drift and step rows hold it). l = 77.37 matches
* 397/12 units at 27 C on the typical models, from an operating point of one
* unit against one long resistor.
* The unit is 1.4 um long, 12% more resistance than the first cut's 1.15 um,
* so that four strings draw under 4 uA from VREF at 125 C and 1.62 V.
xbottom0 T0 B1 VSS sky130_fd_pr__res_high_po w=0.35 l=77.37
xbottom1 B1 B2 VSS sky130_fd_pr__res_high_po w=0.35 l=77.37
xbottom2 B2 B3 VSS sky130_fd_pr__res_high_po w=0.35 l=77.37
xbottom3 B3 B4 VSS sky130_fd_pr__res_high_po w=0.35 l=77.37
xbottom4 B4 B5 VSS sky130_fd_pr__res_high_po w=0.35 l=77.37
xbottom5 B5 B6 VSS sky130_fd_pr__res_high_po w=0.35 l=77.37
xbottom6 B6 B7 VSS sky130_fd_pr__res_high_po w=0.35 l=77.37
xbottom7 B7 B8 VSS sky130_fd_pr__res_high_po w=0.35 l=77.37
xbottom8 B8 B9 VSS sky130_fd_pr__res_high_po w=0.35 l=77.37
xbottom9 B9 B10 VSS sky130_fd_pr__res_high_po w=0.35 l=77.37
xbottom10 B10 B11 VSS sky130_fd_pr__res_high_po w=0.35 l=77.37
xbottom11 B11 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=77.37

* tree, TRIM0 at the taps
xl1_0 T0 T1 TRIM0 TRIM0B L1_0 VREF VSS turc_trimdac_mux
xl1_1 T2 T3 TRIM0 TRIM0B L1_1 VREF VSS turc_trimdac_mux
xl1_2 T4 T5 TRIM0 TRIM0B L1_2 VREF VSS turc_trimdac_mux
xl1_3 T6 T7 TRIM0 TRIM0B L1_3 VREF VSS turc_trimdac_mux
xl1_4 T8 T9 TRIM0 TRIM0B L1_4 VREF VSS turc_trimdac_mux
xl1_5 T10 T11 TRIM0 TRIM0B L1_5 VREF VSS turc_trimdac_mux
xl1_6 T12 T13 TRIM0 TRIM0B L1_6 VREF VSS turc_trimdac_mux
xl1_7 T14 T15 TRIM0 TRIM0B L1_7 VREF VSS turc_trimdac_mux
xl1_8 T16 T17 TRIM0 TRIM0B L1_8 VREF VSS turc_trimdac_mux
xl1_9 T18 T19 TRIM0 TRIM0B L1_9 VREF VSS turc_trimdac_mux
xl1_10 T20 T21 TRIM0 TRIM0B L1_10 VREF VSS turc_trimdac_mux
xl1_11 T22 T23 TRIM0 TRIM0B L1_11 VREF VSS turc_trimdac_mux
xl1_12 T24 T25 TRIM0 TRIM0B L1_12 VREF VSS turc_trimdac_mux
xl1_13 T26 T27 TRIM0 TRIM0B L1_13 VREF VSS turc_trimdac_mux
xl1_14 T28 T29 TRIM0 TRIM0B L1_14 VREF VSS turc_trimdac_mux
xl1_15 T30 VREF TRIM0 TRIM0B L1_15 VREF VSS turc_trimdac_mux
xl2_0 L1_0 L1_1 TRIM1 TRIM1B L2_0 VREF VSS turc_trimdac_mux
xl2_1 L1_2 L1_3 TRIM1 TRIM1B L2_1 VREF VSS turc_trimdac_mux
xl2_2 L1_4 L1_5 TRIM1 TRIM1B L2_2 VREF VSS turc_trimdac_mux
xl2_3 L1_6 L1_7 TRIM1 TRIM1B L2_3 VREF VSS turc_trimdac_mux
xl2_4 L1_8 L1_9 TRIM1 TRIM1B L2_4 VREF VSS turc_trimdac_mux
xl2_5 L1_10 L1_11 TRIM1 TRIM1B L2_5 VREF VSS turc_trimdac_mux
xl2_6 L1_12 L1_13 TRIM1 TRIM1B L2_6 VREF VSS turc_trimdac_mux
xl2_7 L1_14 L1_15 TRIM1 TRIM1B L2_7 VREF VSS turc_trimdac_mux
xl3_0 L2_0 L2_1 TRIM2 TRIM2B L3_0 VREF VSS turc_trimdac_mux
xl3_1 L2_2 L2_3 TRIM2 TRIM2B L3_1 VREF VSS turc_trimdac_mux
xl3_2 L2_4 L2_5 TRIM2 TRIM2B L3_2 VREF VSS turc_trimdac_mux
xl3_3 L2_6 L2_7 TRIM2 TRIM2B L3_3 VREF VSS turc_trimdac_mux
xl4_0 L3_0 L3_1 TRIM3 TRIM3B L4_0 VREF VSS turc_trimdac_mux
xl4_1 L3_2 L3_3 TRIM3 TRIM3B L4_1 VREF VSS turc_trimdac_mux
xl5 L4_0 L4_1 TRIM4 TRIM4B TRP VREF VSS turc_trimdac_mux

* reference side, tap 16 in calibration
xtrn HALF T16 CAL CALB TRN VREF VSS turc_trimdac_mux

.ends turc_trimdac
