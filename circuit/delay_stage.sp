* Current-starved delay stage with linear trim load

.subckt delay_stage IN OUT OUTB
+ TUNE0 TUNE1 TUNE2 TUNE3 TUNE4 TUNE5 TUNE6 TUNE7 TUNE8 TUNE9 TUNE10
+ TUNE11 TUNE12 TUNE13 TUNE14 TUNE15 TUNE16 TUNE17 TUNE18 TUNE19 TUNE20 TUNE21
+ TUNE22 TUNE23 TUNE24 TUNE25 TUNE26 TUNE27 TUNE28 TUNE29 TUNE30
+ VBP VBN VDD VSS

* Ramp source
XMP1S p1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=208.5 l=0.35 nf=139 ad=30.45 as=30.45 pd=250.6 ps=250.6 $ one bias diode finger each, about 2.3 mA at tt
XMP1 OUTB IN p1 VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ copied by the replica switch in the bias, so its drop is part of the mirror

* Line clear, not starved because the falling edge of OUTB is never timed
XMN1 OUTB IN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ empties the full trim load in about 0.2 ns at ss_cold

* Detector, a plain inverter, so the ramp ends near half supply at every corner
XMP2 OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ also clears OUT, so no reset boost is needed
XMN2 OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ drives the next switch gate and the sampler

* Wiring of the extracted slice, with p1 scaled to the source finger count

* Fixed load, four and a half trim units, the wiring and the transistors making up the rest
XCF0 OUTB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF1 OUTB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF2 OUTB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCF3 OUTB VSS sky130_fd_pr__cap_mim_m3_1 w=2.06 l=2.06 $ half a unit
XCF4 OUTB VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ drawn after the trim units; with the longer bias resistor it keeps the span as it was and moves it 13% slower

* Trim load, one unit and its own bottom-plate switch per code
* The switches narrow from 1.64 um to about 1.04 um, because a unit switched in at a low code
* lags the faster ramp through its switch, and a wide switch adds bottom-plate load to every step
* Each bottom plate also carries its extracted wiring
XCU0 OUTB b0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU0 b0 TUNE0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.64 l=0.15 nf=2 ad=0.2378 as=0.4756 pd=2.22 ps=4.44
XCU1 OUTB b1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU1 b1 TUNE1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16
XCU2 OUTB b2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU2 b2 TUNE2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.38 l=0.15 nf=2 ad=0.2001 as=0.4002 pd=1.96 ps=3.92
XCU3 OUTB b3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU3 b3 TUNE3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76
XCU4 OUTB b4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU4 b4 TUNE4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.24 l=0.15 nf=2 ad=0.1798 as=0.3596 pd=1.82 ps=3.64
XCU5 OUTB b5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU5 b5 TUNE5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.18 l=0.15 nf=2 ad=0.1711 as=0.3422 pd=1.76 ps=3.52
XCU6 OUTB b6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU6 b6 TUNE6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.16 l=0.15 nf=2 ad=0.1682 as=0.3364 pd=1.74 ps=3.48
XCU7 OUTB b7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU7 b7 TUNE7 VSS VSS sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 nf=2 ad=0.1624 as=0.3248 pd=1.7 ps=3.4
XCU8 OUTB b8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU8 b8 TUNE8 VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=2 ad=0.1595 as=0.319 pd=1.68 ps=3.36
XCU9 OUTB b9 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU9 b9 TUNE9 VSS VSS sky130_fd_pr__nfet_01v8 w=1.08 l=0.15 nf=2 ad=0.1566 as=0.3132 pd=1.66 ps=3.32
XCU10 OUTB b10 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU10 b10 TUNE10 VSS VSS sky130_fd_pr__nfet_01v8 w=1.06 l=0.15 nf=2 ad=0.1537 as=0.3074 pd=1.64 ps=3.28
XCU11 OUTB b11 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU11 b11 TUNE11 VSS VSS sky130_fd_pr__nfet_01v8 w=1.06 l=0.15 nf=2 ad=0.1537 as=0.3074 pd=1.64 ps=3.28
XCU12 OUTB b12 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU12 b12 TUNE12 VSS VSS sky130_fd_pr__nfet_01v8 w=1.06 l=0.15 nf=2 ad=0.1537 as=0.3074 pd=1.64 ps=3.28
XCU13 OUTB b13 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU13 b13 TUNE13 VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.15 nf=2 ad=0.1508 as=0.3016 pd=1.62 ps=3.24
XCU14 OUTB b14 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU14 b14 TUNE14 VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.15 nf=2 ad=0.1508 as=0.3016 pd=1.62 ps=3.24
XCU15 OUTB b15 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU15 b15 TUNE15 VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.15 nf=2 ad=0.1508 as=0.3016 pd=1.62 ps=3.24
XCU16 OUTB b16 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU16 b16 TUNE16 VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.15 nf=2 ad=0.1508 as=0.3016 pd=1.62 ps=3.24
XCU17 OUTB b17 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU17 b17 TUNE17 VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.15 nf=2 ad=0.1508 as=0.3016 pd=1.62 ps=3.24
XCU18 OUTB b18 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU18 b18 TUNE18 VSS VSS sky130_fd_pr__nfet_01v8 w=1.02 l=0.15 nf=2 ad=0.1479 as=0.2958 pd=1.6 ps=3.2
XCU19 OUTB b19 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU19 b19 TUNE19 VSS VSS sky130_fd_pr__nfet_01v8 w=1.02 l=0.15 nf=2 ad=0.1479 as=0.2958 pd=1.6 ps=3.2
XCU20 OUTB b20 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU20 b20 TUNE20 VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.15 nf=2 ad=0.1508 as=0.3016 pd=1.62 ps=3.24
XCU21 OUTB b21 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU21 b21 TUNE21 VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.15 nf=2 ad=0.1508 as=0.3016 pd=1.62 ps=3.24
XCU22 OUTB b22 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU22 b22 TUNE22 VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.15 nf=2 ad=0.1508 as=0.3016 pd=1.62 ps=3.24
XCU23 OUTB b23 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU23 b23 TUNE23 VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.15 nf=2 ad=0.1508 as=0.3016 pd=1.62 ps=3.24
XCU24 OUTB b24 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU24 b24 TUNE24 VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.15 nf=2 ad=0.1508 as=0.3016 pd=1.62 ps=3.24
XCU25 OUTB b25 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU25 b25 TUNE25 VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.15 nf=2 ad=0.1508 as=0.3016 pd=1.62 ps=3.24
XCU26 OUTB b26 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU26 b26 TUNE26 VSS VSS sky130_fd_pr__nfet_01v8 w=1.06 l=0.15 nf=2 ad=0.1537 as=0.3074 pd=1.64 ps=3.28
XCU27 OUTB b27 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU27 b27 TUNE27 VSS VSS sky130_fd_pr__nfet_01v8 w=1.06 l=0.15 nf=2 ad=0.1537 as=0.3074 pd=1.64 ps=3.28
XCU28 OUTB b28 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU28 b28 TUNE28 VSS VSS sky130_fd_pr__nfet_01v8 w=1.08 l=0.15 nf=2 ad=0.1566 as=0.3132 pd=1.66 ps=3.32
XCU29 OUTB b29 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU29 b29 TUNE29 VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=2 ad=0.1595 as=0.319 pd=1.68 ps=3.36
XCU30 OUTB b30 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMU30 b30 TUNE30 VSS VSS sky130_fd_pr__nfet_01v8 w=1.08 l=0.15 nf=2 ad=0.1566 as=0.3132 pd=1.66 ps=3.32

.ends delay_stage
