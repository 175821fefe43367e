Hold-off timer at both ends of VHOLD

.include apd.sp
.include ../circuit/holdoff.sp
.include ../circuit/aqc.sp

.param tdet=2n
.csparam half={vdd/2}

Vdd vdd 0 {vdd}
Vdark dark 0 0

* DET edges
* The short side drops DET after 20 ns to stop its repeated RST pulses, which would
* otherwise cost most of the run time while the long side ramps.
Vdet_short det_short_drive 0 PULSE(0 {vdd} {tdet} 50p 50p 20n 1)
Rdet_short det_short_drive det_short 1k
Vdet_long det_long_drive 0 PULSE(0 {vdd} {tdet} 50p 50p 1 2)
Rdet_long det_long_drive det_long 1k

* VHOLD at both ends, each through the array line resistance
Vhold_short hold_short_drive 0 0
Rhold_short hold_short_drive hold_short 10k
Chold_short hold_short 0 100f
Vhold_long hold_long_drive 0 0.9
Rhold_long hold_long_drive hold_long 10k
Chold_long hold_long 0 100f

* Shortest setting, RST loaded by a quenching circuit and its APD
Xshort det_short hold_short rst_short vdd 0 holdoff
Crst_short rst_short 0 5f $ wire load estimate
Xaqc_short anode_short rst_short aqc_det_short vdd 0 aqc
Xapd_short anode_short dark apd
Canode_short anode_short 0 20f $ wire load estimate
Caqc_det_short aqc_det_short 0 5f $ wire load estimate

* Longest setting, loaded the same way
Xlong det_long hold_long rst_long vdd 0 holdoff
Crst_long rst_long 0 5f $ wire load estimate
Xaqc_long anode_long rst_long aqc_det_long vdd 0 aqc
Xapd_long anode_long dark apd
Canode_long anode_long 0 20f $ wire load estimate
Caqc_det_long aqc_det_long 0 5f $ wire load estimate

.control
save det_short det_long rst_short rst_long xshort.ramp xlong.ramp

* Stop once the longest setting has fired; the slow corner takes microseconds.
stop when v(rst_long) > 1.2
tran 50p 20u 0 2n

* Measure DET to RST at half supply
let det_short_at = -1
let det_long_at = -1
let rst_short_at = -1
let rst_long_at = -1
meas tran det_short_at when v(det_short)=$&half rise=1
meas tran rst_short_at when v(rst_short)=$&half rise=1
meas tran det_long_at when v(det_long)=$&half rise=1
meas tran rst_long_at when v(rst_long)=$&half rise=1

* Fail without a figure when an edge is missing
if det_short_at < 0 | rst_short_at < 0 | det_long_at < 0 | rst_long_at < 0
  echo "error: RST never rose at one end of VHOLD"
  quit 1
end
if rst_short_at < det_short_at | rst_long_at < det_long_at
  echo "error: RST rose before DET"
  quit 1
end
let shortest = (rst_short_at - det_short_at) * 1e9
let longest = (rst_long_at - det_long_at) * 1e9
echo "shortest_ns = $&shortest"
echo "longest_ns = $&longest"
.endc

.end
