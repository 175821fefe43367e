# suwtof

suwtof is one pixel of a Geiger-mode APD lidar readout on SKY130, built from the kit's 1.8 V devices for 1.62 to 1.98 V and -40 to 85 C. An active quenching circuit (AQC) turns the first photon of a frame into a STOP edge, and a coarse-fine TDC measures the time from the frame start to that edge with a 200 ps LSB over a 20 us window. A 14-bit dual-edge LFSR on a 250 MHz clock gives 2 ns steps, and a 10-stage current-starved delay line, sampled by sense-amplifier flip-flops on a 500 MHz clock, interpolates within each step. A decoder turns the captured state into an 18-bit code.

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

RESULTS_TABLE

## Set-up

The project needs the sign-off command `signoff`, which judges every figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`. It also needs ngspice, Icarus Verilog, yosys, OpenROAD and the SKY130 kit under `$PDK_ROOT`, and Python 3 with numpy and pytest (`requirements.txt`).

On a fresh machine these two commands do all the set-up and the work:

```
make pixel    # synthesise pixel_logic, then simulate the whole pixel at tt and print the decoded time
make test     # run the unit tests of the measurement code and the RTL
```

`make pixel` prints, among its figures, `decoded_ns` (the decoded time of the photon at 162.25 ns), `stop_error_lsb` and `power_mw`. `make signoff` runs the whole sign-off, as `.ci/run` does, and takes about an hour of CPU.

## Files

| Folder | Contents |
|---|---|
| `circuit/` | One block a file in hand-written SPICE: aqc, holdoff, stop_latch, delay_bias, delay_stage, saff, tdc_slice, and the parents fine_tdc and pixel |
| `rtl/` | pixel_logic and tof_decode in SystemVerilog |
| `synth/` | synthesis of pixel_logic to kit cells and its SPICE netlist (`make netlist`, written to `build/logic/`) |
| `benches/` | ngspice decks (aqc, holdoff, trim), command benches (finelin, pixel), the APD bench model, the early power deck of pixel_logic |
| `measure/` | measurement code of the command benches: ngspice runs, trim search, linearity, pixel figures, the Icarus decode |
| `signoff/` | the sign-off configuration, the locked copy of the limits, and the list of open items |
| `tests/` | unit tests (pytest), RTL testbenches in `tests/rtl/`, test inputs in `tests/cases/` |
| `doc/` | datasheet, design review table, design failures |

## CPU time

CPU_TABLE
