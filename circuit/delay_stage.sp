* Current-starved delay stage with linear trim load

.subckt delay_stage IN OUT OUTB
+ TUNE0 TUNE1 TUNE2 TUNE3 TUNE4 TUNE5 TUNE6 TUNE7 TUNE8 TUNE9 TUNE10
+ TUNE11 TUNE12 TUNE13 TUNE14 TUNE15 TUNE16 TUNE17 TUNE18 TUNE19 TUNE20 TUNE21
+ TUNE22 TUNE23 TUNE24 TUNE25 TUNE26 TUNE27 TUNE28 TUNE29 TUNE30
+ VBP VBN VDD VSS

* Ramp source
XMP1S p1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=198 l=0.35 nf=132 ad=28.71 as=29.14 pd=236.3 ps=239.9 $ fingers of the bias diode, about 2.5 mA at tt
XMP1 OUTB IN p1 VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ copied by the replica switch in the bias, so its drop is part of the mirror

* The pull-down only clears the line, so it is small and not starved
XMN1 OUTB IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Detector, a plain inverter so the ramp ends near half supply at every corner
XMP2 OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMN2 OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* Wire load estimate
CWB OUTB VSS 1f
CWO OUT VSS 2f

* Fixed load, 8 trim units
XCF0 OUTB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF1 OUTB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF2 OUTB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF3 OUTB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF4 OUTB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF5 OUTB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF6 OUTB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF7 OUTB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Trim load, one unit and its own bottom-plate switch per code
XCU0 OUTB b0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU0 b0 TUNE0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU1 OUTB b1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU1 b1 TUNE1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU2 OUTB b2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU2 b2 TUNE2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU3 OUTB b3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU3 b3 TUNE3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU4 OUTB b4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU4 b4 TUNE4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU5 OUTB b5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU5 b5 TUNE5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU6 OUTB b6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU6 b6 TUNE6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU7 OUTB b7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU7 b7 TUNE7 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU8 OUTB b8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU8 b8 TUNE8 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU9 OUTB b9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU9 b9 TUNE9 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU10 OUTB b10 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU10 b10 TUNE10 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU11 OUTB b11 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU11 b11 TUNE11 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU12 OUTB b12 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU12 b12 TUNE12 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU13 OUTB b13 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU13 b13 TUNE13 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU14 OUTB b14 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU14 b14 TUNE14 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU15 OUTB b15 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU15 b15 TUNE15 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU16 OUTB b16 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU16 b16 TUNE16 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU17 OUTB b17 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU17 b17 TUNE17 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU18 OUTB b18 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU18 b18 TUNE18 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU19 OUTB b19 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU19 b19 TUNE19 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU20 OUTB b20 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU20 b20 TUNE20 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU21 OUTB b21 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU21 b21 TUNE21 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU22 OUTB b22 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU22 b22 TUNE22 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU23 OUTB b23 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU23 b23 TUNE23 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU24 OUTB b24 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU24 b24 TUNE24 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU25 OUTB b25 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU25 b25 TUNE25 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU26 OUTB b26 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU26 b26 TUNE26 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU27 OUTB b27 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU27 b27 TUNE27 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU28 OUTB b28 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU28 b28 TUNE28 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU29 OUTB b29 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU29 b29 TUNE29 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XCU30 OUTB b30 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU30 b30 TUNE30 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52

.ends delay_stage
