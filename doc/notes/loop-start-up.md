# Start-up of the transistor loop in ngspice

The first closed-loop runs stopped with "timestep too small" while the divider woke up, always on a bipolar device of the divider or the bias (the follower of div_out's CML-to-CMOS converter most often). Several causes were found and mended.

| failure | cause | fix |
|---|---|---|
| the bias core started 65 ns after the supply ramp | a 0.3/20 µm pull-up gave the start-up device about 1 µA | pull-up 0.5/4 µm and a 4/0.5 µm kick device, so the bias is up by 40 ns |
| the unused transistor of the converter's gain stage carried 500 µA at 1.7 V | its collector sat on vdda, at the npn13G2's BVceo | a matching 2.4 kΩ load on that side too |
| a divider tail whose switch pair is off carries almost no current, and Newton failed on it | the default 1 pA current tolerance | 100 pA current tolerance in the loop bench |
| the modulator changed the program word in the middle of the first divisions | it left reset before the divider ran | it leaves reset at 90 ns, after the ring is kicked |
| runs still stopped as the divider woke with 7 ps steps | trap follows the divider's first runt pulses only with shorter steps | 5 ps largest step |

The behavioural development deck (`benches/dev/behavioural.spice`, swapped in cell by cell with the `--behavioural` option of `benches/loop.py`) did not close the loop either. With a behavioural divider the count came out two ring cycles short (see the note on co-simulation), and with the transistor divider it stopped at the same start-up events as the transistor deck. The behavioural detector, pump and oscillator are ideal XSPICE and B-source models, so they serve development only and never a signed-off bench.

A clamp from vdd_lv to the tail collector of the CMOS-to-CML converter was tried as well, because its two gate inverters break before they make and the tail saturates for one gate delay on every rising input. At the slow corner (1.14 V, 125 °C) the clamp's threshold rose above the tail collector's normal level, it took the tail current, and the divider stopped dividing (divider bench, schematic). The clamp was removed, and the break-before-make gate drive is still open.
