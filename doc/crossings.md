# Crossings, CLKC skew and the sampler clock gate

The sign-off corners of `signoff/suwtof.toml` move the transistors, the supply, the temperature and the passives together, slow with high resistors and capacitors at 1.62 V and -40 C, fast with low ones at 1.98 V and 85 C. The ranges also allow the crossings in which one of them moves against the others. Each block's shortest bench is run once at each crossing, and the whole pixel is run at ff_hot with CLKC moved against CLKF. These runs are records kept outside CI, so they add no corner to the sign-off run. The fine TDC in them is the extracted layout, as in the sign-off.

## Corners

The crossing corners are defined in `benches/crossings.toml`, which includes `signoff/suwtof.toml` and adds four corners. The file sits outside `signoff/` because CI runs every configuration in that folder.

| Corner | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low_rc | ss | 1.62 V | -40 C | low |
| ff_hot_low_vdd | ff | 1.62 V | 85 C | low |
| ff_hot_high_rc | ff | 1.98 V | 85 C | high |
| ff_cold_high_vdd | ff | 1.98 V | -40 C | low |

## Running the records

`make crossings` runs the aqc, holdoff and trim benches at each crossing with `signoff sim benches/crossings.toml BENCH --corner NAME`. It writes each run to `build/crossings/BENCH.CORNER/` with its log beside it, collects the judged rows in `build/crossings/figures.csv`, and prints them as a table. `python3 benches/crossings.py table` prints the table again from that file.

`make clkc-skew` runs the pixel bench at ff_hot twice, with CLKC 150 ps early and 150 ps late. The pixel bench reads the skew in picoseconds from `CLKC_SKEW_PS` (positive is late, 0 when unset) and prints it back as `clkc_skew_ps`, which the record checks. The figures go to `build/clkc_skew/figures.csv`, and `python3 benches/clkc_skew.py table` prints them.

Both targets exit non-zero when a run gives no figure or a row is missed. A missed row is still written to the record with its figure.

`make sclk-gate` records the sampler clock gate at ss_cold with `signoff sim benches/sclk_gate.toml sclk_gate --corner ss_cold --samples 0`. The bench runs on the same cells as the pixel: the CLKF buffer, the enable gate and the latch clock gate of pixel_logic, stop_delay, and the extracted fine TDC with its SCLK buffer and spine, driven as in finelin. It first finds the STOP time at which the gate moves the first sampler clock pulse from CLKF edge 1 to edge 2, on the gate cells alone in 5 ps steps. It then steps the STOP through that time in 1 ps steps, one frame a step, and tabulates where the first pulse after each STOP reaches the samplers and what all ten taps read. The table goes to `build/sclk_gate/table.md`. The target exits non-zero when a pulse that the gate releases late or narrow (50 ps later or narrower than the earliest and widest pulse of the record) reads tap 1 high, or when any sampler is left between the rails.

## Results at the crossings

The front-end figures are from the schematics, the trim figures from the extracted fine TDC (the netlist of `make extracted`, with the slower span of commit afa7f6a), all from one `make crossings` run on the tree of commit afa7f6a. Where a bench prints a figure more than once, the row shows the worst.

| Bench | Figure | Limit | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc | ff_cold_high_vdd |
|---|---|---|---|---|---|---|
| aqc | quench_ns | at most 1.5 ns | 0.793 | 0.554 | 0.385 | 0.394 |
| aqc | reset_ns | at most 1.5 ns | 0.514 | 0.611 | 0.386 | 0.260 |
| holdoff | shortest_ns | at most 3 ns | 1.57 | 1.01 | 0.777 | 0.624 |
| holdoff | longest_ns | at least 6 ns | 1938 | 85.5 | 11.4 | 29.4 |
| trim | range_pct | at least 45% | 43.54, missed | 42.75, missed | 52.33 | 44.91, missed |
| trim | step_max_pct | at most 3% | 2.94 | 2.83 | 3.48, missed | 2.97 |
| trim | stage_mid_ps | | 281.0 | 199.7 | 220.3 | 145.3 |
| trim | code_200ps | | 5 | 16 | 13 | 29 |

The front end meets its rows at every crossing. Its longest reset time (0.611 ns) is at ff_hot_low_vdd, where the hot reset switch has only 1.62 V of gate drive. The long hold-off at ss_cold_low_rc (1.94 us) is shorter than at ss_cold, because the low capacitors shrink the ramp capacitor.

The trim span follows the passives more than the transistors. High resistors and capacitors widen it (52.3% at ff_hot_high_rc, against 44.2% at ff_hot), and low ones narrow it (42.8% at ff_hot_low_vdd). The step row then misses wherever the span is wide, because the largest step is 1.02 to 1.05 times the mean. Across the four crossings the stage delay runs from 80.0 ps (code 0 at ff_cold_high_vdd) to 403.4 ps (code 31 at ss_cold_low_rc), and 200 ps lies inside the span at each of them, at codes 5 to 29. With the span moved slower (commit afa7f6a), trim_range at ss_cold_low_rc went from 45.25 to 43.54% and trim_step there from 3.05 to 2.94%: the change narrowed the span by 1.7 points there and by 0.1 at ff_hot, where trim_step stays met at 2.97%. These misses are those of the sign-off corners, and `signoff/pending` holds them with the analysis of the three attempts in `doc/failures.md`.

## Fast transistors at 1.98 V and -40 C

At 1.98 V the stage is faster cold than hot, so fast transistors at -40 C give the fastest line of the stated ranges, faster than ff_hot. The trim bench at ff_cold_high_vdd (`signoff sim benches/crossings.toml trim --corner ff_cold_high_vdd --samples 0` on the tree of commit afa7f6a) gives 80.0 ps a stage at code 0 and 210.5 ps at code 31, 200 ps nearest at code 29, with a span of 44.91% (missed, as at ff_hot) and a largest step of 2.97%. finelin at this corner (`signoff sim benches/crossings.toml finelin --corner ff_cold_high_vdd --samples 2` on the same tree) chose code 28 for a line of 1.984 ns and read dnl_max_lsb 0 and slope_error_pct 0 without mismatch, and chose code 30 in both mismatch samples, with dnl_max_lsb 0.1 and 0.2 and slope_error_pct up to 0.97. Its 20 ps stop step resolves the DNL to 0.1 LSB. In a scratch deck outside the project's benches (the trim deck cut to one code, on the same netlist, mismatch seeds 1 to 8), code 31 at this corner gave 204.0 to 214.8 ps a stage, and code 0 at ss_cold 180.3 to 191.3 ps, so 200 ps stays inside the span at both ends in each of those samples. Until commit afa7f6a no code reached 2.0 ns here (`doc/failures.md`).

## Results with CLKC skew

The pixel bench at ff_hot decodes the photon at 162.25 ns after calibrating on the two frames at 12.13 ns and 12.23 ns, at trim code 30, on the extracted fine TDC with the compact sampler. The skew moves every CLKC edge against CLKF, so the bank that the decode takes from PH and the capture of the bank that changes at e2 both see CLKC off the CLKF edge.

| CLKC against CLKF | stop_error_lsb | Codes of the three frames | Run |
|---|---|---|---|
| on the CLKF edge | 0.15 | 62, 63, 813 | `.ci/run` of commit 67f4280 |
| 150 ps early | 0.15 | 62, 63, 813 | `make clkc-skew` on commit bada21e |
| 150 ps late | 0.15 | 62, 63, 813 | `make clkc-skew` on commit bada21e |

Every frame decodes to the same code in all three runs. The ERR output was not read in these runs. With the widened sampler (commit 412b984) the second calibration frame read 62 on the CLKF edge and with CLKC late, and 63 with CLKC early, because its stop sits near a code boundary; the stop error was then 0.65, 0.15 and 0.65 LSB. Note that the power row is set at tt alone, but `signoff sim --corner ff_hot` judges it at ff_hot as well, and each of these runs reports it missed (1.44 mW). The record keeps the stop row and the decoded code only.

## Sampler clock gate at ss_cold

The record below is one run of the deck of `make sclk-gate` on commit a09ac40 at ss_cold, at trim code 3 (line 1.989 ns), with 2.734 ns from the STOP to tap 1 through stop_delay. The bench of that commit tabulated it from the run's waveforms. The STOP time is taken from the CLKF source edge, the pulse from the same edge to the spine's crossing at half supply, and the enable against the buffered CLKF at the gate, both at half supply. The sample is read 0.1 ns before the next CLKF edge.

| STOP after the CLKF edge (ps) | Enable ahead of the buffered CLKF (ps) | Pulse edge | Pulse at the samplers (ns) | Pulse width (ns) | Late or narrow | Tap 1 after the pulse (ns) | Q[1:10] |
|---|---|---|---|---|---|---|---|
| 117 | 47.3 | 1 | 0.944 | 0.842 | no | 1.938 | 0000000000 |
| 118 | 46.2 | 1 | 0.945 | 0.841 | no | 1.938 | 0000000000 |
| 119 | 45.2 | 1 | 0.947 | 0.840 | no | 1.938 | 0000000000 |
| 120 | 44.2 | 1 | 0.948 | 0.838 | no | 1.937 | 0000000000 |
| 121 | 43.2 | 1 | 0.950 | 0.836 | no | 1.937 | 0000000000 |
| 122 | 42.2 | 1 | 0.952 | 0.834 | no | 1.936 | 0000000000 |
| 123 | 41.2 | 1 | 0.954 | 0.832 | no | 1.935 | 0000000000 |
| 124 | 40.2 | 1 | 0.956 | 0.830 | no | 1.933 | 0000000000 |
| 125 | 39.2 | 1 | 0.959 | 0.827 | no | 1.932 | 0000000000 |
| 126 | 38.2 | 1 | 0.962 | 0.824 | no | 1.929 | 0000000000 |
| 127 | 37.2 | 1 | 0.966 | 0.820 | yes | 1.927 | 0000000000 |
| 128 | 36.2 | 1 | 0.970 | 0.816 | yes | 1.923 | 0000000000 |
| 129 | 35.1 | 1 | 0.975 | 0.811 | yes | 1.919 | 0000000000 |
| 130 | 34.1 | 1 | 0.981 | 0.805 | yes | 1.914 | 0000000000 |
| 131 | 33.1 | 1 | 0.988 | 0.798 | yes | 1.908 | 0000000000 |
| 132 | 32.1 | 1 | 0.996 | 0.791 | yes | 1.902 | 0000000000 |
| 133 | 31.1 | 1 | 1.005 | 0.781 | yes | 1.893 | 0000000000 |
| 134 | 30.1 | 1 | 1.020 | 0.766 | yes | 1.879 | 0000000000 |
| 135 | 29.1 | 1 | 1.043 | 0.743 | yes | 1.857 | 0000000000 |
| 136 | 28.1 | 1 | 1.081 | 0.705 | yes | 1.821 | 0000000000 |
| 137 | 27.1 | 1 | 1.144 | 0.641 | yes | 1.758 | 0000000000 |
| 138 | 26.0 | 1 | 1.253 | 0.528 | yes | 1.651 | 0000000000 |
| 139 | 25.0 | 1 | 1.443 | 0.288 | yes | 1.462 | 0000000000 |
| 140 | 24.0 | 2 | 0.913 | 0.872 | no | -0.008 | 1000000000 |
| 141 | 23.1 | 2 | 0.913 | 0.872 | no | -0.007 | 1000000000 |
| 142 | 22.0 | 2 | 0.913 | 0.872 | no | -0.006 | 1000000000 |
| 143 | 21.0 | 2 | 0.913 | 0.872 | no | -0.005 | 1000000000 |
| 144 | 20.0 | 2 | 0.913 | 0.872 | no | -0.004 | 1000000000 |
| 145 | 19.0 | 2 | 0.913 | 0.872 | no | -0.003 | 1000000000 |
| 146 | 18.0 | 2 | 0.913 | 0.872 | no | -0.002 | 1000000000 |
| 147 | 17.0 | 2 | 0.913 | 0.872 | no | -0.001 | 1000000000 |
| 148 | 16.0 | 2 | 0.913 | 0.872 | no | 0.000 | 1000000000 |
| 149 | 15.0 | 2 | 0.913 | 0.872 | no | 0.001 | 1000000000 |
| 150 | 14.0 | 2 | 0.913 | 0.872 | no | 0.002 | 1000000000 |
| 151 | 13.0 | 2 | 0.913 | 0.872 | no | 0.003 | 1000000000 |
| 152 | 12.0 | 2 | 0.913 | 0.872 | no | 0.004 | 1000000000 |
| 153 | 11.0 | 2 | 0.913 | 0.872 | no | 0.005 | 1000000000 |
| 154 | 9.9 | 2 | 0.913 | 0.872 | no | 0.006 | 1000000000 |
| 155 | 8.9 | 2 | 0.913 | 0.872 | no | 0.007 | 1000000000 |
| 156 | 7.9 | 2 | 0.913 | 0.872 | no | 0.008 | 1000000000 |
| 157 | 6.9 | 2 | 0.913 | 0.872 | no | 0.009 | 1000000000 |
| 158 | 5.9 | 2 | 0.913 | 0.872 | no | 0.010 | 1000000000 |
| 159 | 4.9 | 2 | 0.913 | 0.872 | no | 0.012 | 1000000000 |
| 160 | 3.9 | 2 | 0.913 | 0.872 | no | 0.013 | 1000000000 |
| 161 | 2.9 | 2 | 0.913 | 0.872 | no | 0.014 | 1000000000 |
| 162 | 1.9 | 2 | 0.913 | 0.872 | no | 0.015 | 1000000000 |
| 163 | 0.9 | 2 | 0.913 | 0.872 | no | 0.016 | 1000000000 |
| 164 | -0.1 | 2 | 0.913 | 0.872 | no | 0.017 | 1000000000 |
| 165 | -1.1 | 2 | 0.913 | 0.872 | no | 0.018 | 1000000000 |
| 166 | -2.1 | 2 | 0.913 | 0.872 | no | 0.019 | 1000000000 |
| 167 | -3.1 | 2 | 0.913 | 0.872 | no | 0.019 | 1000000000 |

Up to a STOP 128 ps after the CLKF edge, the gate passes a whole pulse at edge 1, about 0.95 ns after the edge. As the enable moves into the gate's setup window, less than about 35 ps ahead of the buffered clock, the pulse comes later and narrower, down to 0.288 ns wide and 1.443 ns after the edge at 139 ps, where the enable leads the clock by 25 ps. From 140 ps on, the gate holds edge 1 off and passes a whole pulse at edge 2. Every late or narrow pulse found tap 1 low, with tap 1 reached at least 1.46 ns after the pulse, and left every sampler at zero. At edge 2 the STOP reaches tap 1 within 20 ps of the sampler clock, so Q[1] reads high and the decode takes m = 1 at that edge. This is the ordinary coarse boundary, on the whole pulse.

In 1 ps steps the latest pulse came 0.5 ns after a whole one. No pulse can rise after the buffered CLKF falls, which ended the narrowest pulse at the spine 1.73 ns after the CLKF edge, while tap 1 is reached 2.87 ns after the edge for a STOP at the gate's decision. So the delay ahead of the line leaves more than 1.1 ns for a pulse released at any point of the high phase at ss_cold. The setup window that the simulated gate shows (about 35 ps) is far narrower than the 0.22 ns of the kit's Liberty, which stop_delay is sized against.
