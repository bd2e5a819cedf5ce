# Ring frequency and the load on vbn

The first closed-loop runs with the presets of the `presets` bench started with the ring 1.2 to 1.5% fast (tt), although the presets had put band 36 at 2.800 GHz at the chosen control voltage. A run of the ring with the bias cell alone and one with the divider added, both from power-up, showed the cause: with the divider in place, band 36 at 1.1846 V ran at 2.8396 GHz instead of 2.7999 GHz.

The divider's CML tails hang on the same vbn line as the twelve phase buffers. Their base current moves vbn, the buffers' tail current follows it, and with it the load that the buffers' input pairs put on the ring taps. A stand-in of 44 unit tails on vbn moved the frequency the other way by 6%, because the stand-in's collectors sat on vdda while the divider's tails are partly saturated, so no simple stand-in serves.

Fix: the `presets` bench simulates every point that sets the loop's start (band search's last choice, the calibration points and the lock point) with the divider in place, from power-up as the loop bench does. Its quick successive approximation still runs on the ring and bias alone, because it only has to land within one band of the answer. The ring's frequency settles within 30 ppm only about 160 ns after power-up (band 35, tt, with the divider), so the first point is read from 160 ns on.

The ring bench keeps its ideal 250 µA vbn source, so its tuning curves differ from the loop's ring by this much. Making the buffers' load on the taps independent of vbn is left to the ring's rework (R10).
