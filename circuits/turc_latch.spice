* turc_latch: StrongARM latch, evaluates while CLK is high

.subckt turc_latch CLK INP INN OUTP OUTN VDD VSS

* clocked tail
xtail TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, 2 um2 each
xinp XN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn XP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pair
* Longer than minimum because their mismatch, not the input pair, set most of
* the latch offset at L = 0.15 um. The delay has room for the extra load.
xcrossnn OUTN OUTP XN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrossnp OUTP OUTN XP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The PMOS are LVT. With standard PMOS at ss, -40 C and 1.62 V both outputs
* stalled near 0.74 V with the two cross pairs in weak inversion, and the
* latch took 0.76 ns per e-fold to regenerate (1 mV at its input resolved
* 2.0 ns after the edge, 0.3 mV not at all). With LVT PMOS it is about 90 ps.
xcrosspn OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcrosspp OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* reset switches
* The inner nodes are precharged too, so no charge from the last decision is
* left on them to skew the next one.
xresetn OUTN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetp OUTP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetxn XN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetxp XP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends turc_latch
