# Start-up of the transistor loop in ngspice

The first closed-loop runs (loop bench at tt, schematic) stopped with "timestep too small" while the divider woke up, always on a bipolar device of the divider or the bias (the follower of div_out's CML-to-CMOS converter most often). These changes let it run.

| change | reason |
|---|---|
| bias start-up pull-up 0.5/4 µm (was 0.3/20 µm) and kick device 4/0.5 µm | the bias core started 65 ns after the supply ramp, with the ring and divider half biased meanwhile; it now starts by about 40 ns |
| a 2.4 kΩ load on the unused side of the CML-to-CMOS gain stage | that transistor's collector sat on vdda, about 1.7 V above its emitter at 500 µA, which is the npn13G2's BVceo |
| 100 pA current tolerance (was 1 pA) | runs stopped on the tail of a CMOS-to-CML converter whose switch pair is briefly off; the same run went through with the wider tolerance |
| modulator released from reset at 90 ns | so that it writes its first words just after divided edges, once the ring runs |
| 5 ps largest step (was 7 ps) | with 7 ps the runs still stopped as the divider woke up; with 5 ps the start-up and the closed-loop part of the power run went through |

The behavioural development deck (`benches/dev/behavioural.spice`, swapped in cell by cell with the `--behavioural` option of `benches/loop.py`) did not close the loop either. With a behavioural divider the count came out two ring cycles short (see the note on co-simulation), and with the transistor divider it stopped at the same start-up events as the transistor deck. The behavioural detector, pump and oscillator are ideal XSPICE and B-source models, so they serve development only and never a signed-off bench.

A clamp from vdd_lv to the tail collector of the CMOS-to-CML converter was tried as well, because its two gate inverters break before they make and the tail saturates for one gate delay on every rising input. At the slow corner (1.14 V, 125 °C) the clamp's threshold rose above the tail collector's normal level, it took the tail current, and the divider stopped dividing (divider bench, schematic). The clamp was removed, and the break-before-make gate drive is still open.
