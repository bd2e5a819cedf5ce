# Ring frequency and the load on vbn

The first closed-loop runs with the presets of the `presets` bench started with the ring 1.2 to 1.5% fast (tt), although the presets had put band 36 at 2.800 GHz at the chosen control voltage. A run of the ring with the bias cell alone and one with the divider added, both from power-up, showed the cause: with the divider in place, band 36 at 1.1846 V ran at 2.8396 GHz instead of 2.7999 GHz.

The divider's CML tails hang on the same vbn line as the twelve phase buffers. Their base current moves vbn, the buffers' tail current follows it, and with it the load that the buffers' input pairs put on the ring taps. A stand-in of 44 unit tails on vbn moved the frequency the other way by 6%, because the stand-in's collectors sat on vdda while the divider's tails are partly saturated, so no simple stand-in serves.

Fix: the `presets` bench simulates every point that sets the loop's start (band search's last choice, the calibration points and the lock point) with the divider in place, from power-up as the loop bench does. Its quick successive approximation still runs on the ring and bias alone, because it only has to land within one band of the answer. The ring's frequency settles within 30 ppm only about 160 ns after power-up (band 35, tt, with the divider), so the first point is read from 160 ns on.

The ring bench keeps its ideal 250 µA vbn source, so its tuning curves differ from the loop's ring by this much. Making the buffers' load on the taps independent of vbn is left to the ring's rework (R10).

## Floating bank plates

Later runs point at another cause for most of the shift. The operating point put the bottom plates of the bank's switched-off MIMs at 0 V, while a power-up left them at 1.65 to 2.26 V, and the ring from the operating point ran up to 2.37% slower than from power-up (ring_start bench, tt, extracted ring, design note "Ring band sweep"). A power-up run of the ring with an ideal current source in place of the divider on vbn ran at 2.8017 GHz, against 2.7999 GHz with the divider (noise bench's hand runs, tt, extracted ring), so the divider's own load moves the ring by about 0.06%. Every plate now has a pull-up to vdda while its bit is off (design note "Off bank plates of the ring"), and the ring bench and the presets bench see the same plates.
