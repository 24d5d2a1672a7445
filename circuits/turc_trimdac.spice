* turc_trimdac: VREF resistor string and 5-level transmission-gate tree

* one string unit, about 2.1 kOhm
* Every resistor in the string is this unit, so the tap step is exactly
* VREF/428 with the head resistance included, at any corner and temperature.
.subckt turc_trimdac_unit A B VSS
xres A B VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
.ends turc_trimdac_unit

.subckt turc_trimdac_unit10 A B VSS
xunit0 A M1 VSS turc_trimdac_unit
xunit1 M1 M2 VSS turc_trimdac_unit
xunit2 M2 M3 VSS turc_trimdac_unit
xunit3 M3 M4 VSS turc_trimdac_unit
xunit4 M4 M5 VSS turc_trimdac_unit
xunit5 M5 M6 VSS turc_trimdac_unit
xunit6 M6 M7 VSS turc_trimdac_unit
xunit7 M7 M8 VSS turc_trimdac_unit
xunit8 M8 M9 VSS turc_trimdac_unit
xunit9 M9 B VSS turc_trimdac_unit
.ends turc_trimdac_unit10

* 2:1 selector, B passes while S is high
.subckt turc_trimdac_mux A B S SB Y VDD VSS
xpassan Y SB A VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpassap Y S A VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpassbn Y S B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpassbp Y SB B VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends turc_trimdac_mux

.subckt turc_trimdac_inv A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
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

* bottom of the string, 397 units, about 0.84 V
xbottom0 T0 B1 VSS turc_trimdac_unit10
xbottom1 B1 B2 VSS turc_trimdac_unit10
xbottom2 B2 B3 VSS turc_trimdac_unit10
xbottom3 B3 B4 VSS turc_trimdac_unit10
xbottom4 B4 B5 VSS turc_trimdac_unit10
xbottom5 B5 B6 VSS turc_trimdac_unit10
xbottom6 B6 B7 VSS turc_trimdac_unit10
xbottom7 B7 B8 VSS turc_trimdac_unit10
xbottom8 B8 B9 VSS turc_trimdac_unit10
xbottom9 B9 B10 VSS turc_trimdac_unit10
xbottom10 B10 B11 VSS turc_trimdac_unit10
xbottom11 B11 B12 VSS turc_trimdac_unit10
xbottom12 B12 B13 VSS turc_trimdac_unit10
xbottom13 B13 B14 VSS turc_trimdac_unit10
xbottom14 B14 B15 VSS turc_trimdac_unit10
xbottom15 B15 B16 VSS turc_trimdac_unit10
xbottom16 B16 B17 VSS turc_trimdac_unit10
xbottom17 B17 B18 VSS turc_trimdac_unit10
xbottom18 B18 B19 VSS turc_trimdac_unit10
xbottom19 B19 B20 VSS turc_trimdac_unit10
xbottom20 B20 B21 VSS turc_trimdac_unit10
xbottom21 B21 B22 VSS turc_trimdac_unit10
xbottom22 B22 B23 VSS turc_trimdac_unit10
xbottom23 B23 B24 VSS turc_trimdac_unit10
xbottom24 B24 B25 VSS turc_trimdac_unit10
xbottom25 B25 B26 VSS turc_trimdac_unit10
xbottom26 B26 B27 VSS turc_trimdac_unit10
xbottom27 B27 B28 VSS turc_trimdac_unit10
xbottom28 B28 B29 VSS turc_trimdac_unit10
xbottom29 B29 B30 VSS turc_trimdac_unit10
xbottom30 B30 B31 VSS turc_trimdac_unit10
xbottom31 B31 B32 VSS turc_trimdac_unit10
xbottom32 B32 B33 VSS turc_trimdac_unit10
xbottom33 B33 B34 VSS turc_trimdac_unit10
xbottom34 B34 B35 VSS turc_trimdac_unit10
xbottom35 B35 B36 VSS turc_trimdac_unit10
xbottom36 B36 B37 VSS turc_trimdac_unit10
xbottom37 B37 B38 VSS turc_trimdac_unit10
xbottom38 B38 B39 VSS turc_trimdac_unit10
xbottomu0 B39 B40 VSS turc_trimdac_unit
xbottomu1 B40 B41 VSS turc_trimdac_unit
xbottomu2 B41 B42 VSS turc_trimdac_unit
xbottomu3 B42 B43 VSS turc_trimdac_unit
xbottomu4 B43 B44 VSS turc_trimdac_unit
xbottomu5 B44 B45 VSS turc_trimdac_unit
xbottomu6 B45 VSS VSS turc_trimdac_unit

* tree, TRIM0 at the taps
xl1_0 T0 T1 TRIM0 TRIM0B L1_0 VDD VSS turc_trimdac_mux
xl1_1 T2 T3 TRIM0 TRIM0B L1_1 VDD VSS turc_trimdac_mux
xl1_2 T4 T5 TRIM0 TRIM0B L1_2 VDD VSS turc_trimdac_mux
xl1_3 T6 T7 TRIM0 TRIM0B L1_3 VDD VSS turc_trimdac_mux
xl1_4 T8 T9 TRIM0 TRIM0B L1_4 VDD VSS turc_trimdac_mux
xl1_5 T10 T11 TRIM0 TRIM0B L1_5 VDD VSS turc_trimdac_mux
xl1_6 T12 T13 TRIM0 TRIM0B L1_6 VDD VSS turc_trimdac_mux
xl1_7 T14 T15 TRIM0 TRIM0B L1_7 VDD VSS turc_trimdac_mux
xl1_8 T16 T17 TRIM0 TRIM0B L1_8 VDD VSS turc_trimdac_mux
xl1_9 T18 T19 TRIM0 TRIM0B L1_9 VDD VSS turc_trimdac_mux
xl1_10 T20 T21 TRIM0 TRIM0B L1_10 VDD VSS turc_trimdac_mux
xl1_11 T22 T23 TRIM0 TRIM0B L1_11 VDD VSS turc_trimdac_mux
xl1_12 T24 T25 TRIM0 TRIM0B L1_12 VDD VSS turc_trimdac_mux
xl1_13 T26 T27 TRIM0 TRIM0B L1_13 VDD VSS turc_trimdac_mux
xl1_14 T28 T29 TRIM0 TRIM0B L1_14 VDD VSS turc_trimdac_mux
xl1_15 T30 VREF TRIM0 TRIM0B L1_15 VDD VSS turc_trimdac_mux
xl2_0 L1_0 L1_1 TRIM1 TRIM1B L2_0 VDD VSS turc_trimdac_mux
xl2_1 L1_2 L1_3 TRIM1 TRIM1B L2_1 VDD VSS turc_trimdac_mux
xl2_2 L1_4 L1_5 TRIM1 TRIM1B L2_2 VDD VSS turc_trimdac_mux
xl2_3 L1_6 L1_7 TRIM1 TRIM1B L2_3 VDD VSS turc_trimdac_mux
xl2_4 L1_8 L1_9 TRIM1 TRIM1B L2_4 VDD VSS turc_trimdac_mux
xl2_5 L1_10 L1_11 TRIM1 TRIM1B L2_5 VDD VSS turc_trimdac_mux
xl2_6 L1_12 L1_13 TRIM1 TRIM1B L2_6 VDD VSS turc_trimdac_mux
xl2_7 L1_14 L1_15 TRIM1 TRIM1B L2_7 VDD VSS turc_trimdac_mux
xl3_0 L2_0 L2_1 TRIM2 TRIM2B L3_0 VDD VSS turc_trimdac_mux
xl3_1 L2_2 L2_3 TRIM2 TRIM2B L3_1 VDD VSS turc_trimdac_mux
xl3_2 L2_4 L2_5 TRIM2 TRIM2B L3_2 VDD VSS turc_trimdac_mux
xl3_3 L2_6 L2_7 TRIM2 TRIM2B L3_3 VDD VSS turc_trimdac_mux
xl4_0 L3_0 L3_1 TRIM3 TRIM3B L4_0 VDD VSS turc_trimdac_mux
xl4_1 L3_2 L3_3 TRIM3 TRIM3B L4_1 VDD VSS turc_trimdac_mux
xl5 L4_0 L4_1 TRIM4 TRIM4B TRP VDD VSS turc_trimdac_mux

* reference side, tap 16 in calibration
xtrn HALF T16 CAL CALB TRN VDD VSS turc_trimdac_mux

.ends turc_trimdac
