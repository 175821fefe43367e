* Hold-off timer
.subckt holdoff DET VHOLD RST VDD VSS

* DET inverter for the charge switch
Xdet_p det_n DET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small logic
Xdet_n det_n DET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small logic

* Charge current
Xsource source VHOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ long, steep against VHOLD
* A long low-Vt device sets a floor of about 10 nA, so the hold-off stays finite where
* the main source is cut off (slow and cold at 0.9 V).
Xfloor source VHOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ longest low-Vt, floor only
Xcharge ramp det_n source VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small drop below the source

* Ramp capacitor
Xramp ramp VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, ramp sets both hold-off ends
Cramp_wire ramp VSS 2f $ wire load estimate

* Schmitt trigger on the ramp
* Strong input pair and a long feedback device put the upper threshold near 1.0 V, where
* the source is still saturated at the slow corner.
Xst_n1 st_n ramp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the upper threshold
Xst_n2 fire_n ramp st_n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as st_n1
Xst_nf VDD fire_n st_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak feedback, narrow window
Xst_p1 st_p ramp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sets the lower threshold
Xst_p2 fire_n ramp st_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as st_p1
Xst_pf VSS fire_n st_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum feedback

Xfire_p fire fire_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small logic
Xfire_n fire fire_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small logic

* One-shot delay, three slow inverters
Xd1_p d1 fire VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.85 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, 1 ns of RST at tt
Xd1_n d1 fire VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.85 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, 1 ns of RST at tt
Xd2_p d2 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.85 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, 1 ns of RST at tt
Xd2_n d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.85 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, 1 ns of RST at tt
Xd3_p late_n d2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.85 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, 1 ns of RST at tt
Xd3_n late_n d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.85 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, 1 ns of RST at tt

Xlate_p late late_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small logic
Xlate_n late late_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small logic

* RST while fired and not yet late
Xnand_pa rst_n fire VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small logic
Xnand_pb rst_n late_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small logic
Xnand_na rst_n fire nand_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ doubled for the stack
Xnand_nb nand_x late_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ doubled for the stack

* RST driver for the reset switch and quench gate
Xrst_p RST rst_n VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 20 fF of gates and wire
Xrst_n RST rst_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ balanced with the pull-up

* Idle clear, NOR of DET and fire
Xidle_pa idle_x DET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small logic
Xidle_pb idle fire idle_x VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small logic
Xidle_na idle DET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small logic
Xidle_nb idle fire VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small logic

* Ramp discharge
* The late path empties the capacitor once RST has ended, and holds it empty until the
* Schmitt trigger has fallen. It must beat the source at VHOLD = 0 V if DET stays high.
Xempty ramp late VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beats the full source current
Xclear ramp idle VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds an empty ramp only

* Wire loads
Cdet_n det_n VSS 1f $ wire load estimate
Cfire fire VSS 1f $ wire load estimate
Clate_n late_n VSS 1f $ wire load estimate
Crst_n rst_n VSS 1f $ wire load estimate

.ends holdoff
