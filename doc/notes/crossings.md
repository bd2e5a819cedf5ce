# Block benches at the crossed corners

The standard corners pair the slow process with 125 °C and the fast process with −40 °C. A temperature slope that runs the same way as the process spread is then hidden, because the extremes of the two never meet. `make crossings` runs the block benches bias, pfd, cp, divider and ring at the two crossings that the standard corners leave out:

| crossing | process | vdd, vdd_lv | temperature | signoff arguments |
|---|---|---|---|---|
| slow-cold | ss, res, cap and hbt wcs | 2.375 V, 1.14 V | −40 °C | `--corner slow --at temp=-40` |
| fast-hot | ff, res, cap and hbt bcs | 2.625 V, 1.26 V | 125 °C | `--corner fast --at temp=125` |

## Running it

`make crossings` runs the ten runs one after another, each with `benches/crossing.sh`, and `JOBS=2` runs two at a time. A single run is `make crossing/BENCH/CROSSING`, for example `make crossing/ring/fast-hot`. Each run has its own folder, `build/crossings/BENCH/CROSSING`, with the deck and ngspice log that `signoff` keeps, and its output goes to `build/crossings/BENCH-CROSSING.log`.

After each run, the script reads every ngspice log of the run and fails it unless all of them report the crossing's temperature (`Doing analysis at TEMP = -40.000000`). It then prints the figures that the bench echoed or measured, because `signoff` cuts its own figure line short for the larger benches. For the ring it also prints band 0, band 63 and the held range. The figures are kept in `build/crossings/BENCH-CROSSING.figures`. The target fails if any run fails or prints no figures, and it lists each run as done or failed at the end. The block benches have no specification rows, so a figure outside the plan's targets does not fail the target. CI does not run it.

Note that only the bias bench holds the bias cell. The pfd and cp benches feed the pump 50 µA from a stand-in mirror, and the divider and ring benches take vbn from a stand-in 250 µA unit tail, so those four show each block's own temperature behaviour at a fixed bias.

## Bias cell

### Cause

The bias cell sums mirrored units of two currents. The beta-multiplier core sets one, and it rises with temperature as the mobility falls, by about 0.27%/K at tt. The Vbe leg sets the other as Vbe / RV, which falls by about 0.15%/K. The cell summed three core units (81 µA at tt and 27 °C) and one Vbe unit (20 µA), so the sum, and the unit tail with it, rose by about 0.18%/K at every process. The standard corners hid this, because the hot corner is slow and the cold corner is fast. At the slow-cold crossing the unit tail was 190 µA, 23% below its 247 µA at tt, and at the fast-hot crossing it was 349 µA. The 312 µA at ff and 125 °C in finding R12 of the design review was taken at 2.375 V, where the hand-run sweep below gives 311.5 µA for the old cell.

### Fix

The weighting below is in `cells/bias.sch`. It moves the slow and fast corners' tail currents by −12% and +10%, so the loop presets must be generated again for it and the benches that hold the bias cell run again. The "before" figures below are those of the cell described under Cause.

The sum must be weighted so that the core's rise and the Vbe leg's fall cancel. One core unit (27 µA at 27 °C, rising 0.074 µA/K) is balanced by 49 µA of Vbe / RV (falling 0.075 µA/K). The sum is then 76 µA, three units of 25 µA, and the mirror ratios after it are changed so that every output keeps its current. The larger current in the Vbe leg needs more headroom at 2.375 V, which MPV and MF give.

| device | before | after | reason |
|---|---|---|---|
| MPA, core units into the sum | m=3 | m=1 | one core unit |
| RV | l=72 µm | l=59.5 µm | sets Vbe / RV to 49 µA at tt and 27 °C, two units |
| MPV, Vbe leg diode | m=2 | m=4 | a smaller gate-source voltage leaves MF its headroom at 2.375 V |
| MF, Vbe leg follower | w=4 µm | w=8 µm | a smaller gate-source voltage leaves MPC 0.29 V at ss, −40 °C and 2.375 V |
| MPB, Vbe units into the sum | m=1 | m=4 | mirrors the whole of Vbe / RV from MPV |
| MNSUM, sum diode | m=4 | m=3 | three units at 25 µA each, so MNSP (m=2) gives 50 µA to sum_p as before |
| MNSK, follower sink | m=4 | m=4 | unchanged, now four units against the three-unit sum, 100 µA as before |

### Results

Unit tail current (µA) from the bias bench, `signoff sim signoff/nundax.toml bias --corner CORNER --at temp=-40,27,125`, schematic. "Before" is the bias cell as it was, "after" the cell with the changes above. The "after" rows were run first on a copy of the cell with the new sizes, and then again on `cells/bias.sch` itself, which gave the same figures to the digits shown.

| process | bias cell | −40 °C | 27 °C | 125 °C | spread about the mean |
|---|---|---|---|---|---|
| tt | before | 221.7 | 247.0 | 294.2 | ±14.1% |
| tt | after | 248.3 | 246.9 | 249.3 | ±0.5% |
| ss (slow) | before | 190.0 | 211.9 | 245.8 | ±12.8% |
| ss (slow) | after | 216.8 | 216.7 | 215.9 | ±0.2% |
| ff (fast) | before | 257.1 | 288.1 | 349.4 | ±15.2% |
| ff (fast) | after | 283.0 | 282.1 | 288.2 | ±1.1% |

At tt and 27 °C the unit tail is within 0.02% of its old value, so the design keeps its typical operating point. At tt and 27 °C the new cell gives 240.8 µA at 2.375 V and 250.7 µA at 2.625 V (`--at vdd=2.375,2.625`), −2.5% and +1.5%. The old cell gave −2.9% and +1.8% in the hand-run sweep below. The other figures of the bench at the three standard corners, from the same runs:

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| ib_cp_ua, ib_vtoi_ua | 50.26 | 50.25 | 50.63 | 44.05 | 52.12 | 57.47 |
| unit_tail_ua | 246.97 | 246.93 | 245.78 | 215.90 | 257.11 | 282.96 |
| vbn_v | 0.962 | 0.962 | 0.896 | 0.871 | 1.006 | 1.022 |
| idda_ua | 775.5 | 760.7 | 876.1 | 765.9 | 771.6 | 819.5 |
| vbn_kick_dip_mv | 39.9 | 39.9 | 37.4 | 38.4 | 38.9 | 37.9 |
| vbn_ripple_after_10ns_mv | 0.45 | 0.45 | 0.18 | 0.34 | 0.74 | 0.45 |
| unit_tail_after_kick_ua | 246.97 | 246.93 | 245.78 | 215.90 | 257.11 | 282.96 |
| startup_us | 9.77 | 9.73 | 9.93 | 9.89 | 9.65 | 9.65 |

The bench has no rows in the sign-off. The cell still starts within the 10 µs supply ramp, the kick's dip on vbn stays within 1 mV of its old value, and the tail returns to its value within 10 ns of the kick at every corner.

Note that the standard slow and fast corners move, because they were the two ends of the old slope. At the slow corner the unit tail falls from 245.8 to 215.9 µA and ib_cp and ib_vtoi from 50.6 to 44.0 µA. At the fast corner they rise from 257.1 to 283.0 µA and from 52.1 to 57.5 µA. The old slope also made up for part of the ring's slowing at 125 °C, so the ring in the loop runs slower at the slow corner than before, where range_high is already missed. The benches that hold the bias cell (loop, power, refspur, presets, model and noise) must be run again at slow and fast, and `make presets` with them, before their figures stand. None of them has been run on the new cell. The ring bench still feeds vtoi 50 µA and vbn a 250 µA replica at every corner, so it does not see the new cell either (see the note on the ring's top and bottom bands).

### Attempts that did not work

Each attempt was a DC sweep of temperature from −40 to 125 °C, on a copy of the cell's netlist with the bench's load, run by hand with the cell's sizes as parameters. The unit tail is in µA at tt.

| attempt | −40 °C | 27 °C | 125 °C | why it fails |
|---|---|---|---|---|
| three core units, RV shortened to 36 µm so that the Vbe unit doubles | 254.5 | 277.5 | 320.9 | ±12%, and 12% above today's tail at 27 °C |
| two core units and two Vbe units (MPB m=2, RV 60 µm), sum of four | 239.1 | 248.5 | 269.0 | ±6%, two core units still outrun the Vbe leg |
| two core units and three Vbe units (MPB m=3, RV 90 µm), sum of four | 241.0 | 249.8 | 269.8 | ±6%, the Vbe leg is no steeper at a smaller current |
| one core unit and two Vbe units, MPV and MPB at m=2, MF at 4 µm, RV 58.5 µm | 247.8 | 247.2 | 249.6 | flat at tt, but ±2.5% at ss and −5.1% at 2.375 V |
| the same with MPV and MPB at m=4, RV 59 µm | 249.1 | 247.5 | 249.2 | flat, but MPC has only 0.15 V at ss, −40 °C and 2.375 V |

The Vbe leg's slope is a fixed share of its own current, so only the ratio of the two currents sets the balance. About two units of Vbe current are needed for each core unit, which leaves three units in the sum instead of four.

The last two rows were also run through the bias bench, and they match the sweep. With MPV at m=2 the larger current raised MPV's gate-source voltage to 1.56 V, and at tt, 27 °C and 2.375 V MF's drain sat 0.11 V above its source and vbe_c 0.06 V below the supply, so MPC no longer fed QV its share of the core current. The Vbe leg's current then fell 5.1% while the core's fell 0.9%, and at ss and −40 °C MPC had 2 mV left, which put a slope of ±2.5% back at ss (203.4, 208.1 and 213.7 µA). MPV at m=4 restored the slope at ss (±0.4%), and widening MF to 8 µm then raised MPC's margin from 0.15 to 0.29 V in the worst case.

## Results at the crossings

Every run below is `make crossings` through `signoff sim`, on the schematic netlists. The first run ("before") was on the bias cell as it was. After the bias change only the bias bench was run again ("after"), with `make crossings CROSSING_BENCHES=bias`. The pfd, cp, divider and ring decks hold no bias cell, so the change cannot move their figures, and they were not run again.

### bias

| figure | slow-cold before | slow-cold after | fast-hot before | fast-hot after |
|---|---|---|---|---|
| ib_cp_ua, ib_vtoi_ua | 39.11 | 45.29 | 70.54 | 57.83 |
| unit_tail_ua | 189.96 | 216.77 | 349.43 | 288.15 |
| vbn_v | 0.997 | 1.018 | 0.916 | 0.875 |
| idda_ua | 589.1 | 667.2 | 1071.2 | 882.1 |
| tails_ma | 30.28 | 34.54 | 55.78 | 46.02 |
| vbn_kick_dip_mv | 37.5 | 36.7 | 42.9 | 45.0 |
| vbn_ripple_after_10ns_mv | 0.65 | 0.25 | 0.81 | 1.08 |
| startup_us | 9.90 | 9.90 | 9.86 | 9.78 |

With the old cell the unit tail at the two crossings differed by a factor of 1.84. With the new one the factor is 1.33, and what remains is the spread of process and supply, which the crossings share with the standard corners. At slow-cold the unit tail is now 12% below its typical value instead of 23%, so the CML swings fall by about that much.

### pfd

Code 39, vctrl held at 0.48 vdd. The standard corners are from the design note "Pump offset source and dump amplifier", on the same cells.

| figure | slow (125 °C) | slow-cold | fast (−40 °C) | fast-hot |
|---|---|---|---|---|
| net charge at −2 ns (fC) | −45.5 | −47.5 | −50.3 | −47.9 |
| at −1 ns | 4.1 | 2.5 | −0.8 | 1.4 |
| at zero | 54.6 | 52.9 | 49.4 | 52.1 |
| at +1 ns | 107.7 | 105.1 | 101.7 | 105.0 |
| at +2 ns | 157.7 | 154.8 | 151.1 | 154.6 |
| lock_point_ps | −1082 | −1050 | −983 | −1028 |
| gain_far_ua | 50.5 | 50.3 | 49.9 | 50.1 |
| gain_zero_over_far | 1.062 | 1.051 | 1.101 | 1.109 |
| gain_step_max_over_far | 1.108 | 1.119 | 1.179 | 1.171 |
| gain_step_min_over_far | 1.017 | 1.003 | 0.989 | 1.031 |
| min_pulse_ps | 1061 | 855 | 461 | 616 |
| short_div_q_shift_fc | 2.48 | 2.84 | −0.05 | −0.07 |
| held_low, missing_measures | 1, 0 | 1, 0 | 1, 0 | 1, 0 |

The detector and pump behave at the crossings as at the standard corners. The minimum pulse falls between the slow and fast corners' values, because temperature and process now pull the gate delays in opposite directions.

### cp

| figure | slow (125 °C) | slow-cold | fast (−40 °C) | fast-hot |
|---|---|---|---|---|
| idd_vdda_ua | 685 | 681 | 707 | 709 |
| offset_ua (code 39) | 6.246 | 6.243 | 6.266 | 6.274 |
| iup_err_pct, codes 0, 39, 127 | 0.43, −0.06, −0.07 | −0.11, −0.11, −0.11 | 0.25, 0.25, 0.25 | 3.02, 0.42, 0.37 |
| idn_err_pct, codes 0, 39, 127 | −0.04, −0.09, −0.11 | −0.10, −0.11, −0.12 | 0.19, 0.19, 0.18 | 0.95, 0.27, 0.25 |
| largest mismatch_pct, 0.7 to 1.7 V | 0.59 | 0.09 | 0.17 | 2.19 (code 0) |
| leak_dn_state_na, leak_up_state_na | 0.26, 7.6 | 0.021, 0.011 | 0.020, 0.010 | 2.45, 13.2 |
| preset_lo, preset_mid, preset_hi (V) | 0.917, 1.139, 1.361 | 0.924, 1.140, 1.355 | 1.081, 1.258, 1.436 | 1.075, 1.258, 1.441 |
| dump_err_idle_mv | −7.1 | −5.7 | −2.3 | −3.4 |
| dump_err_pulse_peak_mv | 80 | 66 | 61 | 84 |
| dump_err_up_8ns_mv, dump_err_dn_8ns_mv | 8.8, −22.2 | 4.1, −10.9 | 0.5, −3.8 | 13.1, −20.1 |
| ton_up_ps, ton_dn_ps | 83, 47 | 77, 45 | 79, 47 | 84, 48 |

At the fast-hot crossing the pump's up-state leakage on vctrl is 13.2 nA, over the plan's 10 nA, and code 0's up current is 3% high (38 nA on 1.25 µA), which puts the up/down mismatch at code 0 at 2.2%. Both point to leakage, which is largest with the fast process at 125 °C, a pairing that neither standard corner holds. At the slow corner the up-state leakage was 7.6 nA. These figures are from the pump as it was before its DAC gate lines were held on their references. The design note "Pump enable transient" traces the leakage of the present pump at fast-hot to its off source switches and gives its figures. At code 39 the up current is 0.42% high, against 0.25% at the fast corner.

### divider

| figure | slow-cold | fast-hot |
|---|---|---|
| modulus_16, modulus_31 | 16.000, 31.000 | 16.000, **23.000** |
| modulus_22, modulus_23 | 22.000, 23.000 | 22.000, 23.000 |
| modulus_16_4ghz, modulus_31_4ghz | 16.001, 30.999 | 16.001, **22.999** |
| sequence_errors, sequence_moduli (3.2 GHz) | 0, 16 | **9, 8** |
| top_clock_ghz | 3.54 | 5.6 |
| top_sequence_errors, top_sequence_moduli | 0, 16 | **9, 8** |
| min_high_ns, min_low_ns (3.2 GHz) | 3.25, 1.75 | 2.91, 2.08 |
| top_min_high_ns, top_min_low_ns | 3.02, 1.50 | 1.85, 0.99 |
| delay_ps, delay_variation_ps | 349.8, 0.23 | 174.8, 0.14 |
| delay_spread_ps | 0.08 | 0.12 |
| p_first_sample_ns, p_last_sample_to_div_ns | 3.94, 0.51 | 3.87, 0.33 |
| supply_vdda_ma, supply_vdd_lv_ma | 10.84, 0.18 | 12.45, 0.25 |

At the fast-hot crossing the divider as it was ignored p3, so every modulus with p3 high came out 8 short. The design note "TSPC cells lose their program bit at fast and warm" gives the cause, charge sharing in both TSPC cells, and the fix that is now in the cells.

The bench picks its top clock from the supply alone, so at slow-cold it clocks the divider at 3.54 GHz. The ring at slow-cold reaches 4.71 GHz (below), so the divider has not been run at its top frequency there. It divided right at 4 GHz.

### ring

| figure | slow-cold | fast-hot |
|---|---|---|
| band 0 low, mid, high (GHz) | 1.559, 1.652, 1.772 | 2.148, 2.266, 2.390 |
| band 63 low, mid, high (GHz) | 4.253, 4.461, 4.708 | 5.114, 5.338, 5.563 |
| fmin_ghz | 1.629 | 2.235 |
| fmax_ghz | 4.525 | 5.414 |
| curve_fmin_ghz | 1.559 | 2.148 |
| curve_fmax_ghz | 4.708 | 5.563 |
| overlap_pct | 83.6 | 83.9 |
| max_step_pct | 2.18 | 2.06 |
| min_span_pct | 10.21 | 8.41 |

At both crossings the held range runs from band 0 to band 63 with no gap from 2.4 to 3.2 GHz, so range_low, range_high and band_overlap are met there, and the largest band step is within the ring's own 2.3%. The ring slows as it warms at a fixed tail current, so slow-cold runs faster than the slow corner and fast-hot slower than the fast corner, and both crossings lie inside the standard corners' range. The ring bench takes its tail current from stand-in sources, so these figures leave out the bias cell. In the loop the ring's tails follow the bias cell, whose slope before the change raised the tails at 125 °C and lowered them at −40 °C.

### Run times

| run | wall time | CPU time |
|---|---|---|
| bias, slow-cold, before | 9 s | 9.8 s |
| bias, fast-hot, before | 10 s | 10.1 s |
| pfd, slow-cold | 993 s | 16.6 min |
| pfd, fast-hot | 830 s | 13.8 min |
| cp, slow-cold | 81 s | 81 s |
| cp, fast-hot | 107 s | 107 s |
| divider, slow-cold | 776 s | 12.9 min |
| divider, fast-hot | 628 s | 10.5 min |
| ring, slow-cold | 1291 s for the sweep | not taken |
| ring, fast-hot | 942 s | 15.6 min |
| bias, slow-cold, after | 8 s | 8.1 s |
| bias, fast-hot, after | 8 s | 8.3 s |

### Failed runs

Two runs of the first `make crossings` failed and the target failed with them. The ring at slow-cold ran to the end, but the script then looked for its figures in `run.log` only, while a command bench writes `command.log`. Its figures above were read from that log, and the script has read both since. The ring at fast-hot stopped after 166 s, in band 11, because its ngspice process was ended by a termination signal (exit −15) that the bench does not send. The signal came from a cleanup of another bench's processes on the same machine, which matched this one by the deck's name. It was run again alone with `make crossing/ring/fast-hot`, and the figures above come from that run.
