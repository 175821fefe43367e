* Extracted netlist of a made-up cell, written for the finger merge tests
.subckt cell A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.4 ps=3.6 w=1 l=0.15
X1 VSS A Y VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.6 as=0.2 ps=1.8 w=1 l=0.15
X2 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.4 ps=3.6 w=1 l=0.15
X3 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.6 as=0.2 ps=1.8 w=1 l=0.15
X4 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.15
X5 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6
+ w=2.5 l=0.15
X6 Y VSS sky130_fd_pr__cap_mim_m3_1 l=3 w=3
C0 Y VSS 1.5f
.ends
