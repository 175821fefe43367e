"""Trim search: the code whose line delay is nearest a target."""

from . import ngspice

CODES = 32
UNITS = 31
STAGES = 10


def tune_sources(code, vdd="{vdd}"):
    """Thermometer trim through 1 kohm: TUNE[i] is high for i < code."""
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} outside 0 to {CODES - 1}")
    lines = []
    for index in range(UNITS):
        level = vdd if index < code else "0"
        lines.append(f"VT{index} tsrc{index} 0 {level}")
        lines.append(f"RT{index} tsrc{index} tune{index} 1k")
    return "\n".join(lines)


def fine_tdc_body(code, stop_source, sclk_source, delayed=False, sclk_resistor=True):
    """fine_tdc with its sources and the pixel's load on Q.

    With delayed, the STOP reaches the line through stop_delay, as in the pixel. Without
    sclk_resistor, sclk_source must drive the node sclk itself.
    """
    tunes = " ".join(f"tune{index}" for index in range(UNITS))
    outputs = " ".join(f"q{k}" for k in range(1, STAGES + 1))
    loads = "\n".join(f"CQ{k} q{k} 0 2f\nCW{k} q{k} 0 3f" for k in range(1, STAGES + 1))
    line_input = "stop_line" if delayed else "stop"
    lines = [
        "VDD vdd 0 {vdd}",
        "VHALF half 0 {vdd/2}",
        ".csparam vdd_value = {vdd}",
        "",
        stop_source,
        "RSTOP stop_src stop 500",
        sclk_source,
    ]
    if sclk_resistor:
        lines.append("RSCLK sclk_src sclk 500")
    if delayed:
        lines += ["", "* Delay ahead of the line, with the pixel's wire loads",
                  "XDELAY stop stop_line vdd 0 stop_delay",
                  "CSTOP_WIRE stop 0 5f",
                  "CLINE_WIRE stop_line 0 3f"]
    lines += [
        "",
        tune_sources(code),
        "",
        f"XDUT {line_input} sclk {tunes} {outputs} vdd 0 fine_tdc",
        "",
        "* Pixel load on Q, a flip-flop D input and its wire",
        loads,
    ]
    return "\n".join(lines)


def search_control(target, stop_length, clock_probe=False):
    """Bisection on the code in one ngspice session, printing every evaluation.

    With clock_probe, the first evaluation also prints when the sampler clock spine rises.
    """
    probe = ""
    if clock_probe:
        probe = """  if evaluations = 0
    let spine_rise = -1
    meas tran spine_rise when v(xdut.spine)=v(half) rise=1
    echo "clock $&spine_rise"
  end
"""
    return f"""save v(stop) v(xdut.tap1) v(xdut.tap{STAGES}) v(half){" v(xdut.spine)" if clock_probe else ""}
let target = {target}
let low = 0
let high = {CODES - 1}
let evaluations = 0
let next = low
let length = {stop_length}
while evaluations < 12
  * Set the thermometer code
  let i = 0
  while i < {UNITS}
    if i < next
      alter vt$&i dc = $&vdd_value
    else
      alter vt$&i dc = 0
    end
    let i = i + 1
  end
  * Time the edge from STOP to tap 1 and on to tap {STAGES}
  tran 20p $&length
  let start = -1
  let first = -1
  let last = -1
  meas tran start when v(stop)=v(half) rise=1
  meas tran first when v(xdut.tap1)=v(half) fall=1
  meas tran last when v(xdut.tap{STAGES})=v(half) fall=1
  if first < 0 or last < 0 or start < 0
    echo "trim: no crossing at code $&next"
    quit 1
  end
{probe}  let line = (last - first) * {STAGES} / {STAGES - 1}
  let latency = first - start
  echo "evaluation $&next $&line $&latency"
  let evaluations = evaluations + 1

  * Check both ends of the range first, then bisect
  if evaluations = 1
    if line > target
      break
    end
    let next = high
    continue
  end
  if evaluations = 2
    if line < target
      break
    end
    * Codes inside the range are faster than code {CODES - 1}, so end their runs 1 ns after its tap {STAGES} crossing
    let length = last + 1e-9
  else
    if line < target
      let low = next
    else
      let high = next
    end
  end
  if high - low <= 1
    break
  end
  let next = floor((low + high) / 2)
end
"""


def search(header, netlist, folder, target=2.0e-9, stop_length="9n", delayed=False):
    """Return (code, line delay, latency) nearest the target line delay.

    The line delay is ten stages, from the tap 1 to tap 10 crossings scaled by 10/9.
    The latency runs from STOP to the tap 1 crossing, both at half supply, through
    stop_delay when delayed. The samplers are idle (SCLK held low) during the search.
    """
    return search_run(header, netlist, folder, target, stop_length, delayed)[0]


def search_run(header, netlist, folder, target=2.0e-9, stop_length="9n", delayed=False, sclk_source=None):
    """The search's choice and the ngspice output.

    An sclk_source drives the node sclk itself, and the first evaluation then prints the
    time at which the sampler clock spine first rises.
    """
    body = fine_tdc_body(
        0,
        "VSTOP stop_src 0 PWL(0 0 0.3n 0 0.35n {vdd})",
        sclk_source or "VSCLK sclk_src 0 0",
        delayed=delayed,
        sclk_resistor=sclk_source is None,
    )
    text = ngspice.deck(
        "suwtof fine TDC trim search",
        [header, netlist],
        body + "\n\n.options klu",
        search_control(target, stop_length, clock_probe=sclk_source is not None),
    )
    ngspice.log(f"trim: searching for a {target * 1e9:.3f} ns line")
    output = ngspice.run(text, folder, "trim_search")
    return choose(ngspice.tagged(output, "evaluation"), target), output


def spine_rise(output):
    """Time of the first sampler clock spine rise printed by a search with a clock probe."""
    rows = ngspice.tagged(output, "clock")
    if len(rows) != 1 or len(rows[0]) != 1 or not rows[0][0] > 0:
        raise ngspice.SimulationError(f"no sampler clock rise in the search: {rows}")
    return rows[0][0]


def choose(rows, target):
    """Pick the evaluated code nearest the target, checking that delay rises with code."""
    if not rows:
        raise ngspice.SimulationError("trim search evaluated no code")
    results = {}
    for row in rows:
        if len(row) != 3:
            raise ngspice.SimulationError(f"garbled trim evaluation {row}")
        code, line, latency = int(round(row[0])), row[1], row[2]
        if not 0 <= code < CODES or line <= 0 or latency <= 0:
            raise ngspice.SimulationError(f"trim evaluation out of range {row}")
        results[code] = (line, latency)
    ordered = sorted(results)
    for lower, upper in zip(ordered, ordered[1:]):
        if results[upper][0] <= results[lower][0]:
            raise ngspice.SimulationError(f"line delay does not rise from code {lower} to {upper}")
    code = min(ordered, key=lambda item: (abs(results[item][0] - target), item))
    line, latency = results[code]
    for item in ordered:
        ngspice.log(f"trim: code {item} line {results[item][0] * 1e9:.4f} ns")
    ngspice.log(f"trim: chose code {code}")
    return code, line, latency
