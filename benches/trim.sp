suwtof fine TDC trim range and step

* The fine TDC (fine_tdc) comes from signoff: the extracted layout, or the schematic with --schematic

* Supply and the half-supply reference for the tap crossings
VDD vdd 0 {vdd}
VHALF half 0 {vdd/2}

* STOP with a 50 ps edge through 500 ohm
VSTOP stop_src 0 PWL(0 0 0.3n 0 0.35n {vdd})
RSTOP stop_src stop 500

* Sampler clock held low, so the samplers stay idle and add only their input load
VSCLK sclk_src 0 0
RSCLK sclk_src sclk 500

.csparam vdd_value = {vdd}

* Tighten reltol and trtol, because the crossings otherwise jitter by about 1% of a step from code to code
.options klu reltol=1e-4 trtol=0.5

* Trim code, thermometer through 1 kohm
VT0 tsrc0 0 0
RT0 tsrc0 tune0 1k
VT1 tsrc1 0 0
RT1 tsrc1 tune1 1k
VT2 tsrc2 0 0
RT2 tsrc2 tune2 1k
VT3 tsrc3 0 0
RT3 tsrc3 tune3 1k
VT4 tsrc4 0 0
RT4 tsrc4 tune4 1k
VT5 tsrc5 0 0
RT5 tsrc5 tune5 1k
VT6 tsrc6 0 0
RT6 tsrc6 tune6 1k
VT7 tsrc7 0 0
RT7 tsrc7 tune7 1k
VT8 tsrc8 0 0
RT8 tsrc8 tune8 1k
VT9 tsrc9 0 0
RT9 tsrc9 tune9 1k
VT10 tsrc10 0 0
RT10 tsrc10 tune10 1k
VT11 tsrc11 0 0
RT11 tsrc11 tune11 1k
VT12 tsrc12 0 0
RT12 tsrc12 tune12 1k
VT13 tsrc13 0 0
RT13 tsrc13 tune13 1k
VT14 tsrc14 0 0
RT14 tsrc14 tune14 1k
VT15 tsrc15 0 0
RT15 tsrc15 tune15 1k
VT16 tsrc16 0 0
RT16 tsrc16 tune16 1k
VT17 tsrc17 0 0
RT17 tsrc17 tune17 1k
VT18 tsrc18 0 0
RT18 tsrc18 tune18 1k
VT19 tsrc19 0 0
RT19 tsrc19 tune19 1k
VT20 tsrc20 0 0
RT20 tsrc20 tune20 1k
VT21 tsrc21 0 0
RT21 tsrc21 tune21 1k
VT22 tsrc22 0 0
RT22 tsrc22 tune22 1k
VT23 tsrc23 0 0
RT23 tsrc23 tune23 1k
VT24 tsrc24 0 0
RT24 tsrc24 tune24 1k
VT25 tsrc25 0 0
RT25 tsrc25 tune25 1k
VT26 tsrc26 0 0
RT26 tsrc26 tune26 1k
VT27 tsrc27 0 0
RT27 tsrc27 tune27 1k
VT28 tsrc28 0 0
RT28 tsrc28 tune28 1k
VT29 tsrc29 0 0
RT29 tsrc29 tune29 1k
VT30 tsrc30 0 0
RT30 tsrc30 tune30 1k

XDUT stop sclk
+ tune0 tune1 tune2 tune3 tune4 tune5 tune6 tune7 tune8 tune9 tune10
+ tune11 tune12 tune13 tune14 tune15 tune16 tune17 tune18 tune19 tune20 tune21
+ tune22 tune23 tune24 tune25 tune26 tune27 tune28 tune29 tune30
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 vdd 0 fine_tdc

* Pixel load on Q, a flip-flop D input and its wire
CQ1 q1 0 2f
CW1 q1 0 3f
CQ2 q2 0 2f
CW2 q2 0 3f
CQ3 q3 0 2f
CW3 q3 0 3f
CQ4 q4 0 2f
CW4 q4 0 3f
CQ5 q5 0 2f
CW5 q5 0 3f
CQ6 q6 0 2f
CW6 q6 0 3f
CQ7 q7 0 2f
CW7 q7 0 3f
CQ8 q8 0 2f
CW8 q8 0 3f
CQ9 q9 0 2f
CW9 q9 0 3f
CQ10 q10 0 2f
CW10 q10 0 3f

.control
* Step the thermometer code and time the edge from tap 1 to tap 10
save v(xdut.tap1) v(xdut.tap10) v(half) v(vdd)
let codes = 32
let stage = vector(32)
let code = 0
let length = 8e-9
while code < codes
  let i = 0
  while i < 31
    if i < code
      alter vt$&i dc = $&vdd_value
    else
      alter vt$&i dc = 0
    end
    let i = i + 1
  end
  tran 20p $&length
  let cross1 = -1
  let cross10 = -1
  meas tran cross1 when v(xdut.tap1)=v(half) fall=1
  meas tran cross10 when v(xdut.tap10)=v(half) fall=1
  if cross1 < 0
    echo "trim: tap 1 never fell at code $&code"
    quit 1
  end
  if cross10 < 0
    echo "trim: tap 10 never fell at code $&code"
    quit 1
  end
  let delay = (cross10 - cross1) / 9
  let stage[code] = delay
  let delay_ps = 1e12 * delay
  echo "trim: code $&code stage $&delay_ps ps"

  * End the next run 1 ns after this tap 10 crossing, since one more unit adds far less
  let length = cross10 + 1e-9
  let code = code + 1
end

* Span, mid-span delay and steps
let longest = vecmax(stage)
let shortest = vecmin(stage)
if shortest <= 0
  echo "trim: a stage delay is not positive"
  quit 1
end
let middle = (longest + shortest) / 2
let step_worst = 0
let step_sum = 0
let c = 0
while c < 31
  let step = abs(stage[c + 1] - stage[c])
  let step_sum = step_sum + step
  if step > step_worst
    let step_worst = step
  end
  let c = c + 1
end
if step_sum <= 0
  echo "trim: the stage delay does not change with the code"
  quit 1
end
let step_mean = step_sum / 31

* Code whose stage delay is nearest 200 ps, the lower code on a tie
let nearest = 0
let c = 1
while c < 32
  if abs(stage[c] - 200e-12) < abs(stage[nearest] - 200e-12)
    let nearest = c
  end
  let c = c + 1
end

let range = 100 * (longest - shortest) / 2 / middle
let step_pct = 100 * step_worst / middle
let ratio = step_worst / step_mean
let shortest_ps = 1e12 * shortest
let longest_ps = 1e12 * longest
let middle_ps = 1e12 * middle
echo "stage_min_ps = $&shortest_ps"
echo "stage_max_ps = $&longest_ps"
echo "stage_mid_ps = $&middle_ps"
echo "range_pct = $&range"
echo "step_max_pct = $&step_pct"
echo "step_ratio = $&ratio"
echo "code_200ps = $&nearest"
.endc

.end
