suwtof front end and delay bias at power-up

.include apd.sp
.include ../circuit/aqc.sp
.include ../circuit/holdoff.sp
.include ../circuit/stop_latch.sp
.include ../circuit/delay_bias.sp

.param tfast=1n tslow=10u tarm=10.1u tcheck=10.2u
.csparam half={vdd/2}
.csparam check_at={tcheck}
.csparam arm_at={tarm}

* Supplies, one fast and one slow ramp from 0 V
Vdd_fast vdd_fast 0 PWL(0 0 {tfast} {vdd})
Vdd_slow vdd_slow 0 PWL(0 0 {tslow} {vdd})

* ARM held low by the logic's reset until both supplies are up, then a frame starts
Varm arm_drive 0 PWL(0 0 {tarm} 0 {tarm + 50p} {vdd})
Rarm_fast arm_drive arm_fast 1k
Rarm_slow arm_drive arm_slow 1k
Carm_fast arm_fast 0 10f $ wire load estimate
Carm_slow arm_slow 0 10f $ wire load estimate

* VHOLD at its short end through the array line resistance
Vhold hold_drive 0 0
Rhold_fast hold_drive hold_fast 10k
Chold_fast hold_fast 0 100f
Rhold_slow hold_drive hold_slow 10k
Chold_slow hold_slow 0 100f

* One photon once the pixel should be armed
Vphoton photon 0 PWL(0 0 {tcheck + 5n} 0 {tcheck + 5.02n} 1 {tcheck + 5.07n} 1 {tcheck + 5.09n} 0)

* Pixel on the fast ramp, APD biased from the start and without its start clamp
Xapd_fast anode_fast photon apd tclamp=0
Canode_fast anode_fast 0 20f $ wire load estimate
Xaqc_fast anode_fast rst_fast det_fast vdd_fast 0 aqc
Cdet_fast det_fast 0 3f $ wire load estimate
Crst_fast rst_fast 0 5f $ wire load estimate
Xholdoff_fast det_fast hold_fast rst_fast vdd_fast 0 holdoff
Xlatch_fast det_fast arm_fast stop_fast vdd_fast 0 stop_latch
Cstop_fast stop_fast 0 10f $ wire load estimate
Xbias_fast vbp_fast vbn_fast vdd_fast 0 delay_bias

* Pixel on the slow ramp
Xapd_slow anode_slow photon apd tclamp=0
Canode_slow anode_slow 0 20f $ wire load estimate
Xaqc_slow anode_slow rst_slow det_slow vdd_slow 0 aqc
Cdet_slow det_slow 0 3f $ wire load estimate
Crst_slow rst_slow 0 5f $ wire load estimate
Xholdoff_slow det_slow hold_slow rst_slow vdd_slow 0 holdoff
Xlatch_slow det_slow arm_slow stop_slow vdd_slow 0 stop_latch
Cstop_slow stop_slow 0 10f $ wire load estimate
Xbias_slow vbp_slow vbn_slow vdd_slow 0 delay_bias

.control
save photon vdd_fast vdd_slow anode_fast anode_slow det_fast det_slow rst_fast rst_slow
+ stop_fast stop_slow vbn_fast vbn_slow vbp_fast vbp_slow

* Small steps through the fast ramp and the photon, up to 5 ns across the slow ramp
tran 10p 10.25u 0 5n

let failures = 0
foreach side fast slow
  * Clear every result so that a failed measure cannot keep an old value
  let anode_end = -99
  let det_end = -99
  let rst_end = -99
  let stop_end = -99
  let vbn_end = -99
  let vbp_end = -99
  let vdd_end = -99
  let stop_at = -1
  let anode_peak = -99
  let det_peak = -99

  * Read the peaks while the supply comes up, the state once ARM has risen, then the STOP of the photon
  meas tran anode_peak max v(anode_{$side}) from=0 to=$&arm_at
  meas tran det_peak max v(det_{$side}) from=0 to=$&arm_at
  meas tran anode_end find v(anode_{$side}) at=$&check_at
  meas tran det_end find v(det_{$side}) at=$&check_at
  meas tran rst_end find v(rst_{$side}) at=$&check_at
  meas tran stop_end find v(stop_{$side}) at=$&check_at
  meas tran vbn_end find v(vbn_{$side}) at=$&check_at
  meas tran vbp_end find v(vbp_{$side}) at=$&check_at
  meas tran vdd_end find v(vdd_{$side}) at=$&check_at
  meas tran stop_at when v(stop_{$side})=$&half rise=1 from=$&check_at

  if anode_peak = -99 | det_peak = -99 | anode_end = -99 | det_end = -99 | rst_end = -99 | stop_end = -99 | vbn_end = -99 | vbp_end = -99 | vdd_end = -99
    echo "error: a state measure failed on the $side ramp"
    quit 1
  end

  * Count the conditions of an armed pixel that are not met
  let missed = 0
  if anode_end > 0.15
    echo "startup: $side ramp, anode not low"
    let missed = missed + 1
  end
  if det_end > 0.1 * vdd_end
    echo "startup: $side ramp, DET not low"
    let missed = missed + 1
  end
  if rst_end > 0.1 * vdd_end
    echo "startup: $side ramp, RST not idle"
    let missed = missed + 1
  end
  if stop_end > 0.1 * vdd_end
    echo "startup: $side ramp, STOP not low"
    let missed = missed + 1
  end
  if vbn_end < 0.3 | vdd_end - vbp_end < 0.3
    echo "startup: $side ramp, no bias current"
    let missed = missed + 1
  end
  if stop_at < 0
    echo "startup: $side ramp, no STOP from the photon"
    let missed = missed + 1
  end
  let failures = failures + missed

  let photon_stop = (stop_at - check_at - 5e-9) * 1e9
  echo "side $side"
  echo "{$side}_anode_v = $&anode_end"
  echo "{$side}_anode_peak_v = $&anode_peak"
  echo "{$side}_det_peak_v = $&det_peak"
  echo "{$side}_vbn_v = $&vbn_end"
  echo "{$side}_vbp_v = $&vbp_end"
  echo "{$side}_failures = $&missed"
  if stop_at > 0
    echo "{$side}_photon_stop_ns = $&photon_stop"
  end
end
echo "failures = $&failures"
.endc

.end
