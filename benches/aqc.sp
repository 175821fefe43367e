Quench, reset and stop of the front end at both ends of VHOLD

.include apd.sp
.include ../circuit/aqc.sp
.include ../circuit/holdoff.sp
.include ../circuit/stop_latch.sp

.param tarm=1n tphoton=3n
.csparam half={vdd/2}
.csparam photon_at={tphoton}

Vdd vdd 0 {vdd}

* Frame arming, one driver for both pixels
Varm arm_drive 0 PULSE(0 {vdd} {tarm} 100p 100p 1 2)
Rarm_short arm_drive arm_short 1k
Rarm_long arm_drive arm_long 1k
Carm_short arm_short 0 5f $ wire load estimate
Carm_long arm_long 0 5f $ wire load estimate

* Photon pulse
Vphoton photon 0 PULSE(0 1 {tphoton} 20p 20p 50p 1)

* VHOLD at both ends, each through the array line resistance
Vhold_short hold_short_drive 0 0
Rhold_short hold_short_drive hold_short 10k
Chold_short hold_short 0 100f
Vhold_long hold_long_drive 0 0.9
Rhold_long hold_long_drive hold_long 10k
Chold_long hold_long 0 100f

* Pixel with the shortest hold-off
Xapd_short anode_short photon apd
Canode_short anode_short 0 20f $ wire load estimate
Xaqc_short anode_short rst_short det_short vdd 0 aqc
Cdet_short det_short 0 5f $ wire load estimate
Crst_short rst_short 0 5f $ wire load estimate
Xholdoff_short det_short hold_short rst_short vdd 0 holdoff
Xlatch_short det_short arm_short stop_short vdd 0 stop_latch
Cstop_short stop_short 0 10f $ wire load estimate
Xtdc_in_p_short stop_line_short stop_short vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdc_in_n_short stop_line_short stop_short 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
Cline_short stop_line_short 0 10f

* Pixel with the longest hold-off
Xapd_long anode_long photon apd
Canode_long anode_long 0 20f $ wire load estimate
Xaqc_long anode_long rst_long det_long vdd 0 aqc
Cdet_long det_long 0 5f $ wire load estimate
Crst_long rst_long 0 5f $ wire load estimate
Xholdoff_long det_long hold_long rst_long vdd 0 holdoff
Xlatch_long det_long arm_long stop_long vdd 0 stop_latch
Cstop_long stop_long 0 10f $ wire load estimate
Xtdc_in_p_long stop_line_long stop_long vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtdc_in_n_long stop_line_long stop_long 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
Cline_long stop_line_long 0 10f

* Stop latch sequence: DET already high at arming, a first edge, a second edge, then clear
Varm_check arm_check_drive 0 PULSE(0 {vdd} 1n 100p 100p 8n 1)
Rarm_check arm_check_drive arm_check 1k
Vdet_check det_check_drive 0 PWL(0 0 0.5n 0 0.55n {vdd} 4n {vdd} 4.05n 0 5n 0 5.05n {vdd}
+ 6n {vdd} 6.05n 0 7n 0 7.05n {vdd})
Rdet_check det_check_drive det_check 1k
Xlatch_check det_check arm_check stop_check vdd 0 stop_latch
Cstop_check stop_check 0 10f $ wire load estimate

.control
save photon stop_check anode_short anode_long det_short det_long rst_short rst_long stop_short stop_long
+ xapd_short.avalanche xapd_long.avalanche

* Stop once the long pixel has been reset and RST has ended; the slow corner takes microseconds.
stop when time > 11n when v(anode_long) < 0.1 when v(rst_long) < 0.3
tran 20p 20u 0 2n

* Keep the short side's sequence for the datasheet plot
wrdata aqc_sequence.txt v(photon) v(anode_short) v(det_short) v(rst_short) v(stop_short)

* Check the stop latch sequence
let early_max = -1
let first_at = -1
let held_min = -1
let cleared_max = -1
meas tran early_max max v(stop_check) from=1.3n to=4.9n
meas tran first_at when v(stop_check)=$&half rise=1
meas tran held_min min v(stop_check) from=5.5n to=9n
meas tran cleared_max max v(stop_check) from=9.6n to=10.5n
if early_max < 0 | first_at < 0 | held_min < 0 | cleared_max < 0
  echo "error: a stop latch measure failed"
  quit 1
end
if early_max > 0.1 * $&half | first_at < 5n | first_at > 5.5n | held_min < 1.9 * $&half | cleared_max > 0.1 * $&half
  echo "error: the stop latch broke its sequence"
  quit 1
end
echo "stop latch sequence passed"

foreach side short long
  * Clear every result so that a failed measure cannot keep an old value
  let onset_at = -1
  let quenched_at = -1
  let det_at = -1
  let stop_at = -1
  let rst_at = -1
  let reset_at = -1
  let rst_end_at = -1

  * Read one photon in sequence
  meas tran onset_at when v(xapd_{$side}.avalanche)=0.5 rise=1
  meas tran quenched_at when v(anode_{$side})=1.5 rise=1
  meas tran det_at when v(det_{$side})=$&half rise=1
  meas tran stop_at when v(stop_{$side})=$&half rise=1
  meas tran rst_at when v(rst_{$side})=$&half rise=1
  meas tran reset_at when v(anode_{$side})=0.15 fall=1
  meas tran rst_end_at when v(rst_{$side})=$&half fall=1

  if onset_at < 0 | quenched_at < 0 | det_at < 0 | stop_at < 0 | rst_at < 0 | reset_at < 0 | rst_end_at < 0
    echo "error: an edge is missing on the $side side"
    quit 1
  end
  if onset_at < $&photon_at | quenched_at < onset_at | stop_at < det_at | rst_at < det_at | reset_at < rst_at
    echo "error: the $side side ran out of order"
    quit 1
  end

  echo "side $side"
  let quench = (quenched_at - onset_at) * 1e9
  let reset = (reset_at - rst_at) * 1e9
  let detect = (det_at - onset_at) * 1e9
  let stop_delay = (stop_at - det_at) * 1e9
  let holdoff = (rst_at - det_at) * 1e9
  let rst_width = (rst_end_at - rst_at) * 1e9
  echo "quench_ns = $&quench"
  echo "reset_ns = $&reset"
  echo "detect_delay_ns = $&detect"
  echo "stop_delay_ns = $&stop_delay"
  echo "holdoff_ns = $&holdoff"
  echo "rst_width_ns = $&rst_width"
end
.endc

.end
