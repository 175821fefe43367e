* Active quenching circuit
.subckt aqc ANODE RST DET VDD VSS

* Anode load
Xload ANODE VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, near 10 uA while quenched

* Sense inverter, tripping near 0.55 V
Xsense_p det_b ANODE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, lowers the trip point
Xsense_n det_b ANODE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt, fast detection

* DET output
Xout_p DET det_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives hold-off, latch and wire
Xout_n DET det_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ balanced with the pull-up

* Quench gate, a buffered copy of det_b
* Take the quench gate from DET, not det_b, so the weak sense pull-up drives one small
* inverter. With the quench gate on det_b, det_b rose 1 ns after RST, at the end of RST.
Xgate_p quench_b DET VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the quench off on reset
Xgate_n quench_b DET VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ fast quench turn-on

* Quench switch, on while quench_b and RST are both low
* The RST device sits at the rail so the inner node is already high when quench_b falls.
Xquench_rst quench_x RST VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stack reaches 1.5 V at 1.62 V supply
Xquench_det ANODE quench_b quench_x VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as its partner

* Reset switch
Xreset ANODE RST VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ anode below 0.15 V in 0.3 ns

* Wire loads
Cdet_b det_b VSS 1f $ wire load estimate
Cquench_b quench_b VSS 1f $ wire load estimate

.ends aqc
