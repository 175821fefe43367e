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

**Slow DET to STOP.** The stop latch took 0.176 ns at tt. The NOR pull-ups were widened to 4 um and the slave pass NMOS to 1.5 um, giving 0.148 ns.
