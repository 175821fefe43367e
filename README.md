# suwtof

suwtof is one pixel of a Geiger-mode APD lidar readout on SKY130, built from the kit's 1.8 V devices for 1.62 to 1.98 V and -40 to 85 C. An active quenching circuit (AQC) turns the first photon of a frame into a STOP edge, and a coarse-fine TDC measures the time from the frame start to that edge with a 200 ps LSB over a 20 us window. A 14-bit dual-edge LFSR on a 250 MHz clock gives 2 ns steps and stops from the capture to the end of the frame, and a 10-stage current-starved delay line, sampled by sense-amplifier flip-flops on a 500 MHz clock, interpolates within each step. A decoder turns the captured state into an 18-bit code.

```
            VHOLD                                          TRIM[4:0]  CLKF 500 MHz  CLKC 250 MHz  EN  RST_N
              |                                                 |          |             |          |    |
 APD   +------v-----+  DET  +------------------------------+    v          v             v          v    v
 anode |  aqc       |------>| stop_latch -> fine_tdc       |<-TUNE[30:0]-+ pixel_logic (SV, sky130_fd_sc_hd)
 ----->|  holdoff   |       |  12 tdc_slice (10 + 2 dummy) |<-SCLK------+  trim decoder, EN_q, LFSR banks A/B,
       +------------+       |  delay_bias                  |<-ARM-------+  PH, arming, capture, sampler clock
                            +------------------------------+--Q[10:1]-->+
                                                                          | A, B, PH, QCAP, HIT
                                                              tof_decode (SV, RCLK, START) -> TOF[17:0], ERR, READY
```

The decoded time is t = (TOF - 0.5) x 200 ps - L, where TOF = 10 N - m, N is the coarse count of the first counted sampler edge whose sample has tap 1 high, m is the number of taps the STOP had passed at that edge, and L is the pixel latency found by calibration at each corner. `doc/datasheet.md` describes the design, its ports and what changed from the 0.18 um original.

## Results

The fine TDC is drawn whole (`layout/fine_tdc.py`) and every bench that holds it simulates its extracted netlist, with the transistor fingers that Magic writes one by one merged back into instances with m, and each coupling capacitor under 0.05 fF moved to ground on both of its nets, so that every net keeps its total capacitance (`make extracted`). The front end and the logic are schematics. Every figure below comes from the `.ci/run` of a clean clone of commit 67f4280, which ran `signoff run` on both configurations. The `.ci/run` of commit 3764961, with the logic bench added and the counter banks frozen to the frame end, gave the same figures, except 1.0805 mW for power. A figure marked unmet or not measured is listed in `signoff/pending` with its reason. Where a bench prints a figure more than once (both ends of VHOLD, mismatch samples), the worst is shown.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| stop_typical, stop | pixel.stop_error_lsb | at most 1 LSB | 0.15 | 0.35 | 0.15 |
| power | pixel.power_mw | at most 1.0 mW at tt | 1.080, unmet | | |
| fine_slope | finelin.slope_error_pct | at most 5% (stretch 2%) | 0 | 0 | 0.63 |
| fine_dnl | finelin.dnl_max_lsb | at most 0.5 LSB, 8 mismatch samples | 0.20 | 0.20 | 0.21 |
| trim_range (both configurations) | trim.range_pct | at least 45% | 46.70 | 51.20 | 44.30, unmet |
| trim_step | trim.step_max_pct | at most 3% | 3.06, unmet | 3.44, unmet | 2.99 |
| quench | aqc.quench_ns | at most 1.5 ns | 0.462 | 0.793 | 0.385 |
| reset | aqc.reset_ns | at most 1.5 ns | 0.424 | 0.513 | 0.307 |
| holdoff_short | holdoff.shortest_ns | at most 3 ns | 0.98 | 2.13 | 0.61 |
| holdoff_long | holdoff.longest_ns | at least 6 ns | 88.9 | 2502 | 8.29 |
| startup (the project's own row) | startup.failures | 0 | 0 | 0 | 0 |
| model | model.code_error_lsb | at most 1 LSB | not built | | |
| logic_bench, logic_reset | logic.bench_failures, logic.reset_unknowns | 0 | 0 and 0, in the `.ci/run` of commit 3764961 (no corner bears on it) | | |
| flow_route, flow_setup, flow_hold | flow.route_violations, flow.setup_slack_ns, flow.hold_slack_ns | 0 violations, slack at least 0 | 0, 0.000 ns and 0.1045 ns, in `signoff sim signoff/suwtof.toml flow` on commit 53b068c (the flow times its own slow and fast corners) | | |

The power row is set at tt alone. The same run gave 0.831 mW at ss_cold and 1.439 mW at ff_hot, for information. The pixel bench chose trim codes 15, 3 and 30 at tt, ss_cold and ff_hot, and its latency from photon to STOP was 0.38, 0.52 and 0.31 ns. The finelin trim search chose code 29 or 30 in every run at ff_hot, so every mismatch sample there reached a 2.0 ns line. Every finelin run at ss_cold, with and without mismatch, read every sampler on a rail, since the sampler was redrawn compact (`doc/failures.md`). The compact sampler also took the pixel from 1.519 to 1.080 mW at tt, and the 80 uW left over the limit is about as large as the excess of pixel_logic over its budget (73 uW, below). The planted AQC fault fails the reset row, the planted logic fault (the decoder tap count one tap short) takes logic.bench_failures to 138, and the planted layout fault waits in `signoff/pending` until the trim range is met at every corner. pixel_logic alone on transistors at tt (`benches/logic_power.sp`, armed and waiting for a STOP, with the kit's cell netlists) draws 0.523 mW on the synthesised netlist of commit 6b99599 with a wire load estimate of 1 fF a pin, 0.485 mW on the synthesised netlist of commit 41eb206 with the same estimate, and 0.718 mW on the routed netlist of commit 41eb206 (`make routed`) with the flow's extracted wire loads, its clock trees, port buffers and hold cells. The routed netlist of commit 53b068c, with its two-stage capture, no port buffers and no clock trees, draws 0.655 mW (1857 s of user CPU time for the deck, alone on ngspice with the flow bench sharing the machine), and it captures the sample of the deck with the same banks, taps and PH. The clock drivers of the deck draw another 0.044, 0.071 and 0.066 mW. The routed figure is over the plan's 0.62 mW for the logic with its routed trees and hold cells, and the pixel bench still runs on the synthesised netlist. The stock flow routes pixel_logic and tof_decode without a violation, and tof_decode meets timing with 5.50 ns of setup and 0.16 ns of hold slack at RCLK = 50 MHz, and pixel_logic meets timing at both corners with its two-stage capture (commit 53b068c): the worst setup slack at the slow corner is a bank latch path that borrows no time, and the worst flip-flop path there has 0.06 ns.

The layout of the fine TDC (380.2 by 91.0 um) is shown in `doc/fine_tdc_layout.png`. The picture is generated from the GDS by `make layout-png` and committed with its generator (`layout/render_png.py`).

## Set-up

The project needs the sign-off command `signoff`, which judges every figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`. It also needs ngspice, Icarus Verilog, yosys, OpenROAD, Magic and Netgen (through `signoff extract`), the SKY130 kit under `$PDK_ROOT`, a Python with the klayout module in `$PYTHON_EXE` for the layout script, and Python 3 with numpy and pytest (`requirements.txt`).

On a fresh machine these two commands do all the set-up and the work:

```
make pixel    # synthesise pixel_logic, draw and extract the fine TDC, then simulate the whole pixel at tt
make flow     # place and route pixel_logic and tof_decode with OpenROAD-flow-scripts, and time them
make routed   # the routed pixel_logic as a SPICE subcircuit with its extracted wire loads
make test     # run the unit tests of the measurement code and the RTL
```

`make crossings` and `make clkc-skew` write the records outside the sign-off that `doc/crossings.md` lists. `make pixel` prints, among its figures, `decoded_ns` (the decoded time of the photon at 162.25 ns), `stop_error_lsb` and `power_mw`. `make layout` writes `build/layout/fine_tdc.gds`, and `make extracted` extracts it with `signoff extract`, merges its fingers and grounds its smallest couplings into `build/merged/fine_tdc.spice`, the netlist that both configurations sign off. `make signoff` runs the whole sign-off of `signoff/suwtof.toml`, and `.ci/run` runs it on every configuration in `signoff/`.

## Files

| Folder | Contents |
|---|---|
| `circuit/` | One block a file in hand-written SPICE: aqc, holdoff, stop_latch, delay_bias, delay_stage, saff, tdc_slice, fine_tdc (the drawn block), and the parent pixel |
| `layout/` | the klayout.db script that draws the fine TDC, the finger merge and coupling reduction of its extracted netlist, and the picture writer |
| `rtl/` | pixel_logic and tof_decode in SystemVerilog |
| `synth/` | synthesis of pixel_logic to kit cells and its SPICE netlist (`make netlist`), and the SPICE netlist of the routed pixel_logic with its extracted wire loads (`make routed`), both written to `build/logic/` |
| `flow/` | the stock flow of pixel_logic and tof_decode on sky130hd (`flow/run.sh`, `make flow`, written to `build/flow/`), their constraints, and the flow's settings and hooks |
| `benches/` | ngspice decks (aqc, holdoff, trim, startup), command benches (finelin, pixel, flow, and logic with its Icarus testbenches), the records outside the sign-off (crossings, CLKC skew), the APD bench model, the early power deck of pixel_logic |
| `measure/` | measurement code of the command benches: ngspice runs, trim search, linearity, pixel figures, the Icarus decode, the flow's reports |
| `signoff/` | the two sign-off configurations (suwtof, fine_tdc), the locked copies of their limits, and the list of open items |
| `tests/` | unit tests (pytest), RTL testbenches in `tests/rtl/`, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design failures |

## CPU time

CPU time of one run, as the user time of a `signoff sim` run of the bench on this machine, one thread a run. The trim, finelin and pixel times were measured on commit 67f4280 with the three runs sharing the machine and nothing else running.

| Bench | Configuration | Runs in the sign-off | CPU time of one run | Source of the time |
|---|---|---|---|---|
| aqc | suwtof | 3, and 3 more for the planted AQC fault | 2.0 s | first cut at tt, alone |
| holdoff | suwtof | 3 | 1.7 s | first cut at tt, alone |
| startup (two supply ramps) | suwtof | 3 | a few seconds | |
| trim (32 codes on the extracted fine TDC) | suwtof | 3 | 174 s at tt | `signoff sim signoff/fine_tdc.toml trim --corner tt` |
| trim | fine_tdc | 3, and 3 more for the planted layout fault, with a rebuild of the layout and its extraction | as above | |
| finelin (trim search and 121 frames of 8 or 10 ns) | suwtof | 27 (three corners, with eight mismatch samples at each) | 315 s at tt | `signoff sim signoff/suwtof.toml finelin --corner tt --samples 0` |
| pixel (trim search and three frames) | suwtof | 3 | 455 s at tt | `signoff sim signoff/suwtof.toml pixel --corner tt` |
| logic (1488 frames and the reset test in Icarus) | suwtof | 1, and 1 more for the planted logic fault | 3.6 s | `signoff sim signoff/suwtof.toml logic`, alone |
| flow (pixel_logic and tof_decode placed, routed and timed at two corners) | suwtof | 1 | 594 s | `signoff sim signoff/suwtof.toml flow` on commit 53b068c, with one ngspice run sharing the machine |

Added up, the benches come to about 3.2 CPU hours (11,600 s) one run at a time, over the 3 hours that CI may take on two cores (`signoff/pending`, cpu_budget), and finelin takes three quarters of it. The `.ci/run` of a clean clone of commit 67f4280 took 38 minutes 14 seconds of wall time on this 8-core machine, with an empty HOME, and 13,704 s of user CPU time in all (3.8 hours, while `make crossings` and `make clkc-skew`, one simulation each at a time, shared the machine for its first 24 minutes). The `.ci/run` of a clean clone of commit 3764961 took 38 minutes 29 seconds and 14,320 s of user CPU time, with a model bench run sharing the machine for its first minutes. The `.ci/run` of a clean clone of commit 8d338b0, with the machine otherwise idle, took 32 minutes 20 seconds and 12,084 s of user CPU time (3.4 hours). From the CPU time alone, two cores would need about 100 minutes.
