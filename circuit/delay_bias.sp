* Delay line bias

.subckt delay_bias VBP VBN VDD VSS

* Reference current, VDD less the diode VGS over the resistor string
XR1 VDD r1 VSS sky130_fd_pr__res_high_po_0p35 l=39 $ about 400 kohm in all, 3.1 uA at tt, so the longest code reaches 200 ps with fast transistors at 1.98 V and -40 C
XR2 r1 r2 VSS sky130_fd_pr__res_high_po_0p35 l=39
XR3 r2 r3 VSS sky130_fd_pr__res_high_po_0p35 l=39
XR4 r3 r4 VSS sky130_fd_pr__res_high_po_0p35 l=39
XR5 r4 r5 VSS sky130_fd_pr__res_high_po_0p35 l=39
XR6 r5 r6 VSS sky130_fd_pr__res_high_po_0p35 l=39
XR7 r6 r7 VSS sky130_fd_pr__res_high_po_0p35 l=39
XR8 r7 r8 VSS sky130_fd_pr__res_high_po_0p35 l=39
XR9 r8 r9 VSS sky130_fd_pr__res_high_po_0p35 l=39
XR10 r9 VBN VSS sky130_fd_pr__res_high_po_0p35 l=39
XMND VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low VGS, so the current follows VDD more closely
XMNM VBP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ five diode fingers, about 16 uA into the PMOS diode

* PMOS diode through a replica of the stage switch
XMPD pd VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one finger of the ramp source
XMPR VBP VSS pd VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.365 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the stage switch scaled by the finger ratio, so its drop is inside the mirror

* Decoupling
XCP VBP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends delay_bias
