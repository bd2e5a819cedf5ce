# Model bench at three corners

The `model` bench fits its ring on the ring bench's deck, which holds the bias cell as the product does (design note "Ring band sweep"). The ring table therefore holds at the bias cell's ib_vtoi at every corner, and the parameter file's `ring_ib_vtoi` is the median of the currents that vtoi took over the sweep's 82 points. The ring model compares it with the bias fit's ib_vtoi and flags a difference of more than 5%.

Every Icarus run of the bench is read for failed assertions, `$error` and `$fatal`. Any one of them stops the bench with its messages, a non-zero exit and no figures. So does a start-up run of the logic that does not lock, and a C4 run whose steps cannot be judged. The C4 case (two 1% steps of N in one direction from the logic's own lock, the second moving the band) is therefore judged at every corner the bench runs.

## Figures

You run one corner with `signoff sim signoff/nundax.toml model --corner CORNER --out build/NAME`. The figures below come from such runs on this version, one corner at a time (model bench, extracted ring, every other cell from its schematic).

| figure | tt | slow | fast |
|---|---|---|---|
| bandwidth_mhz | 1.2746 | 1.2489 | 1.3242 |
| peaking_db | 1.306 | 1.144 | 1.490 |
| relock_us | 2.816 | 3.328 | 2.304 |
| relock_c4_first_us | 2.816 | 3.328 | 2.304 |
| relock_c4_second_us | 2.816 | 3.072 | 1.792 |
| relock_c4_lock_us | 65.568 | 65.568 | 65.568 |
| relock_c4_relocked | 1 | 1 | 1 |
| frac_spur_dbc | −47.11 | −53.18 | −44.78 |
| dj_pp_ps | 9.24 | 5.88 | 13.14 |
| band and code at N = 19.2, 22.4, 25.6 (logic) | 15/20, 27/20, 37/21 | 29/23, 41/24, 51/26 | 0/19, 13/19, 24/19 |
| lock point (ns) | −1.949 to −1.851 | −1.735 to −1.522 | −2.056 |
| ring sweep's ib_vtoi (µA) | 50.292 | 44.113 | 57.504 |
| bias fit's ib_vtoi (µA) | 50.295 | 44.114 | 57.506 |
| model errors in the Icarus runs | 0 | 0 | 0 |
| CPU (min) | 18.7 | 19.5 | 24.3 |

At tt the start-up logic locked at every N after 21,401 cycles, and every C4 run relocked after both steps, each second step with a band move. At slow the logic also locked at every N after 21,401 cycles. Every C4 run relocked after both steps. The first steps relocked in 3.07 to 3.33 µs with lock held, and the second steps in 2.56 to 3.07 µs with a band move each and lock asserted again 65.57 µs after the step. The relock row takes the C4 steps from the ends of the range as well, which were not judged at slow and fast before, and its worst, 3.328 µs, is the first C4 step up from 19.2 and down from 25.6. At fast the logic locked at every N after 21,401 cycles, at N = 19.2 in band 0, the ring's lowest. Every C4 run relocked there too, the first steps in 2.30 µs with lock held and the second steps in 0.77 to 1.79 µs with a band move each.

The ring sweep ended after 201 s of wall time at tt, 251 s at slow and 396 s at fast, on four processes beside the other fits.

The `model_gain` bench at tt gave the same bandwidth_mhz (1.2746) and peaking_db (1.306) as the model bench, with no model error in its three start-up and C4 runs, in 13.7 minutes of CPU (model_gain bench, tt, extracted ring).

## Failure at slow and fast

The ring sweep of the fit used to feed vtoi from a 50 µA source and vbn from a 250 µA unit-tail replica at every corner, while the bias cell gives 44.11 µA at slow and 57.51 µA at fast. Every Icarus run at those corners then reported "ring model: ib_vtoi ... is more than 5% from the ring fit's 50.000 µA". The bench counted a start-up run that logged an error as failed and took band and code from the fitted figures, so it judged no C4 step and printed `relock_c4_relocked = 0`. The steps, jitter and spur runs logged the same error and went on, so their figures rested on a ring taken at the wrong bias current. The bench then passed.

### First attempt

Scaling the ring deck's two sources by the bias fit's ib_vtoi over 50 µA relocked C4 at slow but stopped the ring sweep at fast with "Timestep too small; initial timepoint: trouble with xqbias". The point at band 0 and the window's middle, run alone (fast, schematic), failed its operating point with vtoi at 57.5 µA whatever the replica's current, and ran with vtoi at 50 or 55 µA, or at 57.5 µA with the `.ic` that kicked tap_p0 raised from 2.4 to 2.5 V. The kick, an `.ic` on one tap during the operating point, was therefore what failed.

### Fix

The ring deck now takes vtoi's current and vbn from the bias cell itself, with ib_cp into a copy of the pump's input branch, and kicks the ring with a 30 ps current pulse between tap_n0 and tap_p0 that leaves the operating point alone. The operating point at band 0 and the window's middle then converges at fast on the bias cell's 57.5 µA. At slow the operating point from zero failed in band 56 at the window's low end, on the bias cell's Vbe transistor, and every point now takes the bias cell's vbn from a short run of the cell alone as a nodeset (design note "Ring band sweep"). The model bench fails on any error of a model run, where it used to count only `$fatal`.

The figures of the bias-cell fit in this note are run G of the README, made before the bank plates' pull-ups. Run V on this version gave every model row met at tt, slow and fast with C4 relocked at each.
