Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. Each finding below was worked through on the plan and fixed there, and each is covered by a bench, a test or a run in this project. A run named here is a row of ``signoff run signoff/suwtof.toml`` unless it says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - DET came straight from the sense inverter and fell on detection, while the stop latch and the hold-off timer acted on DET rising, so the reset switch turned on during the avalanche and there was no dead time.
     - DETB (low on detection) drives the quench PMOS, a second inverter gives DET (high on detection), and RST is active high.
     - The aqc bench reads quench, reset and the hold-off from one photon's waveforms in sequence (rows quench and reset). The pixel bench's three frames.
   * - R2
     - serious
     - pixel_logic was budgeted at 250 uW, but 28 bank flip-flops at 250 MHz take 320 uW from the Liberty before data, so the pixel came to about 1.03 mW.
     - Latch banks, unclocked dummy samplers, the VBP mirror at 1:4. Total budget 845 uW.
     - Row power (pixel.power_mw at tt). The early run of pixel_logic alone on transistors, ``benches/logic_power.sp``.
   * - R3
     - serious
     - With 31 equal steps the span must lie between 45.0 and 46.5%. The plan sat at 45.0% with MOS capacitors that lose a quarter of their value at ss_cold.
     - Design centre 45.75% and 2.95%, fixed and switched load of one linear unit capacitor, thermometer TUNE, nonlinear parasitics under 5% of the mid-code load.
     - Rows trim_range and trim_step at every corner. The trim bench at ff_hot with 1.62 V, run outside CI.
   * - R4
     - minor
     - The time formula used the bin centre C + 0.5, but m taps passed put the STOP between C - 1 and C.
     - t = (C - 0.5) x 200 ps - L.
     - ``tests/test_pixel.py`` (calibration with a known stop time). Row model, where the timed model uses t = (TOF - 0.5) x 200 ps and matches the transistor codes within 1 LSB at every corner.
   * - R5
     - serious
     - RST ended when DET fell, leaving the anode near 0.4 V for the weak load, and at ss_cold with VHOLD = 0.9 V the ramp of about 3 mV/ns made a plain inverter slow to fire.
     - RST lasts a fixed 1 ns, a Schmitt trigger sits on the ramp, and the quench PMOS is held off while RST is high.
     - Row reset at every corner with VHOLD at both ends (aqc bench). Row holdoff_long.
   * - R6
     - serious
     - After a hit, the samplers held ones, and at the next frame Q[1] was high when ARM rose, so every frame after a hit frame captured m = 10 at the first edge.
     - Only samples taken at least one SCLK edge after ARM count, and SCLK runs while the frame is off so the samplers flush.
     - The pixel bench, whose second calibration frame and measurement frame each follow a hit frame. The RTL test of consecutive hit frames in ``tests/rtl``.
   * - R7
     - serious
     - At ff with CLKC 150 ps early, the bank that changes at e2 changed before the capture's hold time, so the capture took the next state.
     - The decode takes the later bank from PH and never depends on the racing bank, which only feeds ERR. The first transistor run still captured the racing bank after its change, so both banks now also freeze through their clock gates from the capture decision to the end of the frame, and the racing bank holds still while it is captured.
     - The RTL test of both CLKC phases and of CLKC 50 ps early, with ERR checked on every frame (``tests/rtl/pixel_tb.sv``). The pixel bench at every corner. Row flow_hold, whose constraints give CLKC its 150 ps either side of CLKF. The pixel bench at ff_hot with CLKC 150 ps early and late (``make clkc-skew``, ``doc/crossings.md``). The logic bench on the timed model with CLKC 150 ps early and late.
   * - R8
     - serious
     - Neither logic block had a reset, so the captured registers, READY, TOF and ERR stayed unknown.
     - RST_N on both blocks, asserted asynchronously and released on the clock, and START on tof_decode.
     - The RTL reset test in ``tests/rtl`` and row logic_reset (logic.reset_unknowns in Icarus).
   * - R9
     - minor
     - The CPU budget counted one configuration and guessed the finelin and pixel run times.
     - Every configuration counted, one short row on each drawn block, and the first cut times one finelin sweep and one pixel frame.
     - The CPU times in ``README.md``, measured at tt.
   * - R10
     - minor
     - The latency spread over the corners is near 0.4 ns, not under 0.2 ns.
     - L is chosen at each corner by calibration.
     - Row stop at every corner (pixel bench).

Second review
-------------

A second reading of the plan and the specification gave three more cases. Each was checked against the project as built.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - Slope and DNL would be judged only on the schematic line, since the drawn unit is one slice and the assembled line, samplers, bias and SCLK spine are never extracted together. A wiring error that makes one stage 0.6 LSB long would pass.
     - The whole fine TDC, with samplers, bias and spine, is to be drawn as one analog configuration, with fine_slope and fine_dnl held on its extracted netlist at every corner, DNL with mismatch, and its CPU time budgeted.
     - ``layout/fine_tdc.py`` draws the fine TDC whole, and ``signoff/suwtof.toml`` lists it as a drawn cell whose merged extracted netlist (``make extracted``) the trim, finelin and pixel benches simulate at every corner, fine_dnl with its mismatch samples. The figures that miss are in ``signoff/pending``.
   * - S2
     - serious
     - One line fitted across the coarse boundary hides most of a stage delay error, because the clock fixes the spacing of the boundaries. Stages 5.3% short read about 1.2% on the full fit while the boundary bin passes DNL.
     - The finelin bench also fits the ten transitions within one coarse step against 200 ps and reports the larger of the two slope errors.
     - ``benches/finelin.py`` and its tests in ``tests/test_linearity.py``, with a sweep of short stages as a known answer.
   * - S3
     - serious
     - The pixel bench uses pixel_logic as synthesised, with no clock tree, hold cells or routed wire loads, so power and the SCLK to capture skew are not those of the routed logic. Hold cells on 28 bank bits could add about 70 uW.
     - The pixel bench is to use the flow's routed netlist once the flow exists, and the hold cells are added to the power budget.
     - Not built yet, listed in ``signoff/pending`` (routed_logic_in_pixel).

Review of the first cut
-----------------------

The whole pixel was run on transistors at tt and its project read against the plan, and seven more cases came out. Each was checked against the project's own figures before the design was changed.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - serious
     - The trim steps were unequal, the largest 1.024 times the mean at tt and 1.036 at ff_hot, so the range and step rows could not both pass at ff_hot.
     - Largest step at most 1.01 times the mean and the span between 45.0 and 46.0% at every corner.
     - The trim bench prints step_ratio (attempt 3 in ``doc/failures.md``). Rows trim_range and trim_step, still unmet (``signoff/pending``).
   * - T2
     - serious
     - The mid-span stage delay spread 2.73 times between ss_cold and ff_hot, more than the trim's own 2.64, so no code reached a 2.0 ns line at ff_hot.
     - Bias and stage redesigned together for a spread of at most 2.4 times.
     - The trim bench prints stage_mid_ps at every corner and at the crossings (``make crossings``), and the finelin trim search reaches a 2.0 ns line in every run at ff_hot. Row fine_dnl, met at every corner with its mismatch samples in the ``.ci/run`` of commit afa7f6a.
   * - T3
     - serious
     - OUTB's wiring was estimated at 1 fF while the range at tt had about 1 fF of margin.
     - One slice drawn and extracted first, its wiring used before the span was centred, and the trim range held on the extracted fine TDC alone.
     - ``signoff run signoff/fine_tdc.toml`` (row trim_range on the extracted fine TDC alone at every corner, with DRC, LVS and extraction), and the trim rows of ``signoff/suwtof.toml`` on the same netlist. The span was not re-centred (``doc/failures.md``, attempt 3), and trim_range misses at ff_hot (``signoff/pending``).
   * - T4
     - minor
     - The APD bench model clamped the anode low for its first 10 ps, so no bench showed how the bistable AQC powers up.
     - A start-up bench ramps the supply with the APD biased and no clamp.
     - Row startup (``benches/startup.sp``), met at tt, ss_cold and ff_hot in ``signoff sim`` runs.
   * - T5
     - serious
     - The sign-off run took about 2.95 CPU hours before the model, logic, flow, layout and faults were added.
     - Shorter finelin frames, shorter pixel frames and a deliberate maximum time step, each checked against the codes it gives.
     - The pixel bench runs at a 50 ps maximum step with 22 ns calibration frames and 8 ns frame-off time, with the same codes at tt. finelin stops SCLK after the capture edge and ends each frame two periods later (8 or 10 ns), with the same codes at tt. The extracted fine TDC is simulated with its couplings under 0.05 fF moved to ground (``layout/ground_couplings.py``), which moved one finelin transition by one stop at tt. The CPU table and the CI time are in ``README.md``, and the open CPU figure in ``signoff/pending`` (cpu_budget).
   * - T6
     - minor
     - The RTL testbenches carried planted bugs as ``ifdef`` switches in project code.
     - Each planted bug becomes a patch applied to a copy of the RTL.
     - ``tests/test_rtl.py`` applies each planted bug in ``tests/faults/`` (decode_coarse_step, capture_unqualified, hit_without_reset) to a copy of the RTL and its testbenches and expects the bench to fail. The planted logic fault of the sign-off (decode_tap_count_short) is caught by the logic bench in the ``.ci/run`` of commit 3764961.
   * - T7
     - minor
     - The hold-off is exponential in VHOLD, and nothing told a user which VHOLD gives 5 ns at a given corner.
     - The datasheet gives the hold-off against VHOLD at the three corners, with the VHOLD for 3.5 ns and 5 ns at each.
     - Not built yet (``signoff/pending``, holdoff_sweep).

Review of the drawn core
------------------------

The project was read against the plan after the fine TDC was drawn and judged extracted, a clean-clone ``.ci/run`` was run, and the armed pixel was simulated at tt with its supplies split. Six more cases came out.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - U1
     - serious
     - The pixel drew 1.080 mW at tt on the drawn core, because the ten samplers, their spine and clock buffer ran at 500 MHz through the whole armed frame.
     - SCLK runs while the frame is off and from the STOP to the capture, and stops while the frame is armed and waiting. pixel_logic takes STOP and gates SCLK through a kit clock gate.
     - Row power at tt, with the pixel bench printing the front end, the fine TDC and pixel_logic beside the total. ``signoff sim signoff/suwtof.toml pixel --corner tt`` on commit 8c2b574 gave 0.656 mW with the kit cells taken without junction areas, and the row failed once they were extracted (U7). On commit b9e4bee, with them extracted, it gives 0.788 mW (front end under 0.1 uW, fine TDC 0.042 mW, pixel_logic 0.745 mW on the synthesised netlist). The routed pixel_logic is not in the pixel bench yet (``signoff/pending``, routed_logic_in_pixel).
   * - U2
     - serious
     - A latch clock gate whose enable lands in its setup window can release a late pulse anywhere in the 1 ns high phase, which would sample tap 1 high one edge early or leave a sampler between the rails.
     - ``circuit/stop_delay.sp`` delays the STOP's rising edge ahead of the line by more than the enable path, the setup window, the whole high phase, the gate and the spine, sized at ff_hot, and passes the falling edge at once so the line still clears.
     - ``make sclk-gate`` steps the STOP through the gate's setup window in 1 ps steps at ss_cold on the extracted fine TDC, and every late or narrow pulse found tap 1 low (``doc/crossings.md``). The model bench takes twenty photons through the same gate cells, stop_delay and the extracted fine TDC at every corner. finelin through the gate path is not in the sign-off, because it made each finelin run about 45% dearer (``signoff/pending``, finelin_gate_path).
   * - U3
     - serious
     - Both trim rows hold only for a fixed load of 18.17 to 18.94 units of the step, and load that is not MIM moves that figure by about 0.3 of itself over the corners. About 14 of the third attempt's 17.7 units were not MIM.
     - Everything that is not MIM kept to about 2 units at every corner, or made to cancel through the bias over the sign-off corners, tested first on a short drawn chain.
     - Not built yet: the fourth trim attempt (``signoff/pending``, trim rows).
   * - U4
     - serious
     - Reaching 200 ps with two codes to spare at each end needs a mid-span spread of at most 2.31 between ss_cold and ff_hot, and a load mostly of MIM widens the spread.
     - Spread target 2.3, with a ramp current that follows the MIM corner or a bias whose current and threshold spread at most about 1.78 times.
     - Not built yet: the fourth trim attempt. The trim bench prints stage_mid_ps and code_200ps at every corner.
   * - U5
     - serious
     - With the model, the flow, the model fault and the routed logic added, the sign-off run would pass 4.3 CPU hours, while two cores give 4.0 in 120 minutes.
     - Each addition measured before it lands, finelin made cheaper, the whole run held to 3.3 CPU hours, and a clean-clone ``.ci/run`` held to two cores recorded.
     - The CPU table in ``README.md``. The whole run is not yet within 3.3 CPU hours and the two-core ``.ci/run`` is not recorded (``signoff/pending``, cpu_budget).
   * - U6
     - minor
     - STOP was missing from pixel_logic's ports, and with SCLK stopped while armed only the flush while the frame is off keeps stale samples out.
     - STOP is a port of pixel_logic. The flush keeps the samplers at zero until the STOP starts the clock.
     - pixel_logic's STOP port, wired in ``circuit/pixel.sp``. The pixel bench, whose later frames each follow a hit. The RTL test in ``tests/rtl/pixel_tb.sv`` and the logic bench's held-samples case, which check that every frame after a hit decodes.
   * - U7
     - serious
     - With the kit cells extracted, the armed pixel drew 1.101 mW at tt.
     - Idle capture gates, their delay buffers and the PH sample stop while the frame waits.
     - Row power at tt, every kit cell extracted: 0.781 mW in the ``.ci/run`` of commit afa7f6a.
   * - U8
     - serious
     - Fast transistors at 1.98 V and -40 C: no code reached 200 ps.
     - Bias resistor 1.22 times, one more fixed MIM unit.
     - ``make crossings``, trim at ff_cold_high_vdd; finelin there (``doc/crossings.md``).
