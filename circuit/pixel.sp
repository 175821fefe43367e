* suwtof pixel
.subckt pixel ANODE VHOLD CLKF CLKC EN RST_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13
+ PH QCAP1 QCAP2 QCAP3 QCAP4 QCAP5 QCAP6 QCAP7 QCAP8 QCAP9 QCAP10 HIT STOP DET
+ VDD_FRONT VDD_TDC VDD_LOGIC VSS

* front end
* The front end, the fine TDC and pixel_logic each have their own supply pin, so that a
* testbench can measure each part. The pins are joined in the array.
Xaqc ANODE RST DET VDD_FRONT VSS aqc
Xholdoff DET VHOLD RST VDD_FRONT VSS holdoff
Xstop DET ARM STOP VDD_FRONT VSS stop_latch

* Delay ahead of the line
* The STOP's rising edge reaches the line late enough that a sampler clock pulse released late
* by the gate, whose enable landed in its setup window, still finds tap 1 low.
Xstop_delay STOP STOP_LINE VDD_FRONT VSS stop_delay

* fine TDC
Xtdc STOP_LINE SCLK TUNE0 TUNE1 TUNE2 TUNE3 TUNE4 TUNE5 TUNE6 TUNE7 TUNE8 TUNE9 TUNE10 TUNE11
+ TUNE12 TUNE13 TUNE14 TUNE15 TUNE16 TUNE17 TUNE18 TUNE19 TUNE20 TUNE21 TUNE22 TUNE23
+ TUNE24 TUNE25 TUNE26 TUNE27 TUNE28 TUNE29 TUNE30 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 VDD_TDC VSS
+ fine_tdc

* logic, synthesised to kit cells
Xlogic CLKF CLKC EN RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 STOP
+ TUNE30 TUNE29 TUNE28 TUNE27 TUNE26 TUNE25 TUNE24 TUNE23 TUNE22 TUNE21 TUNE20 TUNE19
+ TUNE18 TUNE17 TUNE16 TUNE15 TUNE14 TUNE13 TUNE12 TUNE11 TUNE10 TUNE9 TUNE8 TUNE7 TUNE6
+ TUNE5 TUNE4 TUNE3 TUNE2 TUNE1 TUNE0 ARM SCLK A13 A12 A11 A10 A9 A8 A7 A6 A5 A4 A3 A2 A1
+ A0 B13 B12 B11 B10 B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 PH QCAP10 QCAP9 QCAP8 QCAP7 QCAP6 QCAP5
+ QCAP4 QCAP3 QCAP2 QCAP1 HIT VDD_LOGIC VSS pixel_logic

* wire load estimates
Cwire_stop STOP VSS 5f
Cwire_stop_line STOP_LINE VSS 3f
Cwire_arm ARM VSS 10f
Cwire_det DET VSS 3f
.ends pixel
