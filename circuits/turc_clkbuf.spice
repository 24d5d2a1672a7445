* turc_clkbuf: two-inverter clock tree for the latches and the logic

.subckt turc_clkbuf CLK CK1 CK2 CK3 CKL VDD VSS

* shared first stage, sized for four second-stage gates
xpa clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xna clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

* latch clock drivers, identical so CK1..3 see the same delay
xp1 CK1 clkb VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.01 as=2.03 pd=7.58 ps=15.2
xn1 CK1 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.362 as=0.725 pd=3.08 ps=6.16
xp2 CK2 clkb VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.01 as=2.03 pd=7.58 ps=15.2
xn2 CK2 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.362 as=0.725 pd=3.08 ps=6.16
xp3 CK3 clkb VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.01 as=2.03 pd=7.58 ps=15.2
xn3 CK3 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.362 as=0.725 pd=3.08 ps=6.16

* logic clock driver, larger for its 30 fF tree
xpl CKL clkb VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.3 as=2.61 pd=9.58 ps=19.2
xnl CKL clkb VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=2 ad=0.507 as=1.01 pd=4.08 ps=8.16

* estimated wire load
cwire clkb VSS 5f

.ends turc_clkbuf
