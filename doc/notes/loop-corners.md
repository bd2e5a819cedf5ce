# Closed loop at every corner

The loop bench runs in its two-run form at tt, slow and fast on the schematic (`signoff sim signoff/nundax.toml loop --corner C`), from each corner's presets in `tests/cases/loop_presets.toml`: band 26 and pump code 19 at tt, band 41 and code 22 at slow, band 12 and code 18 at fast for the present cells (band 29 and code 21, band 41 and code 23, band 15 and code 20 for the runs of the version before). The pump carries its 6.25 µA offset source, so the loop locks with the divided edge about 8 ns × 5 / (code + 1) ahead of the reference.

## Results

Loop bench, two-run form, on the present cells (the pump that keeps its gate lines on their references, the weighted bias cell, the ring with its bank estimate and the reordered TSPC cells) and the presets made for them, with each run placing its own reference and the settling run's ring edges read as clock events (`signoff sim signoff/nundax.toml loop --corner C`, schematic, the three corners run side by side with other runs on the machine):

| figure | tt | slow | fast |
|---|---|---|---|
| settle_locked, settle_us | 1, 2.50 µs | 1, 2.69 µs | 1, 2.24 µs |
| freq_error_ppm | −9.29 | −13.67 | −0.52 |
| phase_offset_ps (lock point, transistors) | −2019.0 | −1776.8 | −2202.5 |
| model_phase_offset_ps (lock point, model) | −2023.1 | −1787.5 | −2172.8 |
| window_move_ps | 2.93 | 4.35 | 0.14 |
| step_error_pct | 5.34 | 8.35 | 4.13 |
| count_errors, settling and 2 × 23 divisions | 0, 0 | 0, 0 | 0, 0 |
| initial error of the lock and late runs | −2009.0, −1708.9 ps | −1817.3, −1517.2 ps | −2155.5, −1855.3 ps |
| correction_net_pulse_ps (0.3 ns over ten cycles is 3000) | 2774.6 | 2829.8 | 2691.2 |
| correction_c1_mv | 0.679 | 0.546 | 0.920 |
| lock_c1_move_mv, the lock run's large capacitor over its ten cycles | −0.414 | +1.491 | −1.945 |
| correction_sign_ok | 1 | 1 | 1 |
| mean_modulus (N = 22.4) | 22.31 | 22.29 | 22.26 |
| dj_pp_ps, ten transistor cycles | 29.67 | 124.81 | 64.77 |
| model_dj_pp_ps, the model's last ten cycles | 5.08 | 3.68 | 6.71 |
| locked | 1 | 1 | 1 |
| cpu_minutes | 54.24 | 54.75 | 60.93 |

Every program-bit edge of the co-simulated logic arrived in every run. The settling run took 801 s of CPU at tt, against 1748 s in the sign-off run of the version before, which still had the first passes and the ring's analog copy. The ten transistor cycles give 29.7 to 124.8 ps of peak-to-peak time-interval error against the model's 3.7 to 6.7 ps, so the stretch row `deterministic_jitter_transistors` is missed at slow and fast. Its cause has not been traced. The lock run's large capacitor moves by 0.4 to 1.9 mV over its ten cycles, which on the ring's gain is a frequency ramp of the order of 100 ppm, so these ten cycles do not yet start in a settled state, but no run has tested that.

### Runs of the version before

Loop bench, two-run form, tt and slow, schematic, with the pump whose DAC gate lines stay on their references (the design note "Pump enable transient"), the reference, enable and preset placed from a first pass, the settling run's divider as an XSPICE state machine and the detector's curve fitted at the run's pump code with vctrl on the loop filter (`signoff sim signoff/nundax.toml loop --corner C --out build/sim/loop-tt-2` and `build/sim/loop-slow`). The column "held deck" is the run before the detector deck's change, with vctrl held by a source (`build/sim/loop-tt`).

| figure | tt | slow | tt, held deck |
|---|---|---|---|
| settle_locked, settle_us | 1, 2.50 µs | 1, 2.62 µs | 1, 2.50 µs |
| freq_error_ppm | −6.28 | −14.17 | −6.28 |
| phase_offset_ps (lock point, transistors) | −1858.9 | −1784.2 | −1858.9 |
| model_phase_offset_ps (lock point, model) | −1830.5 | −1728.1 | −1718.8 |
| window_move_ps | 1.52 | 3.53 | 1.52 |
| step_initial_error_ps | 2178.1 | 2106.0 | 2178.1 |
| step_error_pct | 5.72 | 6.33 | 8.25 |
| count_errors, settling and 2 × 22 or 23 divisions | 0, 0 | 0, 0 | 0, 0 |
| initial error of the lock and late runs | −1844.3, −1544.2 ps | −1825.7, −1525.7 ps | −1844.3, −1544.2 ps |
| correction_net_pulse_ps (0.3 ns over ten cycles is 3000) | 2769.7 | 2799.7 | 2769.7 |
| correction_c1_mv | 0.744 | 0.657 | 0.744 |
| correction_sign_ok | 1 | 1 | 1 |
| mean_modulus (N = 22.4) | 22.30 | 22.28 | 22.30 |
| dj_pp_ps, ten transistor cycles | 5.29 | 18.58 | 5.29 |
| model_dj_pp_ps, the model's last ten cycles | 5.01 | 3.86 | 5.20 |
| locked | 1 | 1 | 1 |
| cpu_minutes | 82.5 | 76.8 | 85.8 |

Every program-bit edge of the co-simulated logic arrived in every pass (564 edges in the settling run, 9 or 10 in each first pass and 19 or 20 in each transistor run). Only the model's detector curve differs between the two tt runs, so every transistor figure is the same. The CPU times include the two first passes (the transistor deck's 200 ns first pass costs about an eighth of the bench) and were taken with other runs sharing the machine. The tt run took 65 minutes of wall time and the slow run 57. At slow the ten transistor cycles give 18.6 ps against the model's 3.9 ps, still within the stretch row's 30 ps. The fast corner has not been run with this cell and bench.

### Earlier results

With the pump before the gate-line change and the reference made by the co-simulated logic (loop bench, two-run form, schematic, settling run closed for 3.5 µs):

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

The lock point was first reported about 2 ns late at every corner, which was a fault of the measurement (the design note "Loop lock point 2 ns late"). Measured about the modulator's mean phase, it lies where the offset source puts it: at tt the settling run locks at −1858.9 ps against −1.82 ns from the offset's five units over code 21's 22, and the refspur bench's charge null lay at −1862 ps with the earlier pump.

## Pump enable transient

With the earlier pump the transistor loop first moved the wrong way after cp_en rose. In the settling run at tt vctrl fell from 1.218 V to 1.176 V within 90 ns of cp_en while the large capacitor stayed at 1.204 V, although the up pulses were the longer, and the divided edge ran about 0.3 ns later for the first 30 cycles before it turned. While the pump was disabled its DAC gate lines were cut from their reference diodes and pulled to the rails, and they took about 400 ns to recover after cp_en (the design note "Pump enable transient"). The model's pump has no such transient, so `step_error_pct` was 67.8 to 82.6% (table below), and the ten transistor cycles, which start right after cp_en, gave a dj_pp_ps of 210 to 320 ps.

The pump now keeps its gate lines on their references and switches its legs with cp_en. Because the lines carry their mirrors from power-up, where the pump's own 20 µA reference slews `pgate_ref` for about 400 ns, the loop bench holds `pgate_ref`, `pcasc` and `ngate_ref` at their operating point until 120 ns in both decks. Without the hold `pgate_ref` was at 2.08 V against its operating point of 1.68 V at 190 ns, when the loop closes (settling run's first pass, tt, schematic).

The present bench with the earlier pump gave the same picture (loop bench, two-run form, tt, schematic, settling run only): settle_locked 1 at a lock point of −1860.4 ps, and `step_error_pct` 69.3% against the model's run with the detector curve at code 21 and vctrl held.

## Large capacitor at the start

The first settling runs with the new presets started the filter's capacitors at the preset vctrl by `.ic` alone. By the time the loop closed the large capacitor had lost about 25 mV (1.179 V against 1.204 V at tt), because the preset driver pulled vctrl low while the supplies ramped and R1 carried that to the capacitor. The loop then closed about 3000 ppm slow. A bench switch (`sc1hold`, 100 Ω) now holds the large capacitor at the start point until the pump is enabled. The loop model holds its large capacitor in the same way.

## Model agreement

`step_error_pct` is the largest gap between the settling run's corrected errors and the loop model's, in means over blocks of eight reference cycles, as a share of the settling run's initial error from its lock point. The model takes every block's fit at the corner and the settling run's own tuning line as its ring.

With the earlier pump and the reference made by the co-simulated logic (same runs as the earlier results):

| figure | tt | slow | fast |
|---|---|---|---|
| step_initial_error_ps | 2388.1 | 2332.4 | 2454.5 |
| lock point, transistors (ps) | −1862.6 | −1796.7 | −1932.8 |
| lock point, model (ps) | −1490.5 | −1276.7 | −1600.4 |
| step_error_pct | 76.5 | 82.6 | 67.8 |

The model's lock point follows from its detector curve, which `benches/model_fit.py` measures in a deck of the bias cell, detector and pump. The curve used to be taken at code 39 and scaled to the run's code. It is now taken at the run's pump code (`model_fit.fit(..., detector_code=...)`, code 21 at tt), which the model bench leaves at 39.

An earlier fit at code 21 had moved the model's lock point the wrong way (−1328 ps against the scaled curve's −1508 ps and the transistors' −1893 ps, tt, earlier pump). The cause was the earlier pump's enable transient inside the detector deck, not the code. The deck raises cp_en 1 ns in and measures its points between 200 and 520 ns, while the gate lines were still recovering, and its first point is the one at −2 ns. Below zero the curve therefore rose at 32.2 fC/ns against the pump's 27.5 µA, and it crossed zero at −1.24 ns. The table gives the zero crossing of the net charge a cycle with the offset source included, which is where the model locks (detector deck, code 21, tt, schematic):

| detector deck | earlier pump | present pump |
|---|---|---|
| vctrl held at 1.2 V | −1.243 ns | −1.715 ns |
| vctrl on the loop filter | −1.167 ns | −1.760 ns |
| vctrl on the loop filter, reference ramp ending at its time | | −1.826 ns |

With the present pump, two smaller offsets remained. A held vctrl gives the pump's dump amplifier no ripple to follow, while in the loop each down pulse steps C2 by about 20 mV; with vctrl on the loop filter the zero moved 45 ps further from zero. And the deck's reference ramp started at its nominal time while each divided ramp ended at its own, so each point stood 60 ps later on the error axis than the error the detector saw. The detector deck now puts vctrl on the loop filter, with the pump's charge read by a 0 V source at its output and the filter's mean held at v_mid through 1 MΩ only, and lets both ramps end at their nominal times. The model's lock point then moved from −1718.8 ps (run `build/sim/loop-tt`) to −1830.5 ps (run `build/sim/loop-tt-2`), against the transistors' −1858.9 ps, and `step_error_pct` from 8.25 to 5.72%. The same deck serves the model bench at code 39, whose figures were not run again with it.
