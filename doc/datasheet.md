# suwtof datasheet

suwtof is one pixel of a Geiger-mode APD lidar readout on SKY130. Its active quenching circuit turns the first photon of a frame into a STOP edge, and its coarse-fine TDC measures the time from the frame start to that edge with a 200 ps LSB over a 20 us window. It runs from 1.62 to 1.98 V and from -40 to 85 C on the kit's 1.8 V devices.

## Operation

The STOP edge runs down a line of ten current-starved stages of 200 ps each. Ten sense-amplifier flip-flops sample the taps on every rising edge of the sampler clock SCLK, which is CLKF (500 MHz) gated by pixel_logic. A 14-bit maximal-length LFSR counts every edge of CLKC (250 MHz), so the count steps every 2 ns on the CLKF rising edges. At the first counted edge e1 whose sample has tap 1 high, the number of ones m in the sample is the time from the STOP to e1 in stages, and

    TOF = 10 N - m,    t = (TOF - 0.5) x 200 ps - L

where N is the coarse count of e1 in 2 ns steps from the frame start, and L is the pixel latency from the photon to the STOP at the first tap. TOF fits 18 bits.

A frame starts when EN is sampled high. pixel_logic registers EN on CLKF (EN_q), and t = 0 is the CLKF rising edge at which EN_q rises. While EN_q is high the counter banks count until the capture and ARM (EN_q and not HIT) enables the stop latch. SCLK stops while the frame waits for a STOP, starts at the STOP and runs while the frame is off, so that the samplers flush to zero once the line has cleared. Only samples taken at least one SCLK edge after ARM rose are counted, so a sample left in the samplers never captures. The capture is a two-stage pipeline. Its registers run on clocks of their own, each CLKF through a single clock gate, so they draw no clock power while the frame waits. At every edge from the STOP on, the first stage takes the sample, both counter banks and the phase bit PH (CLKC sampled on the CLKF falling edge). One edge later, if the first stage holds a counted sample with tap 1 high, the second stage takes it into QCAP, A, B and PH, and HIT is set. The sample taken at e1 is thus captured at e3 with the counter state of e2, which leaves the first stage the whole CLKF period less the samplers' clock to Q, and the capture decision a whole period. A sample taken at the frame's second-last edge is captured at the edge after EN_q falls. SCLK stops after e3 until the frame ends. The captured outputs hold until the next frame's t = 0.

The counter is two banks of 14 latches. Bank A takes the LFSR successor of bank B while CLKC is high, and bank B takes the successor of bank A while CLKC is low, so each bank's input is the other bank's output and no clock drives a data multiplexer. Each bank opens on the CLKF falling edge inside its CLKC phase, 1 ns away from every CLKF rising edge, so the first stage never races a bank and the CLKC skew of up to 150 ps does not reach the count. Both banks are reset to the seed while the frame is off. Both banks also freeze through their clock gates once a counted sample has tap 1 high, from the first bank opening after e2. They stay frozen until the frame ends, which saves the clock and data power of 28 latches for the rest of the frame, and are then reset. tof_decode takes the later bank (A when PH is high), finds N by sweeping a reference LFSR from the seed, and raises ERR unless the other bank is the later bank's predecessor.

The delay of a stage is trimmed by five static pins TRIM[4:0], which pixel_logic decodes into a 31-bit thermometer TUNE. Each TUNE bit switches one unit of MIM capacitance onto the inner node of every stage, so each code step adds exactly one unit. The code is chosen at each corner by a search for a line delay of 2.0 ns.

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
| VDD, VSS | supply | 1.62 to 1.98 V |

tof_decode runs after the frame from its own clock RCLK. It copies A, B, PH, Q and HIT while START is high, and raises READY within 16383 RCLK cycles after START falls. With HIT low it gives TOF = 262143 (all ones) and ERR low.

## Use

Hold RST_N low at power-up and release it at least three CLKF cycles before the first EN. Launch EN 0.3 to 1.5 ns after a CLKF rising edge. Choose the trim code at each corner for a line delay of 2.0 ns, and choose L from two calibration frames with photons 100 ps apart (12.13 and 12.23 ns): L is the mean of (TOF - 0.5) x 200 ps less the photon time. That bounds the error of an ideal TDC at 162.25 ns to 0.75 LSB.

## Results

The figures are in the results table of `README.md`, each with the run that made it. In the sign-off run of the `.ci/run` of commit 67f4280, on the extracted fine TDC, the pixel bench decodes the photon at 162.25 ns within 0.15, 0.35 and 0.15 LSB at tt, ss_cold and ff_hot, and the pixel draws 1.08 mW at tt with both clocks running, over the 1.0 mW limit (`signoff/pending`).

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

The figures are from the schematics, with estimated wire loads. The fine TDC is not drawn yet. The delay spread over the corners is wider than the trim span, so trim_range misses at ff_hot and trim_step at ss_cold, and the open items are listed in `signoff/pending`.
