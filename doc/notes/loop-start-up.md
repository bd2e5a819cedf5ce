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

A clamp from vdd_lv to the tail collector of the CMOS-to-CML converter was tried first. At the slow corner (1.14 V, 125 °C) the clamp's threshold rose above the tail collector's normal level, it took the tail current, and the divider stopped dividing (divider bench, schematic). The clamp was removed.

## Switch drive of the CMOS-to-CML converter

The converter's two switches share the tail's collector, which sits near 0.35 V at tt, so a switch conducts only in the top part of its gate's swing. With the two gate inverters in series, the old gate fell before the new one had risen on every rising input, and the tail saturated with its collector at 36 mV (cell testbench, 200 Ω source). A loop run with 5 ps steps stopped there at 240.6 ns, on the tail of the p0 converter.

Each switch gate is now a NAND of the input (or its inverse) and the other gate. A gate can only fall once the other gate has risen, and its weak series pull-down lets it fall late, so the two switches overlap on both edges. On the cell testbench the tail collector stays above 0.27 V, and the converter's delay grows from 100 to 148 ps on a rising input and from 88 to 118 ps on a falling one. The divider bench at tt is unchanged apart from the supply currents:

| figure | before | after |
|---|---|---|
| modulus_16, modulus_31 | 16.0002, 30.9996 | 16.0002, 30.9996 |
| modulus_22, modulus_23 | 22.0001, 22.9996 | 22.0001, 22.9996 |
| modulus_16_4ghz, modulus_31_4ghz | 16.0004, 30.9992 | 16.0004, 30.9992 |
| sequence_errors, top_sequence_errors | 0, 0 | 0, 0 |
| min_high_ns, min_low_ns | 3.0448, 1.9552 | 3.0449, 1.9551 |
| top_min_high_ns, top_min_low_ns | 2.3433, 1.2362 | 2.3434, 1.2361 |
| delay_ps, delay_variation_ps | 231.16, 0.161 | 231.12, 0.160 |
| p_latest_change_ns | 0.8958 | 0.8958 |
| supply_vdda_ma | 11.210 | 11.242 |
| supply_vdd_lv_ma | 0.1890 | 0.1978 |

## The 7 ps step

With a largest step of 7.14 ps the loop deck still stops as the divider wakes up, with "timestep too small" on the follower of div_out's CML-to-CMOS converter. The same stop can be seen in a small deck of the bias cell, the oscillator with its buffers, the divider and the detector as a load, with the ring kicked at 45 ns as in the loop deck. It stops at 63.4 ns after about one CPU minute.

The named device is not the cause. When you trap invalid floating-point operations, the first one is a square root of a negative number inside ngspice's VBIC evaluation (the base charge term). By then the Newton iterate has already run away, and the next solve returns NaN on every node. The instance that ngspice names need not be where the runaway began. With a tiny distinct temperature offset on each bipolar device, so that the failing instance can be read from the stack, one run pointed at the clock transistor of the mod-output latch in a CML divider cell instead.

| variant of the small deck | result |
|---|---|
| as the loop deck (trap, KLU, reltol 3e-3) | stops at 63.4 ns |
| converter without the hold latch | stops at 64.8 ns |
| NAND switch drive in the CMOS-to-CML converters | stops at 79.6 ns |
| 60 µA standing current in the follower's base node | stops at 81.3 ns |
| sparse solver, default reltol | stops at 86.6 ns |
| gear integration | stops at 142.4 ns |
| NAND drive and 2 fF on the emitter-coupled nodes of the CML divider cells | stops at 141.3 ns |

The whole loop deck with the NAND switch drive and a 7.2 ps step stops at 86.9 ns (it stopped at 63.4 ns before). So the stop moves with every change but does not go away, and neither the hold latch nor the converter's switch drive causes it. The 5 ps step stays until the runaway is found. The emitter-coupled nodes of the CML latches, which carry no wire load and float while their clock transistor is off, are one place to look.
