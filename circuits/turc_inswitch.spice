* turc_inswitch: input gates and calibration short

.subckt turc_inswitch TAP VREF CAL CALB INP INN VDD VSS

* tap gate, open while CAL is high
* The PMOS carries the gate at 0.9 V when VDD is 1.62 V and sits in its own
* n-well tied to TAP, because a tap can be above VDD or present with VDD off.
xtapp INP CAL TAP TAP sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtapn INP CALB TAP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* calibration short to VREF, in the same TAP well because INP follows the tap
xshortp INP CALB VREF TAP sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xshortn INP CAL VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* matched gate, always on, well tied to VREF like the tap gate to its source
xrefp INN VSS VREF VREF sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrefn INN VDD VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummy short, always off, so INN carries the same junctions as INP
xdummyp INN VDD VREF VREF sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdummyn INN VSS VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input node capacitors, 100 fF each with the pair gates and junctions
xcinp INP VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcinn INN VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6

.ends turc_inswitch
