* turc_buffer: set-reset latch that takes only a separated decision, with an output inverter

.subckt turc_buffer INP INN OUT VDD VSS

* high detectors
* The switching point sits well above mid-supply, so a latch side counts as
* high only once it is clearly high. Both StrongARM outputs fall together at
* the start of every decision, and near a zero input they stay close for a
* long time, so neither side may set or reset the latch until the winner is
* back above this point.
* PMOS w=3: with w=2 the drawn comparator glitched once in 200 decisions at
* ff, 125 C and 1.62 V (decision_glitches_hot_low), where the latch outputs
* separate slowest.
xhighpp INPLOW INP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhighpn INPLOW INP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhighnp INNLOW INN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhighnn INNLOW INN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set, INN low while INP is still high
* The series PMOS put the switching point on INN well below mid-supply, so
* the gap between the two points is what separates a decision from a
* common-mode dip.
* The set, reset and NOR gates are twice the minimum, because on the first
* drawn comparator their wiring cost 0.81 ns of a 1.95 ns decision at ss_cold.
xsetpa SETMIDP INN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsetpb SET INPLOW SETMIDP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsetna SET INN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsetnb SET INPLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* reset, INP low while INN is still high
xrstpa RSTMIDP INP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstpb RESET INNLOW RSTMIDP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstna RESET INP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrstnb RESET INNLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* NOR latch, Q high after a set
* QB's series pull-up is 3 um, since QB rising drives the output inverter and
* sits on the path of every falling decision.
xqpa QMIDP RESET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqpb Q QB QMIDP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqna Q RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqnb Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqbpa QBMIDP SET VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xqbpb QB Q QBMIDP VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xqbna QB SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqbnb QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output inverter, sized for the three logic gates and about 12 fF of wire
xoutp OUT QB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutn OUT QB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dummy inverter on Q, so both latch nodes carry the same load
xdummyp QDUMMY Q VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummyn QDUMMY Q VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends turc_buffer
