# Closed loop at every corner

The loop bench runs in its two-run form at tt, slow and fast on the schematic (`signoff sim signoff/nundax.toml loop --corner C`), from each corner's presets in `tests/cases/loop_presets.toml`: band 29 and pump code 21 at tt, band 41 and code 23 at slow, band 15 and code 20 at fast. The pump carries its 6.25 µA offset source, so the loop locks with the divided edge about 8 ns × 5 / (code + 1) ahead of the reference.

## Results

Loop bench, two-run form, schematic, settling run closed for 3.5 µs:

| figure | tt | slow | fast |
|---|---|---|---|
| settle_locked, settle_us | 1, 2.76 µs | 1, 2.95 µs | 1, 2.30 µs |
| freq_error_ppm | −17.1 | −29.3 | +0.5 |
| phase_offset_ps (lock point) | −1862.6 | −1796.7 | −1932.8 |
| window_move_ps | 5.1 | 8.0 | 0.7 |
| count_errors, settling and 3 × 22 or 23 divisions | 0, 0 | 0, 0 | 0, 0 |
| initial error of the lock run | −1892.4 ps | −1862.5 ps | −1919.0 ps |
| correction_net_pulse_ps (0.6 ns over ten cycles is 6000) | 5864.6 | 5941.0 | 5858.0 |
| correction_c1_mv | 0.804 | 0.494 | 1.078 |
| correction_sign_ok | 1 | 1 | 1 |
| mean_modulus (N = 22.4) | 22.300 | 22.321 | 22.290 |
| dj_pp_ps, ten transistor cycles | 236.3 | 213.6 | 320.9 |
| locked | 1 | 1 | 1 |
| cpu_minutes | 62.0 | 60.2 | 83.1 |

The CPU times were taken with other runs sharing the machine. The whole sign-off run in CI gave the same figures at every corner, with 64.3, 62.8 and 80.2 minutes of CPU. The step response of the loop model (`step_error_pct`) is compared over the settling run, see below.

## Failure at the fast corner

The first measurement of the fast run printed `locked = 0`, because 122 of the settling run's divisions had a count of ring edges other than their word, in pairs of one too many and one too few. The counts were wrong, not the divisions. In the settling run the divided edge follows the ring edge that ends its division by about 351 ps, which at 2.8 GHz is almost exactly one ring period, so each divided edge lands on a ring edge. With 50 ps steps the sampled order of the two edges then decides which division that ring edge is counted in.

The count now shifts every window so that its ends fall midway between ring edges, using the mean phase of the divided edges against the ring (`division_count_errors` in the loop measurements). The tests place divided edges at 0, 14, 50 and 98% of a ring period after a ring edge with ±3% of jitter, and check that one wrong word and a wrong lag are still found.

## Lock point

The lock point was first reported about 2 ns late at every corner, which was a fault of the measurement (the design note "Loop lock point 2 ns late"). Measured about the modulator's mean phase, it now lies where the offset source puts it: at tt the settling run locks at −1862.6 ps against −1.82 ns from the offset's five units over code 21's 22, and the refspur bench's charge null lies at −1862 ps.

## Pump enable transient

After the pump is enabled the transistor loop first moves the wrong way. In the settling run at tt, with the large capacitor held at its start point until then, vctrl fell from 1.218 V to 1.176 V within 90 ns of cp_en while the large capacitor stayed at 1.204 V, although the up pulses were the longer (1.49 ns against 0.68 ns in the first cycle) and the offset source pushes up. The divided edge therefore ran about 0.3 ns later for the first 30 cycles before it turned. The loop model, whose pump has no such transient, turns at once.

While the pump is disabled, its DAC gate lines are cut from their reference diodes and pulled to the rails (MND1 to MND3 and MPU1 to MPU3), and each line carries about 3 pF. A deck of the detector and pump alone confirms this as the cause. With vctrl held at 1.2 V, every divided edge at zero phase error and code 21, the net charge a cycle after enable was −12.5 fC at the second cycle and −22.8 fC at the fifth, and it reached its settled +47.5 fC only after about 60 cycles, while `pgate_ref` recovered from a 0.37 V step (detector deck of the model fit with its errors set to zero, tt, schematic). The transient also sets the settling run's length. With 2.5 µs closed the slow corner was still 145 ppm off at the end, because the recovery follows R1 C1 (0.8 µs).

A fix was simulated: the gate lines stay on `ngate_ref` and `pgate_ref` at all times, each code bit is ANDed with cp_en ahead of its level shifter, and the unit legs and the offset source take cp_en on their switches. The same deck then gives +48.4 fC at the second cycle and +47.0 fC at the fifth, and the cp bench's turn-on times (78.5 and 44.7 ps), offset (6.256 µA) and leakage with cp_en low (0.021 and 0.004 nA) hold (cp bench, tt, schematic). Because the lines now carry their gates from power-up, where the pump's own 20 µA reference slews `pgate_ref` for about 400 ns, the loop bench then held `pgate_ref`, `pcasc` and `ngate_ref` at their operating point until 120 ns in both decks. The loop bench with that cell and hold printed (loop bench, two-run form, schematic, one run at each corner):

| figure | tt | slow | fast |
|---|---|---|---|
| step_error_pct | 6.86 | 7.41 | 5.41 |
| lock point, transistors and model (ps) | −1734.4, −1785.8 | −1679.9, −1703.8 | −1931.6, −1842.2 |
| dj_pp_ps, ten transistor cycles | 8.6 | 25.9 | 78.0 |
| settle_locked | 0 | 0 | 1 |

The settling run at tt and slow lost one reference edge near its end (at 3522.6 ns at tt and 3546.9 ns at slow). The co-simulated logic went on counting its cycles, but ref_in showed no rise, the detector gave a down pulse of about 8 ns, and the last 64 cycles no longer passed the lock test (−367 and −452 ppm). The settling runs of the results above lost one edge each as well, at 491.9 ns at tt and 2284.3 ns at slow, early enough to settle again, and the fast runs lost none. Its likely cause, in the co-simulation's output events, is not confirmed yet (the design note "Lost reference edge in the settling run"), so the pump fix is not in the cell, and the row pump-enable-transient stays open with it.

The same transient falls in the ten cycles of each transistor run, which start at the lock point right after the pump is enabled, so their dj_pp_ps of 210 to 320 ps is that of the transient, not of the locked loop.

## Large capacitor at the start

The first settling runs with the new presets started the filter's capacitors at the preset vctrl by `.ic` alone. By the time the loop closed the large capacitor had lost about 25 mV (1.179 V against 1.204 V at tt), because the preset driver pulled vctrl low while the supplies ramped and R1 carried that to the capacitor. The loop then closed about 3000 ppm slow. A bench switch (`sc1hold`, 100 Ω) now holds the large capacitor at the start point until the pump is enabled. The loop model holds its large capacitor in the same way.

## Model agreement

`step_error_pct` is the largest gap between the settling run's corrected errors and the loop model's, in means over blocks of eight reference cycles, as a share of the settling run's initial error from its lock point. The model takes every block's fit at the corner and the settling run's own tuning line as its ring.

| figure | tt | slow | fast |
|---|---|---|---|
| step_initial_error_ps | 2388.1 | 2332.4 | 2454.5 |
| lock point, transistors (ps) | −1862.6 | −1796.7 | −1932.8 |
| lock point, model (ps) | −1490.5 | −1276.7 | −1600.4 |
| step_error_pct | 76.5 | 82.6 | 67.8 |

Two causes stand out. The enable transient above is missing from the model, and the model locks about 0.4 ns nearer zero than the transistors. The model's detector curve is measured at code 39 and scaled to the pump's code, and its slope below zero at code 39 is about 10% above the pump's current. A fit at the run's own code 21 (tt, settling run of 2.5 µs) put the model's lock point at −1328 ps, further from the transistors' −1893 ps than the scaled curve's −1508 ps in the same run, so the detector deck itself, with vctrl held, gives more charge per nanosecond at low codes than the loop sees. Neither cause is fixed, and the row stays in `signoff/pending` after this first attempt.
