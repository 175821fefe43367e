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

The fine TDC is drawn whole (`layout/fine_tdc.py`) and every bench that holds it simulates its extracted netlist, with the transistor fingers that Magic writes one by one merged back into instances with m, and each coupling capacitor under 0.05 fF moved to ground on both of its nets, so that every net keeps its total capacitance (`make extracted`). The front end and stop_delay are schematics, and pixel_logic is its synthesised netlist. Every kit cell, in pixel_logic and in the benches, is simulated from the kit's layout as `signoff` extracts it, with its junction areas and cell wiring. The sampler clock stops while the frame is armed and waiting, pixel_logic captures through a two-stage pipeline, and its bank copy and capture gates run on a late clock that also stops while the frame waits. Every row comes from the `.ci/run` of a clean clone of commit afa7f6a, in which finelin drives the fine TDC's SCLK from a source. A figure marked unmet is listed in `signoff/pending` with its reason. Where a bench prints a figure more than once (both ends of VHOLD, mismatch samples), the worst is shown.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| stop_typical, stop | pixel.stop_error_lsb | at most 1 LSB | 0.15 | 0.65 | 0.35 |
| power | pixel.power_mw | at most 1.0 mW at tt | 0.781 | | |
| fine_slope | finelin.slope_error_pct | at most 5% (stretch 2%) | 0.18 | 0 | 0.66 |
| fine_dnl | finelin.dnl_max_lsb | at most 0.5 LSB, 8 mismatch samples | 0.31 | 0.30 | 0.31 |
| trim_range (both configurations) | trim.range_pct | at least 45% | 46.46 | 49.55 | 44.22, unmet |
| trim_step | trim.step_max_pct | at most 3% | 3.05, unmet | 3.33, unmet | 2.97 |
| quench | aqc.quench_ns | at most 1.5 ns | 0.462 | 0.793 | 0.385 |
| reset | aqc.reset_ns | at most 1.5 ns | 0.424 | 0.513 | 0.307 |
| holdoff_short | holdoff.shortest_ns | at most 3 ns | 0.98 | 2.13 | 0.61 |
| holdoff_long | holdoff.longest_ns | at least 6 ns | 88.9 | 2502 | 8.29 |
| startup (the project's own row) | startup.failures | 0 | 0 | 0 | 0 |
| model | model.code_error_lsb | at most 1 LSB | 1 | 1 | 1 |
| logic_bench, logic_reset | logic.bench_failures, logic.reset_unknowns | 0 | 0 and 0 on the timed model (no corner bears on it) | | |
| flow_route, flow_setup, flow_hold | flow.route_violations, flow.setup_slack_ns, flow.hold_slack_ns | 0 violations, slack at least 0 | 0, 0.0466 ns and 0.0779 ns (the flow times its own slow and fast corners) | | |

The power row is set at tt alone, and the same runs gave 0.616 mW at ss_cold and 1.029 mW at ff_hot, for information. At tt the front end draws under 0.1 uW, the fine TDC 0.036 mW and pixel_logic 0.745 mW, and the pixel draws 1.963 mW while the frame is off, with SCLK running, and 40.7 pJ for a hit (`doc/datasheet.md`). The kit's SPICE cells, with W and L alone, had given 0.656 mW for the earlier pixel_logic, and with the cells extracted that pixel_logic took the pixel to 1.101 mW at tt (`doc/failures.md`). The pixel bench chose trim codes 11, 1 and 25, decoded the three frames to 71, 72 and 822 at tt, 74, 74 and 825 at ss_cold and 70, 70 and 820 at ff_hot, and calibrated L to 2.02, 2.52 and 1.72 ns. Its later frames each follow a hit, so the flush while the frame is off keeps stale samples out. The model bench chose trim codes 11, 1 and 25 and measured stop_delay at 1.628, 2.071 and 1.373 ns at tt, ss_cold and ff_hot, and its delays are listed in `doc/datasheet.md`. In its three runs four, three and two of the 20 stops decoded one code apart, the model's code the lower at tt and ss_cold and the higher at ff_hot. The planted AQC fault fails the reset row, the planted logic fault (the decoder tap count one tap short) takes logic.bench_failures to 140 on the timed model (the logic bench on a patched copy of `rtl/`, commit 0e38ef0), the planted stop latch fault (its clear wired to DET instead of ARM) takes model.code_error_lsb at tt to 262131, because no transistor frame captures at all (`signoff sim` on a patched copy of commit 0e38ef0), and the planted layout fault waits in `signoff/pending` until the trim range is met at every corner. pixel_logic alone, armed at tt with its kit cells extracted, draws 0.763 mW as synthesised and 0.817 mW as routed, with its clock gates, hold cells and extracted wire loads (`make logic-power` and `make logic-power LOGIC=routed` on commit b9e4bee), and the pixel bench does not take the routed netlist yet (`signoff/pending`, routed_logic_in_pixel).

finelin through the pixel's clock gate path (branch `sclk`, commit 82cf1aa, `signoff sim signoff/suwtof.toml finelin --corner CORNER --samples 0`) gave slope_error_pct 1.45, 0.06 and 1.45 and dnl_max_lsb 0.10 at tt, ss_cold and ff_hot, against 0 and 0 at tt from a clock source, because code widths vary by one stop (20 ps) through the gate. It is not in the sign-off yet, because each run took about 45% more CPU time (`signoff/pending`, finelin_gate_path). `make sclk-gate` records the gate with the enable in its setup window at ss_cold (`doc/crossings.md`): every late or narrow pulse found tap 1 low.

The layout of the fine TDC (380.2 by 91.0 um) is shown in `doc/fine_tdc_layout.png`. The picture is generated from the GDS by `make layout-png` and committed with its generator (`layout/render_png.py`). `make plots` writes the datasheet's plots from bench runs at the three corners (`benches/plots.py`, which needs `requirements-plots.txt`).

## Set-up

The project needs the sign-off command `signoff`, which judges every figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`. It also needs ngspice, Icarus Verilog, yosys, OpenROAD, Magic and Netgen (through `signoff extract`), the SKY130 kit under `$PDK_ROOT`, a Python with the klayout module in `$PYTHON_EXE` for the layout script, and Python 3 with numpy and pytest (`requirements.txt`).

On a fresh machine these two commands do all the set-up and the work:

```
make pixel    # synthesise pixel_logic, draw and extract the fine TDC, then simulate the whole pixel at tt
make flow     # place and route pixel_logic and tof_decode with OpenROAD-flow-scripts, and time them
make routed   # the routed pixel_logic as a SPICE subcircuit with its extracted wire loads
make test     # run the unit tests of the measurement code and the RTL
```

`make crossings`, `make clkc-skew` and `make sclk-gate` write the records outside the sign-off that `doc/crossings.md` lists. `make logic-power` records the armed power of pixel_logic alone at tt with its kit cells extracted (`benches/logic_power.sp` through `benches/logic_power.toml`), and `make logic-power LOGIC=routed` that of the routed netlist. `make pixel` prints, among its figures, `decoded_ns` (the decoded time of the photon at 162.25 ns), `stop_error_lsb` and `power_mw`. `make layout` writes `build/layout/fine_tdc.gds`, and refuses to write it where psdm or nsdm encloses diffusion or tap by less than the kit's 0.125 um (psd.5a and nsd.5a, butting edges excepted), a rule that the KLayout deck run by `signoff` does not hold. `make extracted` extracts it with `signoff extract`, merges its fingers and grounds its smallest couplings into `build/merged/fine_tdc.spice`, the netlist that both configurations sign off. `make signoff` runs the whole sign-off of `signoff/suwtof.toml`, and `.ci/run` runs it on every configuration in `signoff/`.

## Files

| Folder | Contents |
|---|---|
| `circuit/` | One block a file in hand-written SPICE: aqc, holdoff, stop_latch, stop_delay, delay_bias, delay_stage, saff, tdc_slice, fine_tdc (the drawn block), and the parent pixel |
| `layout/` | the klayout.db script that draws the fine TDC, the implant enclosure check that it applies before it writes the GDS, the finger merge and coupling reduction of the extracted netlist, and the picture writer |
| `rtl/` | pixel_logic and tof_decode in SystemVerilog |
| `model/` | the timed SystemVerilog model of the whole pixel around pixel_logic and tof_decode, and its ideal delays |
| `synth/` | synthesis of pixel_logic to kit cells and its SPICE netlist (`make netlist`), and the SPICE netlist of the routed pixel_logic with its extracted wire loads (`make routed`), both written to `build/logic/` |
| `flow/` | the stock flow of pixel_logic and tof_decode on sky130hd (`flow/run.sh`, `make flow`, written to `build/flow/`), their constraints, and the flow's settings and hooks |
| `benches/` | ngspice decks (aqc, holdoff, hold-off sweep, trim, startup), command benches (finelin, pixel, model, flow, and logic with its Icarus testbenches), the records outside the sign-off (crossings, CLKC skew, sampler clock gate, full range of the model, datasheet plots), the APD bench model, the power record of pixel_logic alone |
| `measure/` | measurement code of the command benches: ngspice runs, trim search, linearity, pixel figures, the Icarus decode, the model's block delays, the sampler clock pulses of the gate record, the hold-off sweep and the datasheet curves, the flow's reports |
| `signoff/` | the two sign-off configurations (suwtof, fine_tdc), the locked copies of their limits, and the list of open items |
| `tests/` | unit tests (pytest), RTL testbenches in `tests/rtl/`, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design failures |

## CPU time

CPU time of one run is the user time of a `signoff sim` run of the bench, one thread a run. The machine of this cut runs the same trim bench in 465 s against 174 s on the machine of commit 67f4280 (`signoff sim signoff/fine_tdc.toml trim --corner tt`, on each), so the two columns are kept apart. The times of this machine were taken with other benches of the project sharing it, which the column says.

| Bench | Configuration | Runs in the sign-off | Earlier machine, commit 67f4280 | This machine | Source on this machine |
|---|---|---|---|---|---|
| aqc | suwtof | 3, and 3 more for the planted AQC fault | 2.0 s | a few seconds | |
| holdoff | suwtof | 3 | 1.7 s | a few seconds | |
| startup (two supply ramps) | suwtof | 3 | a few seconds | a few seconds | |
| trim (32 codes on the extracted fine TDC) | suwtof | 3 | 174 s at tt | 465 s at tt | commit 722afee, one other run sharing the machine |
| trim | fine_tdc | 3, and 3 more for the planted layout fault, with a rebuild of the layout and its extraction | as above | as above | |
| finelin (trim search and 121 frames of 8 or 10 ns) | suwtof | 27 (three corners, with eight mismatch samples at each) | 315 s at tt | 969 s at tt | commit 6b99599, with other runs sharing the machine |
| pixel (trim search and three frames) | suwtof | 3 | 455 s at tt | about 1,500 s a corner (5,719 s with the three model runs, in one `signoff sim` of both benches at the three corners) | commit b9e4bee, with kit cells extracted and up to eight other runs sharing the machine; the split between the benches assumes the model runs took about 420 s each, as before |
| logic (1508 frames on the timed model and the reset test in Icarus) | suwtof | 1, and 1 more for the planted logic fault | | 10.6 s | commit 8c2b574 |
| model (trim search, front end, aperture sweep of 7 frames, 20 photons through the transistors and the model) | suwtof | 3, and 3 more for the planted circuit fault on the model row | | 413 s at tt, 429 s at ss_cold, 416 s at ff_hot on commit 8c2b574; with the pixel runs above on commit b9e4bee | commit 8c2b574, with seven other runs sharing the machine |
| flow (pixel_logic and tof_decode placed, routed and timed at two corners) | suwtof | 1 | | 594 s | commit 53b068c, with one other run sharing the machine |
| logic_power (pixel_logic alone, armed, 160 ns; `make logic-power`, outside the sign-off) | none | 0 | | 2,013 s synthesised, 2,577 s routed | commit b9e4bee, with other runs sharing the machine |

Added up on this machine, the benches come to about 38,800 s (10.8 hours) one run at a time, finelin 26,200 s of it, against 3.3 hours that CI may take on two cores (`signoff/pending`, cpu_budget). On the earlier machine the same benches came to about 13,500 s. `.ci/run` runs both configurations at once. The `.ci/run` of a clean clone of commit afa7f6a, with an empty HOME on this 8-core machine, passed in 1 h 27 min 56 s with 34,661 s of user CPU time; for its first 18 minutes `make crossings` (one thread) and, for a few minutes, four short scratch runs shared the machine. That of commit 418ca46 had taken 1 h 38 min 35 s and 37,751 s, with two other runs sharing the machine for its first 40 minutes. finelin through the pixel's clock gate (branch `sclk`) took 1408 s at tt against 969 s from a clock source, measured the same day, so it waits for a cheaper sweep (`signoff/pending`, finelin_gate_path). The `.ci/run` of a clean clone of commit 8d338b0, on the earlier machine with nothing else running, took 32 minutes 20 seconds and 12,084 s of user CPU time (3.4 hours).
