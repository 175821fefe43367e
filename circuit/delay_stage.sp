* Current-starved delay stage with linear trim load

.subckt delay_stage IN OUT OUTB
+ TUNE0 TUNE1 TUNE2 TUNE3 TUNE4 TUNE5 TUNE6 TUNE7 TUNE8 TUNE9 TUNE10
+ TUNE11 TUNE12 TUNE13 TUNE14 TUNE15 TUNE16 TUNE17 TUNE18 TUNE19 TUNE20 TUNE21
+ TUNE22 TUNE23 TUNE24 TUNE25 TUNE26 TUNE27 TUNE28 TUNE29 TUNE30
+ VBP VBN VDD VSS

* First inverter, its starved PMOS sets the trimmed rising edge of OUTB
XMP1S p1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ about 0.9 mA from the VBP diode, sets the OUTB ramp
XMP1 OUTB IN p1 VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ wide so MP1S stays in saturation through the ramp
* The pull-down only clears the line after the frame, so it is not starved
XMN1 OUTB IN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ empties OUTB below the MN2 threshold in about 0.1 ns at tt

* Second inverter, a strong pull-down so OUT falls once OUTB passes its threshold
XMP2S p2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ reset current, weak against MN2 to keep the threshold low
XMP2 OUT OUTB p2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ reset switch
XMN2 OUT OUTB n2 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ low threshold, turns on early in the OUTB ramp
XMN2S n2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ about 1 mA, a fast tap edge for the next stage

* Reset boost, on only while IN is high, so it is off before the timed OUTB ramp starts
* MP2S alone clears the line at about 0.35 ns a stage, so this NMOS lifts OUT towards VDD - Vt at once
XMR OUT IN VDD VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ low threshold, so OUT passes half supply at ss_cold too

* Fixed load, four of the trim unit so that unit and fixed load track over corners
* Four units put the span near 45.2 % at tt once the inverter, junction and reset load is counted
XCF0 OUTB VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 2 um square MIM, about 9 fF
XCF1 OUTB VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 2 um square MIM, about 9 fF
XCF2 OUTB VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 2 um square MIM, about 9 fF
XCF3 OUTB VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 2 um square MIM, about 9 fF

* Trim load, one unit and its own switch per code
* The switch sits on the bottom plate, so an open unit floats up with OUTB and never forward biases
* The switch resistance is chosen to keep the code steps flat: a wider switch makes the low-code steps larger
XCU0 OUTB b0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU0 b0 TUNE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU1 OUTB b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU1 b1 TUNE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU2 OUTB b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU2 b2 TUNE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU3 OUTB b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU3 b3 TUNE3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU4 OUTB b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU4 b4 TUNE4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU5 OUTB b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU5 b5 TUNE5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU6 OUTB b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU6 b6 TUNE6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU7 OUTB b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU7 b7 TUNE7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU8 OUTB b8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU8 b8 TUNE8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU9 OUTB b9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU9 b9 TUNE9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU10 OUTB b10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU10 b10 TUNE10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU11 OUTB b11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU11 b11 TUNE11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU12 OUTB b12 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU12 b12 TUNE12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU13 OUTB b13 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU13 b13 TUNE13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU14 OUTB b14 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU14 b14 TUNE14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU15 OUTB b15 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU15 b15 TUNE15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU16 OUTB b16 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU16 b16 TUNE16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU17 OUTB b17 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU17 b17 TUNE17 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU18 OUTB b18 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU18 b18 TUNE18 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU19 OUTB b19 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU19 b19 TUNE19 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU20 OUTB b20 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU20 b20 TUNE20 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU21 OUTB b21 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU21 b21 TUNE21 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU22 OUTB b22 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU22 b22 TUNE22 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU23 OUTB b23 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU23 b23 TUNE23 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU24 OUTB b24 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU24 b24 TUNE24 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU25 OUTB b25 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU25 b25 TUNE25 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU26 OUTB b26 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU26 b26 TUNE26 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU27 OUTB b27 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU27 b27 TUNE27 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU28 OUTB b28 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU28 b28 TUNE28 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU29 OUTB b29 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU29 b29 TUNE29 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XCU30 OUTB b30 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMU30 b30 TUNE30 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84

.ends delay_stage
