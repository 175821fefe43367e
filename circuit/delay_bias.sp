* Delay line bias

.subckt delay_bias VBP VBN VDD VSS

* Reference resistor, about 210 kohm in four segments
XR1 VDD r1 VSS sky130_fd_pr__res_high_po_0p35 l=40 $ about 4 uA at tt with VBN near 0.9 V, 21 uA in all with the 1:4 branch
XR2 r1 r2 VSS sky130_fd_pr__res_high_po_0p35 l=40
XR3 r2 r3 VSS sky130_fd_pr__res_high_po_0p35 l=40
XR4 r3 VBN VSS sky130_fd_pr__res_high_po_0p35 l=40

* NMOS diode and its 1:4 mirror
XMND VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow for a high overdrive, so the starving devices stay small
XMNM VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=1 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ four fingers of the diode

* PMOS diode
XMPD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, a high overdrive for the starving PMOS

* Bias decoupling, holds both rails against kickback from the starving devices
XCN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF
XCP VBP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF

.ends delay_bias
