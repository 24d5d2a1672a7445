* hierarchy for the gate search: INP reaches two LVT gates through a child
.subckt pair A B OUT VSS
xa OUT A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5
xb OUT B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5
xc OUT A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pair
.subckt turc_comp TAP INP VSS
xpair INP TAP out1 VSS pair
xtwice
+ INP INP out2 VSS pair
x7 INP TAP VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=3.5 l=0.5
X8 TAP INP VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=2 as=1 ps=2 w=3.5 l=0.5
.ends turc_comp
