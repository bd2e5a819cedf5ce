# Model bench at three corners

The `model` bench was run on the present cells at tt, slow and fast, one corner at a time (`signoff sim signoff/nundax.toml model --corner CORNER`, schematic, with the detector fit's 5 ps largest step). It ran to its end at every corner, and every row that it feeds was met. At slow and fast, however, the bench counted every start-up run as failed, so the C4 figures are missing there, and the other figures rest on a ring table that the ring model flags as taken at the wrong bias current.

## Figures

| figure (model bench, schematic) | tt | slow | fast |
|---|---|---|---|
| bandwidth_mhz | 1.2730 | 1.2186 | 1.3527 |
| peaking_db | 1.307 | 1.164 | 1.467 |
| relock_us | 2.816 | 3.072 | 2.304 |
| relock_c4_first_us | 2.816 | not run | not run |
| relock_c4_second_us | 2.560 | not run | not run |
| relock_c4_lock_us | 65.560 | not run | not run |
| relock_c4_relocked | 1 | 0 | 0 |
| frac_spur_dbc | −48.59 | −49.53 | −44.71 |
| dj_pp_ps | 9.54 | 7.10 | 11.53 |
| band and code at N = 19.2, 22.4, 25.6 | 14/18, 26/19, 35/19 (logic) | 23/21, 35/21, 46/24 (fitted figures) | 0/17, 13/17, 23/17 (fitted figures) |
| lock point (ns) | −2.167 to −2.053 | −1.909 to −1.657 | −2.293 |
| bias ib_vtoi (µA) | 50.295 | 44.114 | 57.506 |
| CPU (min) | 23.5 | 26.3 | 27.6 |

At tt the start-up logic locked at every N after 21,399 cycles, and each C4 run relocked after both steps, with lock asserted again 65.56 µs after the second step, which moves the band by one.

The detector fit took 592 s of CPU at tt, 667 s at fast and 675 s at slow, and the ring sweep 385 s at tt, 470 s at slow and 510 s at fast. The remaining fits (filter, pump, presets, bias and phase buffers) took about 65 s together at tt, and the loop model's Icarus runs about 6 minutes.

## Failure at slow and fast

At slow and fast every Icarus run reports "ring model: ib_vtoi ... is more than 5% from the ring fit's 50.000 µA". The ring sweep of the fit uses the ring bench's deck, which feeds vtoi from its own 50 µA source at every corner, while the bias cell gives 44.11 µA at slow and 57.51 µA at fast. The bench counts a start-up run that logs an error as failed, so it takes band and code from the fitted figures, judges no C4 step and prints `relock_c4_relocked = 0`. The relock row at slow and fast therefore holds the two preset-start steps at each end only. The steps, jitter and spur runs also log the error once each and go on, so their figures use a ring table taken at the wrong bias current.

To mend it, the ring sweep must run at the bias fit's ib_vtoi (or the bias cell itself) at each corner. The fit order then has to change, because the bias fit runs after the ring sweep. The ring bench's deck has the same stand-in source.

### First attempt

The fit was changed to run the bias fit first and to scale the ring deck's two bias sources (50 µA into vtoi and the 250 µA unit-tail replica that sets vbn) by the bias fit's ib_vtoi over 50 µA, with the parameter file's `ring_ib_vtoi` set to the bias fit's value (model bench, slow and fast, schematic). At slow, with the sources scaled by 0.882, the start-up logic locked, and all four C4 runs relocked after both steps (up from 19.2 and 22.4, down from 25.6 and 22.4, first steps in 3.07 µs, second steps in 1.54 to 2.82 µs with a band move each). That run was stopped in its jitter runs, after the C4 runs, so it gave no figure lines. At fast, with the sources scaled by 1.150, the ring sweep stopped at its first points (band 0, window middle and top) with "Timestep too small; initial timepoint: trouble with xqbias", so the bench gave no figures. The change was taken out again, and the fault stands in `signoff/pending` as `model-ring-bias`.

The HBT that ngspice names is not the cause. The point at band 0 and the window's middle, run alone on the same header and netlist (fast, schematic), fails its operating point (dynamic and true gmin stepping and source stepping all fail) with the replica at 250 or 287.5 µA as long as vtoi takes 57.5 µA, and runs with vtoi at 50 or 55 µA whatever the replica's current. It also fails with vbn held by a source at the bias fit's 1.0223 V and with more gmin and source steps, and runs with vtoi at 57.5 µA when the `.ic` that kicks tap_p0 is 2.5 V instead of 2.4 V. The ring deck's kick, an `.ic` on one tap during the operating point, is therefore what fails, and a kick that does not force the operating point (a short current pulse into one phase output, as the loop deck has) is the next thing to try, in the ring bench as well.
