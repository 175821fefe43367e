* Stop delay
.subckt stop_delay IN OUT VDD VSS

* Slow falling edge into n1
* The long pull-down and the gate capacitor set the delay. Sized at ff_hot, where the 1 ns high
* phase of the sampler clock stays while every gate is fastest. A pulse that the clock gate
* releases late, at the end of the high phase, must still find tap 1 low, so the delay covers
* the enable gate, the setup window, the high phase, the CLKF buffer and gate with their loads,
* and the sampler clock spine, less the STOP to tap 1 time. The two slow stages give 1.34 ns at
* ff_hot against 1.11 ns needed, and 2.00 ns at ss_cold against 1.24 ns.
Xs1_p n1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, resets n1 as the STOP falls
Xs1_n n1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, half the delay
Xc1 VSS n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate capacitor, about 17 fF in inversion
Cn1 n1 VSS 1f $ wire load estimate

Xs2_p n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small logic
Xs2_n n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small logic
Cn2 n2 VSS 1f $ wire load estimate

* Slow falling edge into n3
Xs3_p n3 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, resets n3 as the STOP falls
Xs3_n n3 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, half the delay
Xc3 VSS n3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate capacitor, same as c1
Cn3 n3 VSS 1f $ wire load estimate

Xs4_p late n3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small logic
Xs4_n late n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small logic
Clate late VSS 1f $ wire load estimate

* AND of IN and its late copy
* The falling STOP reaches OUT through IN alone, so the line starts to clear at once.
Xnand_pa out_n IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ passes the falling STOP
Xnand_pb out_n late VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as nand_pa
Xnand_na out_n late nand_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack of two, twice the width
Xnand_nb nand_x IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as nand_na
Cout_n out_n VSS 1f $ wire load estimate

* Output driver into the fine TDC's input buffer
Xout_p OUT out_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a sharp edge into the line buffer
Xout_n OUT out_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS width

.ends stop_delay
