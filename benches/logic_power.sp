pixel_logic supply power, armed with both clocks running

.include ../build/logic/pixel_logic.sp

.param tclk=2n
.param tedge=50p
.csparam vdd_level={vdd}
.csparam half={vdd/2}

Vlogic vpwr 0 {vdd}
Vdriver vdrv 0 {vdd}

* Clocks from kit buffers on their own supply, CLKC edges on CLKF rising edges
Vclkf_source clkf_source 0 PULSE(0 {vdd} 0 {tedge} {tedge} {tclk/2 - tedge} {tclk})
Rclkf clkf_source clkf_in 1k
Xclkf_driver clkf_in 0 0 vdrv vdrv clkf sky130_fd_sc_hd__clkbuf_4
Vclkc_source clkc_source 0 PULSE(0 {vdd} 0 {tedge} {tedge} {tclk - tedge} {2*tclk})
Rclkc clkc_source clkc_in 1k
Xclkc_driver clkc_in 0 0 vdrv vdrv clkc sky130_fd_sc_hd__clkbuf_4

* Reset and EN, each launched 0.4 ns after a CLKF rising edge as a clock generator
* flop would, to keep the hold time of the input registers
Vrst_source rst_source 0 PWL(0 0 10.4n 0 10.45n {vdd})
Rrst rst_source rst_in 1k
Xrst_driver rst_in 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
Ven_source en_source 0 PWL(0 0 20.4n 0 20.45n {vdd})
Ren en_source en_in 1k
Xen_driver en_in 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2

* Mid trim code 16
Rtrim4 vdrv trim4 1k
Rtrim3 trim3 0 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k

* STOP from the stop latch at 146.4 ns, which starts the sampler clock
Vstop_source stop_source 0 PWL(0 0 146.4n 0 146.45n {vdd})
Rstop stop_source stop_in 1k
Xstop_driver stop_in 0 0 vdrv vdrv stop sky130_fd_sc_hd__buf_2

* Samplers low through the power window, then taps 1 to 4 from the sample at 150 ns
Rq10 q10 0 1k
Rq9 q9 0 1k
Rq8 q8 0 1k
Rq7 q7 0 1k
Rq6 q6 0 1k
Rq5 q5 0 1k
Vq_hit q_hit 0 PWL(0 0 150.4n 0 150.45n {vdd})
Rq4 q_hit q4 1k
Rq3 q_hit q3 1k
Rq2 q_hit q2 1k
Rq1 q_hit q1 1k

Xlogic
+ clkf clkc en rst_n trim4 trim3 trim2 trim1 trim0 q10 q9 q8
+ q7 q6 q5 q4 q3 q2 q1 stop tune30 tune29 tune28 tune27 tune26
+ tune25 tune24 tune23 tune22 tune21 tune20 tune19 tune18 tune17 tune16 tune15 tune14
+ tune13 tune12 tune11 tune10 tune9 tune8 tune7 tune6 tune5 tune4 tune3 tune2
+ tune1 tune0 arm sclk a13 a12 a11 a10 a9 a8 a7 a6
+ a5 a4 a3 a2 a1 a0 b13 b12 b11 b10 b9 b8
+ b7 b6 b5 b4 b3 b2 b1 b0 ph qcap10 qcap9 qcap8
+ qcap7 qcap6 qcap5 qcap4 qcap3 qcap2 qcap1 hit vpwr 0
+ pixel_logic

* Next stages: 12 delay stage switch gates on each TUNE bit, the stop latch, the
* sampler clock spine and the readout
Ctune30 tune30 0 10f
Ctune29 tune29 0 10f
Ctune28 tune28 0 10f
Ctune27 tune27 0 10f
Ctune26 tune26 0 10f
Ctune25 tune25 0 10f
Ctune24 tune24 0 10f
Ctune23 tune23 0 10f
Ctune22 tune22 0 10f
Ctune21 tune21 0 10f
Ctune20 tune20 0 10f
Ctune19 tune19 0 10f
Ctune18 tune18 0 10f
Ctune17 tune17 0 10f
Ctune16 tune16 0 10f
Ctune15 tune15 0 10f
Ctune14 tune14 0 10f
Ctune13 tune13 0 10f
Ctune12 tune12 0 10f
Ctune11 tune11 0 10f
Ctune10 tune10 0 10f
Ctune9 tune9 0 10f
Ctune8 tune8 0 10f
Ctune7 tune7 0 10f
Ctune6 tune6 0 10f
Ctune5 tune5 0 10f
Ctune4 tune4 0 10f
Ctune3 tune3 0 10f
Ctune2 tune2 0 10f
Ctune1 tune1 0 10f
Ctune0 tune0 0 10f
Carm arm 0 5f
Csclk sclk 0 20f
Ca13 a13 0 2f
Ca12 a12 0 2f
Ca11 a11 0 2f
Ca10 a10 0 2f
Ca9 a9 0 2f
Ca8 a8 0 2f
Ca7 a7 0 2f
Ca6 a6 0 2f
Ca5 a5 0 2f
Ca4 a4 0 2f
Ca3 a3 0 2f
Ca2 a2 0 2f
Ca1 a1 0 2f
Ca0 a0 0 2f
Cb13 b13 0 2f
Cb12 b12 0 2f
Cb11 b11 0 2f
Cb10 b10 0 2f
Cb9 b9 0 2f
Cb8 b8 0 2f
Cb7 b7 0 2f
Cb6 b6 0 2f
Cb5 b5 0 2f
Cb4 b4 0 2f
Cb3 b3 0 2f
Cb2 b2 0 2f
Cb1 b1 0 2f
Cb0 b0 0 2f
Cqcap10 qcap10 0 2f
Cqcap9 qcap9 0 2f
Cqcap8 qcap8 0 2f
Cqcap7 qcap7 0 2f
Cqcap6 qcap6 0 2f
Cqcap5 qcap5 0 2f
Cqcap4 qcap4 0 2f
Cqcap3 qcap3 0 2f
Cqcap2 qcap2 0 2f
Cqcap1 qcap1 0 2f
Cph ph 0 2f
Chit hit 0 2f

.control
save vpwr clkf clkc en arm sclk hit ph i(vlogic) i(vdriver) a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 qcap1 qcap2 qcap3 qcap4 qcap5 qcap6 qcap7 qcap8 qcap9 qcap10
tran 10p 160n 0 20p

* Average supply current over 50 CLKF cycles, armed and not hit
let logic_current = 1
let driver_current = 1
let arm_level = -1
let hit_level = -1
let sclk_armed = -1
meas tran logic_current avg i(vlogic) from=40n to=140n
meas tran driver_current avg i(vdriver) from=40n to=140n
meas tran arm_level find v(arm) at=140n
meas tran hit_level find v(hit) at=140n
meas tran sclk_armed max v(sclk) from=40n to=140n
if logic_current gt 0 | driver_current gt 0 | arm_level lt -0.5 | hit_level lt -0.5 | sclk_armed lt -0.5
  echo "error: a measure failed"
  quit 1
end
if arm_level lt 0.8*vdd_level | hit_level gt 0.2*vdd_level
  echo "error: the pixel logic is not armed"
  quit 1
end
if sclk_armed gt 0.2*vdd_level
  echo "error: the sampler clock ran while armed"
  quit 1
end

* Check the capture of the sample at 150 ns: edge 64 after EN_q rose at 22 ns, with CLKC
* falling, so bank B is the later one and PH is low
let hit_after = -1
let ph_after = -1
meas tran hit_after find v(hit) at=158n
meas tran ph_after find v(ph) at=158n
let a0_level = -1
meas tran a0_level find v(a0) at=158n
let a1_level = -1
meas tran a1_level find v(a1) at=158n
let a2_level = -1
meas tran a2_level find v(a2) at=158n
let a3_level = -1
meas tran a3_level find v(a3) at=158n
let a4_level = -1
meas tran a4_level find v(a4) at=158n
let a5_level = -1
meas tran a5_level find v(a5) at=158n
let a6_level = -1
meas tran a6_level find v(a6) at=158n
let a7_level = -1
meas tran a7_level find v(a7) at=158n
let a8_level = -1
meas tran a8_level find v(a8) at=158n
let a9_level = -1
meas tran a9_level find v(a9) at=158n
let a10_level = -1
meas tran a10_level find v(a10) at=158n
let a11_level = -1
meas tran a11_level find v(a11) at=158n
let a12_level = -1
meas tran a12_level find v(a12) at=158n
let a13_level = -1
meas tran a13_level find v(a13) at=158n
let b0_level = -1
meas tran b0_level find v(b0) at=158n
let b1_level = -1
meas tran b1_level find v(b1) at=158n
let b2_level = -1
meas tran b2_level find v(b2) at=158n
let b3_level = -1
meas tran b3_level find v(b3) at=158n
let b4_level = -1
meas tran b4_level find v(b4) at=158n
let b5_level = -1
meas tran b5_level find v(b5) at=158n
let b6_level = -1
meas tran b6_level find v(b6) at=158n
let b7_level = -1
meas tran b7_level find v(b7) at=158n
let b8_level = -1
meas tran b8_level find v(b8) at=158n
let b9_level = -1
meas tran b9_level find v(b9) at=158n
let b10_level = -1
meas tran b10_level find v(b10) at=158n
let b11_level = -1
meas tran b11_level find v(b11) at=158n
let b12_level = -1
meas tran b12_level find v(b12) at=158n
let b13_level = -1
meas tran b13_level find v(b13) at=158n
let qcap1_level = -1
meas tran qcap1_level find v(qcap1) at=158n
let qcap2_level = -1
meas tran qcap2_level find v(qcap2) at=158n
let qcap3_level = -1
meas tran qcap3_level find v(qcap3) at=158n
let qcap4_level = -1
meas tran qcap4_level find v(qcap4) at=158n
let qcap5_level = -1
meas tran qcap5_level find v(qcap5) at=158n
let qcap6_level = -1
meas tran qcap6_level find v(qcap6) at=158n
let qcap7_level = -1
meas tran qcap7_level find v(qcap7) at=158n
let qcap8_level = -1
meas tran qcap8_level find v(qcap8) at=158n
let qcap9_level = -1
meas tran qcap9_level find v(qcap9) at=158n
let qcap10_level = -1
meas tran qcap10_level find v(qcap10) at=158n
let measured = (a0_level gt -0.5) + (a1_level gt -0.5) + (a2_level gt -0.5) + (a3_level gt -0.5) + (a4_level gt -0.5) + (a5_level gt -0.5) + (a6_level gt -0.5) + (a7_level gt -0.5) + (a8_level gt -0.5) + (a9_level gt -0.5) + (a10_level gt -0.5) + (a11_level gt -0.5) + (a12_level gt -0.5) + (a13_level gt -0.5) + (b0_level gt -0.5) + (b1_level gt -0.5) + (b2_level gt -0.5) + (b3_level gt -0.5) + (b4_level gt -0.5) + (b5_level gt -0.5) + (b6_level gt -0.5) + (b7_level gt -0.5) + (b8_level gt -0.5) + (b9_level gt -0.5) + (b10_level gt -0.5) + (b11_level gt -0.5) + (b12_level gt -0.5) + (b13_level gt -0.5) + (qcap1_level gt -0.5) + (qcap2_level gt -0.5) + (qcap3_level gt -0.5) + (qcap4_level gt -0.5) + (qcap5_level gt -0.5) + (qcap6_level gt -0.5) + (qcap7_level gt -0.5) + (qcap8_level gt -0.5) + (qcap9_level gt -0.5) + (qcap10_level gt -0.5)
if measured ne 38
  echo "error: a captured output was not measured"
  quit 1
end
let a0_bit = a0_level gt half
let a1_bit = a1_level gt half
let a2_bit = a2_level gt half
let a3_bit = a3_level gt half
let a4_bit = a4_level gt half
let a5_bit = a5_level gt half
let a6_bit = a6_level gt half
let a7_bit = a7_level gt half
let a8_bit = a8_level gt half
let a9_bit = a9_level gt half
let a10_bit = a10_level gt half
let a11_bit = a11_level gt half
let a12_bit = a12_level gt half
let a13_bit = a13_level gt half
let b0_bit = b0_level gt half
let b1_bit = b1_level gt half
let b2_bit = b2_level gt half
let b3_bit = b3_level gt half
let b4_bit = b4_level gt half
let b5_bit = b5_level gt half
let b6_bit = b6_level gt half
let b7_bit = b7_level gt half
let b8_bit = b8_level gt half
let b9_bit = b9_level gt half
let b10_bit = b10_level gt half
let b11_bit = b11_level gt half
let b12_bit = b12_level gt half
let b13_bit = b13_level gt half
let qcap1_bit = qcap1_level gt half
let qcap2_bit = qcap2_level gt half
let qcap3_bit = qcap3_level gt half
let qcap4_bit = qcap4_level gt half
let qcap5_bit = qcap5_level gt half
let qcap6_bit = qcap6_level gt half
let qcap7_bit = qcap7_level gt half
let qcap8_bit = qcap8_level gt half
let qcap9_bit = qcap9_level gt half
let qcap10_bit = qcap10_level gt half
let a_word = 1*a0_bit + 2*a1_bit + 4*a2_bit + 8*a3_bit + 16*a4_bit + 32*a5_bit + 64*a6_bit + 128*a7_bit + 256*a8_bit + 512*a9_bit + 1024*a10_bit + 2048*a11_bit + 4096*a12_bit + 8192*a13_bit
let b_word = 1*b0_bit + 2*b1_bit + 4*b2_bit + 8*b3_bit + 16*b4_bit + 32*b5_bit + 64*b6_bit + 128*b7_bit + 256*b8_bit + 512*b9_bit + 1024*b10_bit + 2048*b11_bit + 4096*b12_bit + 8192*b13_bit
let qcap_word = 1*qcap1_bit + 2*qcap2_bit + 4*qcap3_bit + 8*qcap4_bit + 16*qcap5_bit + 32*qcap6_bit + 64*qcap7_bit + 128*qcap8_bit + 256*qcap9_bit + 512*qcap10_bit
echo "captured A $&a_word B $&b_word QCAP $&qcap_word"
if hit_after lt 0.8*vdd_level | ph_after gt 0.2*vdd_level | a_word ne 13002 | b_word ne 9620 | qcap_word ne 15
  echo "error: the capture does not match banks 13002 and 9620 and taps 1 to 4"
  quit 1
end

let logic_power = -logic_current * vdd_level * 1e3
let driver_power = -driver_current * vdd_level * 1e3
echo "logic_power_mw = $&logic_power"
echo "clock_driver_power_mw = $&driver_power"
.endc

.end
