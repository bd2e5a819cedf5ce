# Closed loop at the slow and fast corners

The loop bench ran in its two-run form at the slow and fast corners on the schematic (`signoff sim signoff/nundax.toml loop --corner slow`, and `--corner fast`), from each corner's presets (band 54 and pump code 32 at slow, band 16 and code 26 at fast).

| figure | tt | slow | fast |
|---|---|---|---|
| settle_locked, settle_us | 1, 1.28 µs | 1, 1.28 µs | 1, 1.41 µs |
| freq_error_ppm | 1.66 | −4.15 | −0.66 |
| phase_offset_ps | 1982.7 | 1923.8 | 2051.7 |
| window_move_ps | 4.8 | 3.2 | 1.0 |
| initial error of the lock run | 1985.9 ps | 1857.4 ps | 2112.7 ps |
| count_errors over 3 × 23 divisions | 0 | 0 | 0 |
| correction_net_pulse_ps | 6004.7 | 6001.0 | 6022.1 |
| correction_c1_mv | 0.019 | 0.081 | 0.019 |
| correction_sign_ok | 1 | 1 | 1 |
| mean_modulus (N = 22.4) | 22.30 | 22.28 | 22.29 |
| dj_pp_ps, ten transistor cycles | 121.9 | 172.5 | 182.4 |
| locked | 1 | 1 | 1 |
| cpu_minutes | 95.2 | 44.7 | 58.5 |

The slow and fast figures come from the runs' own waveforms, measured again after the fix below. The CPU times of slow and fast were taken with other runs sharing the machine.

## Failure at the fast corner

The first measurement of the fast run printed `locked = 0`, because 122 of the settling run's divisions had a count of ring edges other than their word, in pairs of one too many and one too few. The counts were wrong, not the divisions. In the settling run the divided edge follows the ring edge that ends its division by about 351 ps, which at 2.8 GHz is almost exactly one ring period, so each divided edge lands on a ring edge. With 50 ps steps the sampled order of the two edges then decides which division that ring edge is counted in. At slow the same delay leaves 51 ps between them, and at tt it did not land close enough to matter.

The count now shifts every window so that its ends fall midway between ring edges, using the mean phase of the divided edges against the ring (`division_count_errors` in the loop measurements). The tests place divided edges at 0, 14, 50 and 98% of a ring period after a ring edge with ±3% of jitter, and check that one wrong word and a wrong lag are still found. With that count every division of all three corners matches its word.

## Open points

The lock point sits about 2 ns late at every corner, because of the pump's dump-node offset (see the design note "Pump dump-node offset"), and the ten transistor cycles carry 122 to 182 ps of deterministic jitter, which is over the stretch row's 30 ps. Both wait for the pump's rework.
