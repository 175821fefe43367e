# Design failures

Each note gives what was seen, its cause and the fix. The figures come from `signoff sim` runs of the named bench at the named corner while the block was designed.

## Front end

**Quench gate on the sense node.** DET fell 1.07 ns after RST rose at tt, at the very end of the 1 ns reset, so the anode could be quenched again. The weak pull-up of the sense inverter was driving the gate of the quench PMOS. The quench gate is now a buffered copy taken from DET.

**One-shot delay chain with MIM loads.** RST lasted 2.9 ns at tt and 4.9 ns at ss_cold. The capacitors were removed and the three slow inverters set to L = 0.85 um, which gives 1.03 ns at tt (aqc bench).

**Schmitt trigger threshold too high.** The hold-off trigger fired at 1.2 to 1.3 V, so at ss_cold the ramp ran into the current source's linear region and shortest_ns was 2.5 ns. A stronger input pair and a weak long feedback device put the threshold near 1.0 V.

**Hold-off source too weak.** With the VHOLD source at W = 2 um, L = 2 um, shortest_ns at ss_cold was 3.15 ns, over the 3 ns limit. The source was widened (W = 2.5 um once the threshold was fixed), giving 2.16 ns.

**No floor current at the long end.** At ss_cold with VHOLD = 0.9 V the source PMOS is subthreshold, and the hold-off was hundreds of microseconds (6 us with two floor devices in series). One low-Vt 0.42/8 um floor device in parallel bounds it near 2.5 us.

**Half-quenched start.** At ff_hot the operating point put the anode at 0.51 V, because the AQC is bistable while RST is low. The APD bench model clamps the anode low for its first 10 ps, so every run starts armed.

**Hold-off bench CPU time.** The holdoff bench took 27 to 39 s at ss_cold, because DET held high on the short side fired RST again and again for 3 us. DET on the short side now falls after 20 ns.

**Avalanche latch of the APD model drifting.** In the first whole sign-off run, reset_ns read 3.10 ns at ff_hot on the short hold-off side. The latch node of the APD bench model floated between its set and clear events, and in one long time step, as RST pulled the anode down, it jumped from 0 to 0.7 V and restarted the avalanche. The node is now always driven through 1 mS towards its state (set, cleared, or the nearer of 0 and 1 V), and reset_ns reads 0.31 ns at ff_hot.

**Slow DET to STOP.** The stop latch took 0.176 ns at tt. The NOR pull-ups were widened to 4 um and the slave pass NMOS to 1.5 um, giving 0.148 ns.

## Fine TDC

**PMOS bias diode too weak.** With the VBP diode at 0.42/1 um it could not carry 20 uA, so VBP sat at 0.16 V, the starving PMOS was fully on and a stage took 570 ps. A short 0.42/0.15 um diode fixed it.

**Sampler node name clash.** The SR latch's inner node `qb` was the same net as the port `QB`, because SPICE names ignore case, so Q stuck high and the samplers never flushed. The inner nodes are now `stack_a` and `stack_b`.

**Development decks without the kit's parser mode.** Without `set ngbehavior=hsa`, stage delays came out about 15% long against the sign-off decks, and the first tuning was done on wrong numbers. `measure/ngspice.py` writes that setting into the `.spiceinit` of each run folder.

**Too much fixed MIM.** With 17 fixed units the span was only ±34%, because the inverter, junction and edge-lag load already equal about 13 units. The fixed part was cut to 5 units.

**Switch size shapes the code steps.** A 0.42 um switch (RC near 21 ps) made the low-code steps 20% short, and 2 to 4 um switches made them 5 to 10% long. 0.84 um in two fingers is flattest, within about ±2%.

**Line reset too slow.** With a weak pull-up in the second inverter the taps cleared 8.5 ns after STOP fell, so frames did not start clear. MP2 and MP2S were widened and MN1S made 40 um.

**Coarse boundary placed too late in the sweep.** The samplers decide about 0.2 ns after the clock source edge, which put the boundary 0.52 ns into the sweep and left the ten-transition fit almost no room. The first stop now sits at 2 ns less the latency less 0.1 ns.

**Delay spread over corners wider than the trim.** The mid-span stage delay is 346 ps at ss_cold and 124 ps at ff_hot (trim bench), a spread of 2.8 times, while 31 equal steps inside the range and step limits give 2.69 times. No code reaches 200 ps at ff_hot (finelin DNL 1.14 LSB there), and trim_step is 3.17% at ss_cold. The reference current follows VDD less the diode's VGS through the poly resistor, the MIM corner moves the load the same way, and the low-Vt threshold of the second inverter compounds both. This is open.

## Logic

**Racing bank captured after its change.** In the first transistor run at tt the capture took bank A as f^116 instead of f^114. The capture gate, loaded by 39 flip-flops, was slower than the path from CLKC through the bank latch. Both banks now freeze through their clock gates once a counted sample has Q[1] high, so the bank that would change at e2 holds still while it is captured.

**Count one step behind at ss_cold.** The bank clock gate enable came from a weak gate that also drove all 28 latch resets, and took 1.7 ns, missing edge 0. The enable now has its own light path and the reset net a `buf_4`.

**Count one step ahead in a power run.** EN launched 0.1 ns after the CLKF edge raced the internal CLKF buffer. EN is launched 0.4 to 0.5 ns after the edge at the pin, in the benches as in the clock generator.

**Comparison read as redirection in ngspice.** In control code `let x = y > 0.9` redirects output, so voltages were summed. Control code uses gt, lt and ne.

**False unknowns in Icarus.** `$isunknown` returned 1 on concatenations wider than 32 bits in Icarus 13. The tests use a reduction XOR compared with `1'bx`.

**Latch reset on the data side.** yosys mapped an `always_latch` with reset to a data multiplexer and an OR on the gate. The bank latches are instantiated as kit reset latches.

**Ambiguous test stop times.** Stop times on exact multiples of 200 ps were ambiguous at 1 ps precision. The test grids are offset from them.

**Gate-level SCLK check too early.** On the gate-level netlist HIT changes within the edge, so the check saw it at the same SCLK edge. The bench reads HIT 0.1 ns after the edge.

**Slow line reset, second look.** finelin still took 15 min, because the line needed 4.1 ns to clear at tt (0.34 ns a stage): the reset edge was starved, with MN1 in series with MN1S and OUT pulled up only through the VBP-starved MP2S. The reset edge is not a timed edge, so MN1 now goes straight to VSS and a low-Vt NMOS (XMR) lifts OUT while IN is high. The line clears within 2.4 ns of STOP falling at tt and 3.5 ns at ss_cold, finelin runs 12 ns frames, and one finelin run takes 235 s at tt.

**The faster reset shifted the trim.** The junction of the wider MN1 and the load of XMR are fixed load that is not MIM, so the range fell from 45.38 to 43.42% at tt and the mid-span delay rose from 195 to 209 ps. The fixed MIM load went from five units to four (three overshot to a range of 46.7% with a 3.15% step).

**Frame off the clock grid.** With an 11 ns frame every other frame started 1 ns off an SCLK edge, so the reads landed at the wrong instants. Frames are now 12 ns, and the sweep refuses a frame that is not a whole number of clock periods.

**Trim steps jitter at the default tolerance.** At reltol 1e-3 the stage delay steps jittered by 0.1 to 0.3 ps and step_max_pct read 2.9995. The trim deck sets reltol 1e-4 for itself.

**Stale samples with the sampler clock stopped.** Once SCLK stopped while the frame waited for a STOP, armed_q on CLKF no longer showed that a sample was taken after ARM rose, and a sample left in the samplers captured two edges into the frame (pixel_tb, stale samplers). armed_q now samples ARM on SCLK, so a sample counts only if ARM was high at the SCLK edge that took it.

**Bank changes counted at their own edge.** With the banks opening on CLKF falling edges, the testbench compared them on the same falling edge, read the zero-delay latch loop halfway through its change and counted thousands of toggles after the capture with no gate pulse. The benches compare the banks halfway through the CLKF low phase.

**Capture at the slow corner.** The first flow run of the reworked logic gave -0.55 ns of setup from Q[1] to HIT and -0.41 ns into the freeze latch at the slow corner, because the samplers' Q may come 1.5 ns after SCLK and the CLKF and SCLK trees added 1.1 ns of latency to SCLK. CLKF, its inverted copy and SCLK are now driven straight from their cells (`set_cts_config -skip_nets`), and the sampler gate is a `dlclkp_4`.

**Delay buffers on the CLKF tree.** The tree builder took the clock gates for macros and inserted 16 delay buffers (4 ns at the slow corner) on CLKF to match their latency, which left -3.6 ns of setup. The flow builds the trees with `-no_insertion_delay -delay_buffer_derate 0.0`.

**Kept cells stop the tree builder.** `set_dont_touch` on the instantiated clock gates and latches made the tree builder and the timing repair fail (ODB-0370). The cells are kept from synthesis through placement and released before the tree is built.

**Outputs timed within one period.** A, B, PH, QCAP, HIT and ARM were held to one CLKF period, which the capture clock's latency alone nearly used up (-1.97 ns). They are read after the frame or by the stop latch, so they are held to two periods.

**Bank gate enable half a period late.** EN_q, loaded by most of the frame logic, reached the bank gates 0.70 ns after the CLKF falling edge at the slow corner. The gates take a light copy of EN_q from an instantiated flip-flop, and their clock passes a `clkdlybuf4s25_1` (0.45 ns at the slow corner).

**Reset removal against the capture clock.** The capture banks, reset from the SCLK-domain synchronizer, missed removal by 1.21 ns at the slow corner, because their clock comes through a gate and a tree after SCLK. Their clocks stay gated off from reset until the first frame, so they now reset straight from RST_N.

**Capture and stop at the slow corner.** With the samplers' Q allowed 1.5 ns after SCLK, HIT reaches the SCLK capture gates 0.46 ns late and the freeze latch reaches the sampler stop latch 0.45 ns late at the slow corner (flow bench on commit 41eb206). HIT was clocked through two gates in series (1.16 ns of insertion) and had to return through two gates within the period, and the capture edge came right after the sample. The capture is now a two-stage pipeline on gates of its own, each CLKF through one gate: the first stage takes Q, both banks and the PH sample at every edge from the STOP on, and the second stage takes the first one edge later, so Q has the period less 1.5 ns and the decision a whole period.

**Routed logic over its power budget.** The routed pixel_logic draws 0.718 mW at tt (`benches/logic_power.sp`), against 0.485 mW for the synthesised netlist with 1 fF a pin. The flow builds a tree on CLKC, which now only feeds data pins, sizes the 28 bank latches up to `dlrtp_2` and buffers every port.

**Hold from EN behind a gated clock.** HIT cleared from EN through a gated clock with 1.16 ns of latency and missed hold by 0.52 ns at the slow corner. HIT is now set from the first stage and clears through hit_kept, which takes no EN, and EN only reaches EN_q on CLKF itself.

**Set flip-flop too slow for the hit flag.** The hit flag, reset high, mapped to `dfstp_4`, whose clock to Q is 1.63 ns at the slow corner, and missed the sample and sampler gate enables by 0.48 ns. Reset flip-flops took 1.0 ns as well. The hit flag and the first stage's flags are plain `dfxtp` cells, cleared through their inputs by gates that run while the frame is off, and so in reset.

**Gated clocks with no tree.** The tree builder skips every net below CLKF once CLKF is skipped, so each gate drove its registers alone. A `dlclkp_2` with 39 registers rose in 1.45 ns and left a high pulse of 0.22 ns on QCAP (1.99 ns short of the minimum pulse width at the slow corner). Each gate now drives at most 14 registers or latches, 7 behind the delayed CLKF, whose edges are slower.

**Port buffers on the samplers' Q.** The flow put a 0.24 ns buffer on every input, which took most of the slack on Q. The ports join blocks inside the pixel, so the flow no longer buffers them (`DONT_BUFFER_PORTS`).

**Hold race into the second stage.** With the second stage on a delayed and buffered clock (2.2 ns of latency), the first stage changed under it at the capture edge, 0.50 ns of hold at the slow corner. The synthesised netlist at tt captured PH one edge late for the same reason. QCAP and PH are now captured from CLKF through a `clkbuf_2`, and only A and B, whose copies are also late, from the delayed CLKF.

**Kept sampler pair stops the repair.** With `set_dont_touch` kept on the sampler's `a21bo_1` and `dlclkp_2`, the repair after the tree stopped with RSZ-3006 on the hit flag's net, which also fed the kept `a21bo_1`. The pair takes its own copy of the flag from an instantiated flip-flop, and the bank resets get instantiated buffers for the same reason.

**Gate-level race at t = 0, still open.** The first stage takes EN_q to mark the edges after t = 0, and the sample gate also runs at t = 0. On the synthesised netlist without delays (tests/test_netlist.py, test_synthesised_netlist) the first stage takes EN_q's new value at that edge, so a stale sample counts in the stale-sampler frames. The routed design meets hold there at both corners. A copy of EN_q taken on the CLKF falling edge removed the race but missed setup by 0.54 ns at the slow corner, because the path from the rising edge has half a period.

**Late bank freeze.** The freeze comes from the first stage at e2, and no path from a rising edge reaches a bank gate half a period later at the slow corner. It is aimed at the bank opening after e3 with a multicycle path, and a gate that resolves late at the opening after e2 only cuts short a bank pulse that nothing reads.

**Power counted without the kit cells' own capacitance.** The pixel bench took pixel_logic's kit cells from the kit's SPICE, which gives each transistor W and L only. With every kit cell simulated from its extracted layout (source and drain areas and the cell's own wiring), the armed pixel drew 1.101 mW at tt, pixel_logic 1.059 mW of it (`signoff sim signoff/suwtof.toml pixel --corner tt` on commit b7f6e46), against 0.656 mW before. A scratch deck outside the project's benches, with each instance of pixel_logic on its own supply, 70 ns armed at tt, put 0.37 mW in the 28 bank latches, 0.15 mW in the two CLKF delay buffers, 0.15 mW in the two bank gates, 0.05 mW in the PH sample and 0.013 mW in each of the nine capture and bank copy gates, which idle through the armed wait with their clock pins running. Those gates, their delay buffer and the PH register now stop while the frame waits, which the same deck put at 0.75 mW, and the pixel bench gives 0.788 mW at tt (commit b9e4bee). The extracted cells also lengthen the clock path to the samplers (SCLK_NS 0.388 ns at tt against 0.327 ns), and every stop row and the model row hold at the three corners.

**Every capture clock behind the late clock's gate.** With the sample, flag and EN_q copy registers also behind the new gate, the flow missed setup at the slow corner by 0.41 ns from the EN_q copy into the gate's own enable, by 0.23 ns into the sampler gate's enable, and by 0.11 ns on the STOP's bound through an `or2_1`, and missed hold by 0.19 ns from the samplers' Q into the first stage, whose clock came 0.5 ns later than SCLK. Those registers stay on CLKF, and the enable is a `nand2b_1` of STOP and EN_q.

**PH sample on the late clock.** Sampled on the late clock's falling edge, PH missed setup into the first stage by 0.007 ns at the slow corner, because the gate adds 0.6 ns there. The first stage now takes the inverse of CLKC at the sample clock's falling edge after each of its edges, and the flow meets setup with 0.047 ns.

## Delay spread over the corners: attempts

The trim rows need 200 ps inside the span at every corner with the span between 45.0 and 46.5%. Two attempts are recorded, both on the topology of the plan (poly resistor into a diode NMOS, mirrored into a diode PMOS, two current-starved inverters, MIM units).

1. First cut (trim bench, `signoff sim signoff/suwtof.toml trim --corner C`): mid-span stage delay 194.9 ps at tt, 346.2 ps at ss_cold, 124.2 ps at ff_hot, a spread of 2.8 times. range_pct 45.38 / 48.23 / 40.76% and step_max_pct 2.99 / 3.17 / 2.75% at tt / ss_cold / ff_hot.
2. Faster reset and four fixed units (the same bench): mid-span 201.8 / 356.7 / 130.6 ps, a spread of 2.73 times. range_pct 45.18 / 47.80 / 40.53% and step_max_pct 2.98 / 3.16 / 2.71%. finelin at ff_hot: code 31 gives a 1.84 ns line and dnl_max_lsb 0.60.

The analysis behind both: the MIM unit of 2 um is 7.5, 9.3 and 11.2 fF at ff, tt and ss (1.49 times, the capacitance corner and the width offset adding up), and the resistor adds about 1.18 times, so resistance times capacitance alone spreads 1.76 times. The swing over current of the transistors adds 1.5 to 1.6 times, because the reference current follows VDD less VGS and the detection threshold of the second inverter moves the same way. 31 steps inside the range and step window give at most 2.7 times. The span also drifts from 40.5 to 47.8%, because most of the fixed delay is not MIM. Trials on a six-stage deck outside the project: a falling ramp detected near VGS(VBN) brought the mid-code spread to 1.99 times, but a series switch and the second inverter added 160 ps that did not scale with the load and the span fell to about 20%. A third attempt should keep the starving device's source on the rail, detect at a threshold that tracks VDD less VGS(VBN), use larger MIM units (3 um units spread 1.41 times, 4 um 1.37 times) and keep the fixed load mostly MIM.
3. Replica-biased ramp source and 3 um units (trim bench, `signoff sim signoff/suwtof.toml trim --corner C`, schematic with the wiring of an extracted slice). An LVT NMOS reference on eight res_high_po segments feeds an LVT PMOS diode through a 1:139 copy of the stage switch, which biases a 139-finger LVT ramp source. A plain inverter detects the ramp, and the load is 3 um MIM units, three and a half fixed and 31 switched, with graded bottom-plate switches. Mid-span 202.9 / 337.2 / 144.4 ps at tt / ss_cold / ff_hot, a spread of 2.33 times (met), and 200 ps inside the span at every corner and at ff_hot with 1.62 V. range_pct 44.93 / 49.48 / 42.49%, step_max_pct 2.93 / 3.32 / 2.82%, largest over mean step 1.012 / 1.040 / 1.028. finelin without mismatch gave 0.10 LSB DNL at ff_hot and ss_cold. The span target (45.0 to 46.0%) and the step ratio target (1.01) are missed. The fixed load is still mostly not MIM: three and a half MIM units against about fifteen units of transistor, detector and wiring load, which follow the transistor and metal corners. The fixed load in units then moves by -3.2 and +2.0 units between the corners against a window of about ±0.4, and over half of that swing is wiring. The step tilt changes sign between corners, because the detector's lag depends on the input slope at ss and the switch RC dominates at ff. An ideal detector in a scratch deck held the fixed load within ±0.5 unit, so a fourth attempt needs a detector with little input capacitance and corner-independent sharpness, and less wiring on OUTB and under the bottom plates. This design is drawn (below) and, with the slower span of the note on fast transistors at 1.98 V and -40 C below, is the signed-off circuit.

   On the extracted fine TDC (trim bench, `signoff sim signoff/fine_tdc.toml trim --corner C`, the merged netlist), the wiring estimates gone from the schematic: stage delay 107.3 to 295.3 ps at tt, 163.9 to 507.9 ps at ss_cold and 79.4 to 205.6 ps at ff_hot; mid-span 201.3 / 335.9 / 142.5 ps, a spread of 2.36 times (met); range_pct 46.71 / 51.20 / 44.29%; step_max_pct 3.07 / 3.44 / 2.99%; largest over mean step 1.017 / 1.043 / 1.045; 200 ps nearest at codes 15, 3 and 30. The span was not re-centred on the extracted block: it moves from 44.3 to 51.2% over the corners, and with the step ratios of 1.04 the step row allows at most about 44.7% at ss_cold, so no fixed load meets the range at ff_hot and the step at ss_cold together. Moving the span up by 0.8% to meet the range at ff_hot would raise the step at tt from 3.07 to about 3.12% and take the largest code at ff_hot from 205.6 to about 203 ps, nearer the 200 ps that the trim must reach with mismatch. The drawn span, centred at code 15 at tt, is kept, and trim_range at ff_hot and trim_step at tt and ss_cold stay in `signoff/pending` with these figures.

**Line short of 2.0 ns with fast transistors at 1.98 V and -40 C.** The sign-off corners pair fast transistors with 85 C, but at 1.98 V the stage is faster cold: the poly resistor is about 6% lower at -40 C, which more than makes up for the diode's higher VGS (reference current 4.96 against 4.85 uA at ff, 1.98 V), and the detector and switch are faster. At that point (ff_cold_high_vdd in `benches/crossings.toml`, low resistors and capacitors) code 31 gave 186.6 ps a stage (trim bench on commit e6adb00), so the code at the coarse boundary took about 0.32 ns of the 2 ns step, +0.58 LSB, while code 0 at ss_cold gave 163.9 ps, 18% under 200 ps. The reference resistor is now ten segments of 39 um instead of eight of 40 um (3.1 against 3.8 uA at tt), which lengthens every ramp, and each stage has a fifth fixed MIM unit of 3 um in its array's empty last place, which keeps the span about where it was. Scratch runs at codes 0 and 31 on the extracted netlist, edited, chose the pair: 1.25 times the resistance alone took the span at ff_hot to 46.0%, which would take trim_step there over 3%, and more fixed MIM alone left less room at ss_cold. On the drawn block (trim bench on the tree of commit afa7f6a) code 31 gives 210.5 ps at ff_cold_high_vdd and code 0 gives 186.2 ps at ss_cold, with range_pct 46.46 / 49.55 / 44.22% and step_max_pct 3.05 / 3.33 / 2.97% at tt / ss_cold / ff_hot, against 46.70 / 51.20 / 44.30% and 3.06 / 3.44 / 2.99% before. At the crossings (`make crossings` on the same tree) trim_range at ss_cold_low_rc fell from 45.25 to 43.54%, now missed, and trim_step there from 3.05 to 2.94%, now met.

## Drawn fine TDC

**Extracted netlist too slow to simulate.** The fine TDC of attempt 3 was drawn with klayout.db and passes DRC in KLayout and Magic and LVS, but one trim run on its extracted netlist took about 16 minutes against under 3 minutes on the schematic. Magic writes every finger as its own device (2,805 transistors, 1,669 of them ramp-source fingers), and ngspice spent 171 s expanding the kit's device subcircuits before the first time step. Identical fingers written as one instance with m and mult (mult keeps the kit's mismatch scaling) gave the same stage delay to the last digit (107.255 ps at code 0, tt) in 31 s instead of 229 s. Merging the fingers into one multi-finger device with the summed width instead moved the delay by 3%, because the kit's narrow-device threshold correction uses the instance width. Fix: `layout/merge_fingers.py` also puts drain and source in name order with their junctions before grouping, which takes the 2,805 fingers to 724 instances (1,196 without it). The signed-off netlist is that file (`extracted` in both configurations, checked by signoff's LVS against the schematic). The trim bench at tt on it took 197 s against 325 s on the 1,196-instance netlist, with range_pct 46.707 on both.

**Device bypass.** `.options bypass=1` on the finelin sweep at tt took the same CPU time (417 s) and left a sampler output between the rails at a read instant, so it is not used.

**Extracted samplers slow at ss_cold.** On the extracted fine TDC the sampler outputs settled 0.6 to 0.9 ns after the SCLK source edge at tt and up to about 1.5 ns at ss_cold, against 0.3 and 0.5 ns in the plan. The sampler's inner nodes carry 7 to 15 fF of wiring (p1 6.7 fF, p2 10.6 fF, x1 15.0 fF in slice 5) against the 1 um input pair and tail, and the SCLK spine 82 fF. finelin read the samplers 1.5 ns after each edge and stopped at ss_cold on a boundary sampler at 1.29 V (under 80% of 1.62 V). Read 0.1 ns before the next edge, where the pixel's capture register takes Q, 8 of 393 reads at ss_cold still sat between the rails. The waveforms of those frames showed three causes: the minimum-size precharge left p2 and x2 near 1.1 V at the end of the 1 ns low phase, so each decision started unbalanced, the latch regenerated slowly, and the spine rose about 300 ps after the SCLK source edge. The latch pairs went from 0.6 to 1.5 um (NMOS) and 2 um (PMOS), the tail from 1 to 2 um, the precharge from 0.42 to 0.7 um, the NAND latch from 0.84 to 1.2 um, and the SCLK buffer from 6 and 3 um to 9 and 4.5 um, with the input pair kept at 1 um so that the trim does not move. finelin at ss_cold then passed with no read between the rails (slope_error_pct 0.545, dnl_max_lsb 0.1, `signoff sim signoff/suwtof.toml finelin --corner ss_cold --samples 0`), the worst output leaving the band 1.65 ns after its edge, and the trim at tt stayed at range_pct 46.708 and step_max_pct 3.065. Clean decisions still take 0.95 to 1.45 ns at ss_cold, so the sampler's clock to Q stays open in `signoff/pending` (sampler_clock_to_q): a sampler drawn with its input pair beside the latch, and shorter inner wiring, is the fix.

**Pixel power on the extracted fine TDC.** The pixel bench at tt (`signoff sim signoff/suwtof.toml pixel --corner tt`) gave 1.321 mW on the extracted fine TDC with the first sampler, against 0.803 mW for the first cut on schematics with estimated wire loads, with the same codes. The delay bias draws about 23 uA when idle (trim bench operating point, 42 uW), so the rise comes from the clocked nodes. From the extracted capacitances, the SCLK spine carries 82 fF of wiring and each sampler 7 to 15 fF on each inner node, which at 500 MHz and 1.8 V comes to about 0.13 mW for the spine and 0.3 mW for the ten samplers more than the schematic. This estimate is not a measured breakdown. The wider sampler that settles at ss_cold (above) takes the pixel to 1.519 mW at tt. A compact sampler with its input pair beside the latch, a shorter spine, and the precharge and NAND latch trimmed back once the wiring is short, are the fix.

**Compact sampler.** The long inner wiring of the two entries above came from the drawing, not the circuit. The sampler was drawn as two rows of devices above the ramp source with a channel track for each net, and its input pair sat in the stage's NMOS row, so x1, x2 and tail ran up through met3 columns. Summed over every capacitor of the net in `build/extracted/fine_tdc.spice` (slice 5), the widened sampler had p1 7.6, p2 11.5, x1 15.4, x2 14.4, tail 12.2, Q 7.1 and QB 7.9 fF, and the SCLK spine 85.8 fF. The sampler is now drawn beside the stage. Its NMOS stand turned over in the stage's PMOS channel, under its PMOS in the stage's PMOS row, and one set of met2 lanes between the two rows carries every inner net, each lane only as long as the devices it joins. The SCLK buffer moved from above the block into the free end of slice 5 beside the spine, and the spine is 0.3 um wide on met4. The same sums are now p1 6.0, p2 5.9, x1 2.9, x2 2.8, tail 1.8, Q 4.0 and QB 3.7 fF, and 60.6 fF on the spine, with OUTB at 39.35 fF (39.41 before) and OUT at 17.84 fF (18.37 before). p1 and p2 stay near 6 fF, because the cross-coupled devices and the NAND latch gates put seven terminals on each, and about 1.6 fF of it is their coupling to each other. With the wiring short, the latch went back to 1 um, the precharge to 0.42 um, the NAND latch to 0.84 um and the SCLK buffer to 6 and 3 um, with the input pair kept at 1 um. The tail is 1.5 um, because at 1 um the median settling time below was 0.85 ns instead of 0.79 ns. The block is 380.2 by 91.0 um.

On the extracted block the trim bench at tt (`signoff sim signoff/fine_tdc.toml trim --corner tt`) gives range_pct 46.701 and step_max_pct 3.063. finelin at ss_cold without mismatch (`signoff sim signoff/suwtof.toml finelin --corner ss_cold --samples 0`) gives slope_error_pct 0 and dnl_max_lsb 0. Read from that run's `sweep.txt`, the sampler outputs leave the band between 20 and 80% of VDD 0.79 ns after the SCLK source edge in the median of 2,032 transitions, and 1.48 ns at worst, against 1.65 ns at worst for the widened sampler. In a clean decision at ss_cold the spine reaches half supply 0.23 ns after the source edge, p1 or p2 falls through half supply at 0.42 ns and Q passes 80% at 0.79 ns, so the NAND latch takes almost half of the time (the first 20 ns of that run's sweep deck, run again with the spine and the inner nodes of slice 5 saved). With mismatch (`signoff sim -j 2 signoff/suwtof.toml finelin --corner ss_cold --samples 8`) every one of the eight samples is measured, including samples 3 and 4 that stopped on a sampler output between the rails before. dnl_max_lsb is 0 to 0.2 LSB (0.2 in sample 3, 0.1 in sample 4) and slope_error_pct 0 to 0.85%, and the outputs leave the band at worst 1.67 ns after the source edge (sample 8), 0.23 ns before the read. The pixel bench at tt (`signoff sim signoff/suwtof.toml pixel --corner tt`) gives power_mw 1.079 (1.519 with the widened sampler), still over the 1.0 mW limit, and stop_error_lsb 0.15. The `.ci/run` of commit 67f4280, with the couplings under 0.05 fF grounded as well, gave 1.080 mW at tt, 80 uW over the limit, about as much as pixel_logic exceeds its own budget of 0.48 mW (0.553 mW on transistors with estimated wire loads). Every finelin run at ss_cold in that sign-off, eight mismatch samples included, read every sampler on a rail.

**Planted layout fault not judged.** The layout fault (TUNE lines under the bottom plates) takes range_pct at tt from 46.46 to 44.30% (46.7 to 44.5% before the span moved slower), but signoff judges a fault only on a row that passes without it, and trim_range misses at ff_hot on the clean layout. The fault waits in `signoff/pending` until the range is met at every corner.

**Layout rule hits.** Metal2 notches at via pads on 0.16 um tracks, MIM to via2 spacing, nwell enclosure of the tap at the slice ends, the bias resistors too near the slice diffusion, and a clock buffer ground reached only through the substrate (an LVS open) were each mended in the drawing script. Bottom plates drawn over the next row's TUNE lines added 1.65 fF a plate and cut the extracted range from 37.4 to 35.2% on an early design, so the array was re-pitched to clear them.

**Tap strips without implant at the array's ends.** Each row of the MIM array has a VSS tap strip whose psdm ended exactly where the tap did. At the array's left end (x = 9 um) and at the right end of the five rows that the delay bias does not abut (x = 333 um), the enclosure was 0 against the kit's 0.125 um (psd.5a), 11 places in all. The KLayout deck that `signoff` runs has no such rule, so its DRC passed. The array now carries psdm 0.125 um past both ends of every strip, and `layout/implant_enclosure.py` checks the enclosure of diffusion and tap by psdm and nsdm before the layout script writes the GDS. Only psdm changed, and `make extracted` wrote the same netlist, byte for byte, as before the change.

## Benches

**Finelin frames of 8 and 10 ns.** Neither kept the codes while the STOP stayed high 2.3 ns past its arrival at tap 1: the STOP then fell up to 6.6 ns into the frame, and the line needs 3.6 ns more to clear at ss_cold. finelin prints line_clear_ns. The STOP now falls 0.3 ns after the last clock edge that can catch it (the first edge 0.3 ns or more after the arrival), at most 6.3 ns into the frame, and SCLK stops after that edge as the pixel gates it after the capture, so frames are 10 ns. On 20 frames at tt the 10 ns frame took 74.6 s against 93.6 s at 12 ns, with the same codes; a 100 ps or 200 ps maximum step instead gave fewer time points but the same CPU time.

**Frames longer than the line needs.** With 10 ns frames, a STOP caught at edge 2 left 5.7 ns between its fall and the next frame, although the trimmed line clears within 2.7 ns at every corner (line_clear_ns, 2.675 at tt and 2.725 at ss_cold). Each frame now ends two periods after its capture edge, 8 ns after a capture at edge 2 and 10 ns after edge 3, which keeps the 3.7 ns from the STOP fall to the next frame that the edge-3 frames already had, and keeps every STOP at the same place against the clock. On the finelin sweep deck at tt (the reduced netlist below, both runs together), the sweep went from 1.214 to 1.032 us of simulated time and from 485 to 425 s of CPU time, with the same codes and figures.

**Larger finelin time step.** A 100 ps or 200 ps cap moved stop 6 from code 9 to 8, so the cap stays at 50 ps.

**Calibration frames of 20 ns.** The second frame started on the other CLKC phase. 22 ns frames keep every frame on the phase it had, and a test checks it.

**Missed rows recorded as failed runs.** `signoff sim` exits 1 on a missed row, so the crossing record read a missed trim row as a failed run. Rows are now read whatever the exit status, and a non-zero exit counts as a failed run only when every row is met.

**Trim steps jitter at reltol 1e-4.** On the attempt-3 stage the steps jittered by about 1% of a step. trtol 0.5 brings the jitter under 0.2% at three to four times the CPU time.

**Extracted fine TDC too slow to simulate.** On Magic's netlist, with its fingers merged, a finelin run took about 450 s against 235 s on the first cut, and the benches came to about 4.4 CPU hours. In a 20-frame cut of the finelin sweep deck at tt (ngspice alone, one thread), 75% of the time points sat at the 50 ps step cap, each took 3.8 Newton iterations, and the load and KLU factorisation of the 7,576 capacitors took as long as the 724 transistors. 4,195 of those capacitors are couplings under 0.05 fF, 48 fF of the block's 5.44 pF. `layout/ground_couplings.py` now moves each coupling under 0.05 fF to ground on both of its nets, so every net keeps its total, and writes each net's capacitance to ground as one capacitor, which leaves 3,381. On the 20-frame cut this gave the same codes and moved the end tap by at most 8.7 ps, for 22% less CPU time. Thresholds of 0.1 and 0.2 fF moved the end tap by 21 and 49 ps, and 0.2 fF moved two transitions by one stop. A 100 ps step cap alone moved the end tap by 36 ps, so the 0.05 fF moves lie within the integration error. The whole finelin bench at tt (run outside signoff with the tt header of `signoff sim`, both runs sharing the machine) went from 557 to 369 s of CPU time. Its codes were equal except that one transition moved one stop later, which took slope_error_pct from 0.559 to 0.424, and dnl_max_lsb stayed 0.1. The trim deck at tt went from 237 to 165 s, with range_pct 46.708 and 46.709 and step_max_pct 3.0646 and 3.0632.

With all three cuts (frames that end after the capture, grounded couplings, frames two periods past the capture edge) the benches come to about 3.2 CPU hours one run at a time: finelin 315 s, pixel 455 s and trim 174 s at tt on commit 67f4280. The limit is 3 hours, so cpu_budget stays open in `signoff/pending`. finelin is three quarters of the time. In a 10-frame cut of its sweep, before the frames were shortened, three quarters of the time points sat at the 50 ps step cap.

## Timed model

**Samplers taken as deciding at the clock edge.** The first aperture sweep of the model bench started its STOP leads 0.25 ns short of the tap 1 delay, and sampler 1 read high in every frame. The samplers decide about 0.3 ns after SCLK crosses half supply at the fine TDC's port (tt), because the spine driver and the StrongARM latch come first. The sweep now sets each frame's lead so that one tap arrives a trial offset from 0.02 to 0.58 ns ahead of the edge, and every sampler's reading bounds the shared offset.

**Aperture sweep too slow.** 26 frames of three clock periods, 100 ps apart in lead, took about 3 minutes of CPU time at tt. Six frames of trial offsets 110 ps apart give the offset within 20 to 60 ps, and a seventh frame, which puts every tap well ahead of its edge, shows the clock to Q of samplers far from their threshold. With the trials alone, taken out of order, too few samplers switched clear of their threshold at ss_cold.

**Stop delay timed on a source.** With the stop delay driven from a source through 500 ohm, the model placed tap 1 about 50 ps early against the transistors at tt, and 7 of 20 stops decoded one code low. Driven by the stop latch, as in the pixel, the stop delay takes 1.634 ns instead of 1.595 ns. The aperture sweep now drives DET and ARM into a stop latch, which drives the stop delay.

**Stop latch re-armed too soon.** In the aperture sweep, ARM came back 0.6 ns after it fell, and the STOP rose again with it. The latch's slave clears only through its weak keeper while ARM is low, which takes longer than that. The sweep now keeps ARM low for 1.5 ns, and the pixel keeps it low for the whole frame-off time.

**Stand-in case of stale samples.** The logic bench's stale-sampler case left ones in the samplers and dropped their edge-0 sample, as a sampler clock stopped through the frame-off time would. Once SCLK stopped while the frame is armed and waiting, that case failed 106 times on main, because only the frame-off flush keeps stale samples out. On the model, samplers run through the frame-off time, so the case now follows a late hit, whose samples the samplers hold from the capture to the frame end, with an early stop in the next frame.

**STOP cleared right after the first edge.** At ss_cold, with ARM falling 0.3 ns after the expected first edge, 4 of 20 transistor frames gave no hit. The STOP's clear reached tap 1 about 1.0 ns after the CLKF edge, as soon as the sampler clock (0.58 ns) and the aperture offset (0.43 ns) did, so the first edge's sample missed tap 1. pixel_logic drops ARM only at the capture, one edge later, and the bench now does the same.

**DET just after ARM.** At ss_cold a photon whose DET rose 0.08 ns after ARM crossed half supply gave no STOP on the transistors, because the stop latch's master had not yet followed ARM, while the model, which takes ARM as rising exactly at t = 0, counted it. The bench keeps DET at least 0.3 ns after ARM.
**Sampler clock gate search missed the decision.** The first search for the gate's decision placed the STOP from 0.6 ns before to 0.1 ns after the CLKF source edge, and every step released its first pulse at the same edge. At ss_cold the buffered CLKF reaches the gate about 0.3 ns after the source edge, so the gate decides 140 ps after it. The search now runs from 0.3 ns before to 0.7 ns after the edge.

**First-pulse rule too strict in the gate record.** The record first required that the first pulse after every STOP read tap 1 low, and 28 of 51 steps failed. Those were whole pulses at the next edge, where a STOP 140 ps after the CLKF edge reaches tap 1 just as the samplers are clocked, which is an ordinary sample with m = 1. Only a pulse that the gate releases late or narrow must find tap 1 low, and the record now checks that.

**Gate and spine delay with their loads.** The first sizing deck for stop_delay drove the CLKF buffer with no other load, and gave 0.51 ns from CLKF to the spine at ss_cold. With the ten other clock pins of pixel_logic and 12 fF of wire on the buffered CLKF, and 5 fF on SCLK, that path takes 0.89 ns, and 0.91 ns in the finelin bench. The delay needed at ff_hot rose from 0.97 to 1.11 ns, still under the 1.34 ns of stop_delay.

**Breakpoints of non-linearized runs.** Without `linearize`, wrdata writes a breakpoint twice at the same time, and the reader refused it. The gate record reads such files with the repeated point dropped, and every other run still refuses time that does not rise.

**ARM falling at the last read edge.** In a 12-frame cut of the finelin sweep at tt, letting ARM and the STOP fall 0.4 ns after the last read edge instead of one period later saved 29% of the CPU time but moved one code (25 to 24). The line then starts to clear while the samplers of that edge are still settling. The pixel captures one edge later, and finelin keeps that.

**Larger time step and Gear integration with the gated clock.** In the same cut, a 200 ps cap on the time step saved 12% and moved two of the twelve codes, and Gear integration took 12% more CPU time and moved one. Both were dropped.

**finelin time-out.** The first finelin run through the gate path did not finish within its 20-minute time-out at tt. Its frames are 12 and 14 ns against 8 and 10 ns before, because the STOP reaches tap 1 1.6 ns later and the frame holds the capture edge and a period with SCLK stopped before EN_q falls. The time-out is now 45 minutes.

**No whole coarse step in the finelin sweep through the gate.** The first finelin run through the gate path at tt read every stop (codes 16 to 28, slope and DNL not computed), but the first coarse boundary fell 0.74 ns into the sweep, so the sweep held no whole coarse step. The sweep start had assumed that the samplers decide about 0.2 ns after the clock source edge, while through the CLKF buffer, the clock gate and the spine they are clocked 0.56 ns after the CLKF edge at tt and about 0.9 ns at ss_cold. The trim search now sends one CLKF pulse through the gate after the line has run and times the spine, and the sweep start and the last read edge follow from that time.

**Sampler read too early at ss_cold.** finelin at ss_cold through the gate path stopped on a sampler output between the rails. The samples were read 1.9 ns after the CLKF edge, as when SCLK came from a source, but through the gate the samplers are clocked 0.91 ns after the edge at ss_cold and settle up to 1.5 ns later. Each sample is now read where the pixel's capture register takes it, at the next edge's capture, 0.3 ns before the samplers are clocked again. The same margin is thin in the pixel itself (`signoff/pending`, capture_settle_ss_cold).

**Logic bench counted the sampler clock to e2.** With the two-stage capture, SCLK runs from the STOP to e3, and the logic bench on the timed model read 865 failures, every one of them its count of SCLK pulses from the STOP to the capture (three or four against two or three). The count now ends at e3 or at the frame's last edge, whichever comes first, because a frame that ends at e2 closes its count there, and the bench reads 0 failures.

**finelin through the clock gate too dear for the sign-off run.** Through the pixel's gate path each finelin run took 1408 s at tt against 969 s from a clock source, on a machine that ran the trim bench in 465 s against 174 s on the machine of commit 67f4280. 27 such runs would take the sign-off run past CI's 120 minutes on eight cores, so finelin keeps its clock source in the sign-off and the gate path waits on branch `sclk` for a cheaper sweep.
