* Delay line slice

.include delay_stage.sp
.include saff.sp

.subckt tdc_slice IN OUT CLK Q
+ TUNE0 TUNE1 TUNE2 TUNE3 TUNE4 TUNE5 TUNE6 TUNE7 TUNE8 TUNE9 TUNE10
+ TUNE11 TUNE12 TUNE13 TUNE14 TUNE15 TUNE16 TUNE17 TUNE18 TUNE19 TUNE20 TUNE21
+ TUNE22 TUNE23 TUNE24 TUNE25 TUNE26 TUNE27 TUNE28 TUNE29 TUNE30
+ VBP VBN VDD VSS

XSTAGE IN OUT OUTB
+ TUNE0 TUNE1 TUNE2 TUNE3 TUNE4 TUNE5 TUNE6 TUNE7 TUNE8 TUNE9 TUNE10
+ TUNE11 TUNE12 TUNE13 TUNE14 TUNE15 TUNE16 TUNE17 TUNE18 TUNE19 TUNE20 TUNE21
+ TUNE22 TUNE23 TUNE24 TUNE25 TUNE26 TUNE27 TUNE28 TUNE29 TUNE30
+ VBP VBN VDD VSS delay_stage

* Sample the tap differentially, Q goes high once the edge has passed
XSAMPLE OUTB OUT CLK Q QB VDD VSS saff

.ends tdc_slice
