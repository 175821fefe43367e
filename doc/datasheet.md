# suwtof datasheet

suwtof is one pixel of a Geiger-mode APD lidar readout on SKY130. Its active quenching circuit turns the first photon of a frame into a STOP edge, and its coarse-fine TDC measures the time from the frame start to that edge with a 200 ps LSB over a 20 us window. It runs from 1.62 to 1.98 V and from -40 to 85 C on the kit's 1.8 V devices.

## Operation

The STOP edge runs down a line of ten current-starved stages of 200 ps each. Ten sense-amplifier flip-flops sample the taps on every rising edge of the sampler clock SCLK, which is CLKF (500 MHz) gated by pixel_logic. A 14-bit maximal-length LFSR counts every edge of CLKC (250 MHz), so the count steps every 2 ns on the CLKF rising edges. At the first counted edge e1 whose sample has tap 1 high, the number of ones m in the sample is the time from the STOP to e1 in stages, and

    TOF = 10 N - m,    t = (TOF - 0.5) x 200 ps - L

where N is the coarse count of e1 in 2 ns steps from the frame start, and L is the pixel latency from the photon to the STOP at the first tap. TOF fits 18 bits.

A frame starts when EN is sampled high. pixel_logic registers EN on CLKF (EN_q), and t = 0 is the CLKF rising edge at which EN_q rises. While EN_q is high the counter banks count until the capture and ARM (EN_q and not HIT) enables the stop latch. SCLK stops while the frame waits for a STOP, starts at the STOP and runs while the frame is off, so that the samplers flush to zero once the line has cleared. Only samples taken at least one SCLK edge after ARM rose are counted, so a sample left in the samplers never captures. The capture is a two-stage pipeline. Its registers run on clocks of their own, each from a clock gate, so they draw no clock power while the frame waits. The gates of the first stage run on CLKF. The bank copy and capture gates run on a late clock, CLKF through one more gate that is enabled by the STOP or by EN_q low, so their clock pins and delay buffer also stop while the frame waits. At every edge from the STOP on, the first stage takes the sample and both counter banks, and at the CLKF falling edge after it the phase bit PH (the inverse of CLKC there, which is the CLKC level of the half period before the edge). One edge later, if the first stage holds a counted sample with tap 1 high, the second stage takes it into QCAP, A, B and PH, and HIT is set. The sample taken at e1 is thus captured at e3 with the counter state of e2, which leaves the first stage the whole CLKF period less the samplers' clock to Q, and the capture decision a whole period. A sample taken at the frame's second-last edge is captured at the edge after EN_q falls. SCLK stops after e3 until the frame ends. The captured outputs hold until the next frame's t = 0.

SCLK also stops while the frame is armed and waiting, because the samplers and their clock spine draw most of the fine TDC's power, and only the edges after a STOP carry information. The STOP starts it through a latch clock gate in pixel_logic (the kit's dlclkp), enabled by the STOP and ARM or by EN_q low. The STOP's rising edge reaches the line through stop_delay, a delay of 1.3 to 2.0 ns over the corners, so that every sampler clock pulse that the gate releases reaches the samplers before the STOP reaches tap 1. This also holds for a pulse that the gate releases late, when the enable lands in its setup window, anywhere in the 1 ns high phase of CLKF. A CLKF edge that the enable reaches first samples tap 1 low and does not count. The STOP's falling edge passes stop_delay at once, so the line clears within the frame-off time. The calibrated latency L includes stop_delay.

The counter is two banks of 14 latches. Bank A takes the LFSR successor of bank B while CLKC is high, and bank B takes the successor of bank A while CLKC is low, so each bank's input is the other bank's output and no clock drives a data multiplexer. Each bank opens on the CLKF falling edge inside its CLKC phase, 1 ns away from every CLKF rising edge, so the first stage never races a bank and the CLKC skew of up to 150 ps does not reach the count. Both banks are reset to the seed while the frame is off. Both banks also freeze through their clock gates once a counted sample has tap 1 high, from the first bank opening after e2. They stay frozen until the frame ends, which saves the clock and data power of 28 latches for the rest of the frame, and are then reset. tof_decode takes the later bank (A when PH is high), finds N by sweeping a reference LFSR from the seed, and raises ERR unless the other bank is the later bank's predecessor.

The delay of a stage is trimmed by five static pins TRIM[4:0], which pixel_logic decodes into a 31-bit thermometer TUNE. Each TUNE bit switches one unit of MIM capacitance onto the inner node of every stage, so each code step adds exactly one unit. The code is chosen at each corner by a search for a line delay of 2.0 ns. The span reaches 200 ps a stage from slow transistors at 1.62 V and -40 C (code 1, with code 0 at 186 ps) to fast transistors at 1.98 V and -40 C, the fastest point of the stated ranges (code 29, with code 31 at 210 ps; trim bench, `doc/crossings.md`).

## Ports

| Port | Direction | Function |
|---|---|---|
| ANODE | inout | APD anode, held low by the AQC while armed |
| VHOLD | analog input | hold-off control, 0 V (shortest) to 0.9 V (longest), gate load only |
| CLKF | input | 500 MHz sampler and register clock |
| CLKC | input | 250 MHz counter clock, edges within 150 ps of CLKF rising edges |
| EN | input | frame enable, launched on a CLKF rising edge, at least 8 ns low between frames |
| RST_N | input | reset, asserted asynchronously, released on CLKF |
| TRIM[4:0] | input | static delay trim code |
| A[13:0], B[13:0] | output | captured counter banks |
| PH | output | captured CLKC phase at e1 |
| QCAP[10:1] | output | captured sample of the ten taps |
| HIT | output | set at the capture, cleared at the next frame's t = 0 |
| STOP, DET | output | detection and stop edges, for test |
| VDD_FRONT, VDD_TDC, VDD_LOGIC, VSS | supply | 1.62 to 1.98 V, for the front end (AQC, hold-off, stop latch and stop delay), the fine TDC and pixel_logic, joined in the array |

tof_decode runs after the frame from its own clock RCLK. It copies A, B, PH, Q and HIT while START is high, and raises READY within 16383 RCLK cycles after START falls. With HIT low it gives TOF = 262143 (all ones) and ERR low.

## Timing

| Parameter | Value |
|---|---|
| CLKF | 500 MHz, the sampler and register clock |
| CLKC | 250 MHz, each edge within 150 ps of a CLKF rising edge |
| EN launch | 0.3 to 1.5 ns after a CLKF rising edge |
| Frame-off time | at least 8 ns with EN low, so the line and the samplers clear |
| RST_N release | at least three CLKF cycles before the first EN |
| Photon to STOP at tap 1 (L) | about 1.8 ns at tt, found by calibration at each corner; it includes stop_delay |
| Range | 20 us from t = 0 (16383 coarse steps of 2 ns cover 32.8 us) |
| RCLK | 50 MHz, from the flow's timing of tof_decode |
| Decode | READY within 16383 RCLK cycles after START falls |

## Use

Hold RST_N low at power-up and release it at least three CLKF cycles before the first EN. Launch EN 0.3 to 1.5 ns after a CLKF rising edge. Choose the trim code at each corner for a line delay of 2.0 ns, and choose L from two calibration frames with photons 100 ps apart (12.13 and 12.23 ns): L is the mean of (TOF - 0.5) x 200 ps less the photon time. That bounds the error of an ideal TDC at 162.25 ns to 0.75 LSB.

### Hold-off setting

The hold-off grows about exponentially with VHOLD and moves strongly with the corner, so set VHOLD for the process, supply and temperature at which the array runs. The table gives the VHOLD for a hold-off of 3.5 ns and of 5 ns at each sign-off corner, interpolated on the logarithm of the hold-off between the points of a sweep in 0.05 V steps (`make holdoff-sweep` on commit 0493c5a, schematic, with the APD bench model, the AQC and its load).

| Corner | At 0 V (ns) | At 0.9 V (ns) | VHOLD for 3.5 ns (V) | VHOLD for 5 ns (V) |
|---|---|---|---|---|
| tt | 1.01 | 88.1 | 0.461 | 0.525 |
| ss_cold | 2.10 | 2500 | 0.147 | 0.215 |
| ff_hot | 0.63 | 8.39 | 0.763 | 0.824 |

![Hold-off against VHOLD](holdoff_vhold.png)


## Results

The figures are in the results table of `README.md`, each with the run that made it and whether it comes from the model, the schematic or the extracted layout. The pixel bench decodes the photon at 162.25 ns within 0.15, 0.65 and 0.35 LSB at tt, ss_cold and ff_hot, with the fine TDC extracted (the `.ci/run` of a clean clone of commit afa7f6a).

### Power

The pixel bench gives the power of each supply pin, with the fine TDC extracted and pixel_logic as synthesised, every kit cell of it simulated from the kit's layout with its junction areas and cell wiring, and without the routed clock tree and wire loads (the pixel bench in the `.ci/run` of a clean clone of commit afa7f6a). The armed figures are the mean over 140 ns of the last frame's armed wait with both clocks running, and they make up the power row. The frame-off figure is the mean over four CLKF periods before the first frame, with SCLK running. The energy of a hit is what the last frame draws from 2.25 ns before its photon to the end of the frame (12 ns) beyond the armed power.

| Supply | Armed at tt (mW) | Frame off at tt (mW) | Energy of a hit at tt (pJ) | Armed at ss_cold (mW) | Armed at ff_hot (mW) |
|---|---|---|---|---|---|
| VDD_FRONT | under 0.0001 | | 1.0 | under 0.0001 | 0.0017 |
| VDD_TDC | 0.036 | | 22.3 | 0.023 | 0.076 |
| VDD_LOGIC | 0.745 | | 17.3 | 0.592 | 0.951 |
| All | 0.781 | 1.963 | 40.7 | 0.616 | 1.029 |

The power row is judged at tt. Most of a hit's energy is the fine TDC's line, which switches its MIM load once down and once back, and the samplers that run from the STOP to the capture. The frame-off power is 1.18 mW above the armed power, because SCLK then clocks the ten samplers, their spine and the first capture stage at 500 MHz, and the late clock runs as well. A pixel that is armed for a fraction a of the time, frame off for the rest, and hit at a rate r draws about 0.781 a + 1.963 (1 - a) mW plus 41 pJ times r at tt. pixel_logic alone, armed at tt with its kit cells extracted, draws 0.763 mW as synthesised and 0.817 mW as routed, with its clock gates, hold cells and extracted wire loads (`make logic-power` and `make logic-power LOGIC=routed` on commit b9e4bee). The pixel bench does not take the routed netlist yet.

### Curves

The plots are written by `make plots` from bench runs at the three sign-off corners (`benches/plots.py`, committed with the PNGs it writes). The runs behind each are named in its caption.

![Stage delay against trim code](trim_codes.png)

Stage delay against trim code on the extracted fine TDC (`signoff sim signoff/fine_tdc.toml trim --corner CORNER` on the tree of commit afa7f6a). 200 ps lies inside the span at every corner, at codes 11, 1 and 25.

![AQC sequence](aqc_sequence.png)

The front end after one photon at VHOLD = 0 V, schematic (`signoff sim signoff/suwtof.toml aqc --corner CORNER` on commit 0493c5a). The avalanche lifts the anode, DET and STOP rise, the hold-off starts RST, and RST brings the anode back below 0.15 V.

![Fine TDC transfer and DNL](fine_transfer.png)

Code against STOP time for the 121 stops of the finelin sweep, 20 ps apart, and the DNL of each whole code, on the extracted fine TDC at the trim code of each corner, 11, 1 and 25 (`signoff sim signoff/suwtof.toml finelin --corner CORNER --samples 0` on the tree of commit afa7f6a, without mismatch). The 20 ps step sets the DNL's resolution to 0.1 LSB. These sweeps drive the fine TDC's SCLK from a source, not through the pixel's clock gate.

![Fine TDC layout](fine_tdc_layout.png)

The drawn fine TDC, 380.2 by 91.0 um (`make layout-png`).


## Timed model

`model/pixel_model.sv` is a timed SystemVerilog model of the whole pixel for system simulation. It instantiates the RTL of pixel_logic and tof_decode, compiled with the kit's Verilog cell models (`-DFUNCTIONAL -DUNIT_DELAY=`), and puts the analog path around them as delays:

| Delay | Meaning | Ideal | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| FRONT_END_NS | photon to DET rising | 0.4 | 0.230 | 0.288 | 0.201 |
| DET_WIDTH_NS | DET high until the hold-off resets the AQC; a photon meanwhile is lost | 2.0 | 1.564 | 3.017 | 1.026 |
| LATCH_NS | DET rising to STOP rising, while ARM is high | 0.2 | 0.152 | 0.232 | 0.111 |
| CLEAR_NS | ARM falling to STOP falling | 0.1 | 0.195 | 0.269 | 0.157 |
| STOP_DELAY_NS | STOP rising to the line input rising (stop delay) | 0 | 1.628 | 2.071 | 1.373 |
| STOP_FALL_NS | STOP falling to the line input falling | 0 | 0.155 | 0.240 | 0.117 |
| tap_ns(1), tap_ns(10) | line input to tap 1 and to tap 10 | 0.2, 2.0 | 0.630, 2.428 | 0.733, 2.524 | 0.591, 2.397 |
| aperture_ns(k) | how long after its clock edge sampler k takes its tap, the same for every sampler | 0 | 0.306 | 0.420 | 0.222 |
| SCLK_NS | CLKF rising to SCLK at the fine TDC | 0 | 0.388 | 0.690 | 0.297 |
| CLK_TO_Q_NS | SCLK at the fine TDC to Q, the slowest sampler well clear of its threshold | 0.3 | 0.442 | 0.673 | 0.340 |
| ENABLE_NS | how much sooner than the CLKF edge the STOP must rise for the sampler clock gate to pass that edge | 0 | 0 | 0 | 0 |

All delays are in ns. The stop latch sets STOP on DET rising while ARM is high and clears it while ARM is low. Sampler k reads its tap high when the tap's arrival, tap_ns(k) after the line input, comes before its clock edge plus aperture_ns(k). The ideal delays are in `model/pixel_model_delays.svh`. To simulate a corner, compile the model with `PIXEL_MODEL_DELAYS` set to a delay file that the model bench wrote at that corner (`spec/model/CORNER/model/pixel_model_delays.svh` in its run folder).

The model bench measures these delays at each corner on the transistors (the front end with the APD bench model, the stop latch, the stop delay, the extracted fine TDC and the kit's clock gate cells), writes the delay file, and then runs 20 photons through the transistors and the model. code_error_lsb is the largest difference between their codes. Each corner's column comes from the model bench in the `.ci/run` of a clean clone of commit afa7f6a, with the kit cells simulated from their extracted layouts, at trim codes 11, 1 and 25, and gave code_error_lsb = 1 at every corner: 4, 3 and 2 of the 20 stops decoded one code apart. At tt and ss_cold the model's code was the lower one in each of them, so its code transitions come slightly early there, and at ff_hot the higher one. ENABLE_NS is measured as the enable gate's delay less the CLKF buffer's, which comes out below zero at every corner, and the gate's setup time is not measured. The stop delay makes its timing harmless: a sampler clock pulse that the gate passes late still finds tap 1 low. The model's logic has no delays, so ARM rises exactly at t = 0, while the transistor stop latch needs ARM some time before DET: at ss_cold a DET 0.08 ns after ARM gave no STOP, and the model counts such a photon.

### Full range

`make range-record` runs the model alone over the 20 us window: two calibration frames (photons at 12.13 and 12.23 ns) set L, then 1,000 stops from 1.013 ns to 19.979 us, 2 ps apart in clock phase, each decoded through tof_decode. It prints the largest error of the decoded time over every stop, and the DNL and INL of the ten fine codes from the code density of the stops folded into one clock period. Set `DELAYS` to a delay file to record a corner. It is a record outside the sign-off and takes a few minutes of CPU time in Icarus.

| Delays | Largest error (LSB) | DNL (LSB) | INL (LSB) | Run |
|---|---|---|---|---|
| ideal (L = 0.620 ns) | 0.595 | 0.000 | 0.000 | `make range-record` on commit 0e38ef0 |
| tt, from the model bench (L = 1.820 ns) | 0.565 | 0.012 | 0.011 | `make range-record DELAYS=...` on commit 0e38ef0, with the delay file of the tt run above |

## Changes from the 0.18 um original

The design follows the 0.18 um pixel described in "High precision pixel readout circuit design for GM-APD array" (Infrared and Laser Engineering, 2017), sections 2 and 3: an AQC, a dual-edge 14-bit LFSR on 250 MHz and a ten-stage delay line interpolating on 500 MHz.

| Original | suwtof | Reason |
|---|---|---|
| The 500 MHz clock runs down the delay line and the STOP clocks ten dynamic flip-flops (section 3.2) | The STOP runs down the line and the clock samples it | The line switches once a frame instead of ten times a clock cycle, so it can carry large linear load capacitors for a linear trim at no cost in power. The samplers and the counter share one clock, so the count is captured without an asynchronous race. |
| Dynamic flip-flops | StrongARM sense-amplifier flip-flops with a NAND latch, sampling each tap against its inner node | A clean clock-edge aperture and a static output for the capture |
| Buffer stages tuned by sizing and checked over PVT | Current-starved stages with a 31-unit MIM trim, one unit a code step | The kit's corners and the supply range spread the stage delay by more than a fixed design can hold |
| The counter sampled asynchronously by the STOP flip-flops | Two latch banks that open on CLKF falling edges and freeze after the capture, PH choosing the later bank, ERR from the other | The capture never depends on a bank that changes at the capture edge |
| Reset ends when the detection falls | RST lasts a fixed 1 ns, started by a Schmitt trigger on the hold-off ramp, and holds the quench switch off | The anode reaches 0.15 V whatever DET does, and a slow ramp still fires cleanly |
| The bin centre taken as TOF + 0.5 | t = (TOF - 0.5) x 200 ps - L | m taps passed put the STOP between TOF - 1 and TOF |

## Limits of this cut

The fine TDC is drawn and extracted, and the front end and the logic are schematics and a synthesised netlist. The trim span moves from 44.2% at ff_hot to 49.5% at ss_cold on the extracted fine TDC, so trim_range misses at ff_hot and trim_step at tt and ss_cold, and from 42.8 to 52.3% at the crossings (`doc/crossings.md`). The pixel bench does not yet take the routed pixel_logic. Every open item is listed in `signoff/pending` with its best figure.
