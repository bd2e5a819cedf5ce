# Block benches at the crossed corners

The standard corners pair the slow process with 125 °C and the fast process with −40 °C. A temperature slope that runs the same way as the process spread is then hidden, because the extremes of the two never meet. `make crossings` runs the block benches bias, pfd, cp, divider and ring and the model bench at the two crossings that the standard corners leave out:

| crossing | process | vdd, vdd_lv | temperature | signoff arguments |
|---|---|---|---|---|
| slow-cold | ss, res, cap and hbt wcs | 2.375 V, 1.14 V | −40 °C | `--corner slow --at temp=-40` |
| fast-hot | ff, res, cap and hbt bcs | 2.625 V, 1.26 V | 125 °C | `--corner fast --at temp=125` |

The ring bench also runs where its range is tightest, at the fast process with the low supply, and with the passives crossed against the transistors. The corners slow_devices and fast_devices are defined in `benches/crossings.toml`, which includes the sign-off configuration and adds them.

| crossing (ring only) | process | vdd, vdd_lv | temperature | signoff arguments |
|---|---|---|---|---|
| fast-hot-low | ff, res, cap and hbt bcs | 2.375 V, 1.14 V | 125 °C | `--corner fast --at temp=125 --at vdd=2.375 --at vdd_lv=1.14` |
| slow-devices-low | ss, hbt wcs, res and cap bcs | 2.375 V, 1.14 V | 125 °C | `benches/crossings.toml --corner slow_devices --at temp=125` |
| slow-devices-high | the same | 2.625 V, 1.26 V | 125 °C | the same with `--at vdd=2.625 --at vdd_lv=1.26` |
| fast-devices-low | ff, hbt bcs, res and cap wcs | 2.375 V, 1.14 V | 125 °C | `benches/crossings.toml --corner fast_devices --at temp=125` |
| fast-devices-high | the same | 2.625 V, 1.26 V | 125 °C | the same with `--at vdd=2.625 --at vdd_lv=1.26` |

## Running it

`make crossings` runs the seventeen runs one after another, each with `benches/crossing.sh`, and `JOBS=2` runs two at a time. A single run is `make crossing/BENCH/CROSSING`, for example `make crossing/ring/fast-hot`. Each run has its own folder, `build/crossings/BENCH/CROSSING`, with the deck and ngspice log that `signoff` keeps, and its output goes to `build/crossings/BENCH-CROSSING.log`.

After each run, the script reads every ngspice log of the run and fails it unless all of them report the crossing's temperature (`Doing analysis at TEMP = -40.000000`). It then prints the figures that the bench echoed or measured, because `signoff` cuts its own figure line short for the larger benches. For the ring it also prints band 0, band 63 and the held range. The figures are kept in `build/crossings/BENCH-CROSSING.figures`. The target fails if any run fails or prints no figures, and it lists each run as done or failed at the end. The block benches have no specification rows, so a figure outside the plan's targets does not fail the target. CI does not run it.

Note that among the block benches only the bias bench holds the bias cell. The pfd and cp benches feed the pump 50 µA from a stand-in mirror, and the divider bench takes vbn from a stand-in 250 µA unit tail, so those three show each block's own temperature behaviour at a fixed bias. The ring and model benches take vtoi's current and vbn from the bias cell.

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

Note that the standard slow and fast corners move, because they were the two ends of the old slope. At the slow corner the unit tail falls from 245.8 to 215.9 µA and ib_cp and ib_vtoi from 50.6 to 44.0 µA. At the fast corner they rise from 257.1 to 283.0 µA and from 52.1 to 57.5 µA. The old slope also made up for part of the ring's slowing at 125 °C, so the ring in the loop runs slower at the slow corner than it did with the old cell. The benches that hold the bias cell (loop, power, refspur, presets, model and noise) and `make presets` must run on this cell at slow and fast, and the README's figures for them come from such runs. The ring bench still feeds vtoi 50 µA and vbn a 250 µA replica at every corner, so it does not see the new cell either (see the note on the ring's top and bottom bands).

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

Every figure in this section is from one `make crossings` on the version before the ring bench's kick fix, with the runs one after another on a shared machine, except the ring at slow-cold, which ran again after that fix (`make crossing/ring/slow-cold`). The fix touches only the ring bench's deck. The bias, pfd, cp and divider benches run on the schematic netlists. The ring bench runs the ring from its extracted layout, with vtoi and the phase buffer at schematic level. In that `make crossings` nine of the ten runs ended, and the ring at slow-cold failed (see "Kick above the supply at slow-cold" below); its second run ended with every point.

These figures replace every crossing figure that this note gave before for the pfd, cp, divider and ring benches. Those came from the pump before its DAC gate lines were held on their references, the TSPC cells before their stacks were reordered, and the ring's schematic with the bank before the present one. The old bias cell's figures are kept in the bias table, because the cause above rests on them.

### bias

Unit tail and supply figures from the bias bench, schematic. The present cell's columns are from `make crossings` on this version. The old cell's columns are from the first `make crossings`, on the cell described under Cause.

| figure | slow-cold, old cell | slow-cold, present cell | fast-hot, old cell | fast-hot, present cell |
|---|---|---|---|---|
| ib_cp_ua, ib_vtoi_ua | 39.11 | 45.29 | 70.54 | 57.83 |
| unit_tail_ua | 189.96 | 216.77 | 349.43 | 288.15 |
| vbn_v | 0.997 | 1.018 | 0.916 | 0.875 |
| idda_ua | 589.1 | 667.2 | 1071.2 | 882.1 |
| tails_ma | 30.28 | 34.54 | 55.78 | 46.02 |
| vbn_kick_dip_mv | 37.5 | 36.7 | 42.9 | 45.0 |
| vbn_ripple_after_10ns_mv | 0.65 | 0.25 | 0.81 | 1.08 |
| startup_us | 9.90 | 9.90 | 9.86 | 9.78 |

The present cell gives the same figures, to the digits shown, as the run made right after the bias change. With the old cell the unit tail at the two crossings differed by a factor of 1.84. With the present one the factor is 1.33, and what remains is the spread of process and supply, which the crossings share with the standard corners. At slow-cold the unit tail is 12% below its typical value instead of 23%, so the CML swings fall by about that much.

### pfd

The detector drives the pump at code 39 with vctrl held at 0.48 vdd, and the pump takes 50 µA from a stand-in mirror. Figures from the pfd bench, `make crossings` on this version, schematic.

| figure | slow-cold | fast-hot |
|---|---|---|
| net charge at −2, −1, 0, +1 and +2 ns (fC) | −47.50, 2.45, 52.87, 105.08, 154.75 | −47.94, 1.38, 52.07, 105.02, 154.59 |
| lock_point_ps, where the charge crosses zero | −1049 | −1028 |
| gain_zero_ua (within 100 ps), gain_far_ua (beyond 200 ps) | 52.88, 50.29 | 55.60, 50.14 |
| gain_zero_over_far | 1.051 | 1.109 |
| gain_step_max_over_far, gain_step_min_over_far (20 ps steps within 200 ps) | 1.119, 1.003 | 1.171, 1.031 |
| up_width_ps, dn_width_ps at zero error | 855.5, 863.0 | 616.5, 629.9 |
| both_high_ps, the reset pulse at zero error | 852.4 | 616.5 |
| reset_delay_ps, from the later output to the reset | 137.9 | 120.0 |
| delay_ref_up_ps, delay_div_dn_ps | 1122.3, 1111.6 | 871.1, 858.2 |
| short_div_q_shift_fc, with the old 350 ps divider pulse | 2.84 | −0.07 |
| idda_ua, idd_lv_ua | 178.1, 48.8 | 225.5, 61.5 |
| held_low, missing_measures | 1, 0 | 1, 0 |

The charge rises through zero without a step at both crossings. No 20 ps slope within ±200 ps of zero error falls below the gain beyond 200 ps, so the detector has no dead zone, and near zero the gain is 5% (slow-cold) and 11% (fast-hot) above its far value, as at the standard corners (design note "Detector pulse width and gain"). The reset pulse lies between the slow corner's 1057 ps and the fast corner's 461 ps, because temperature and process pull the gate delays in opposite directions at the crossings. The figures that this note gave for the earlier cells differ from these by at most 1 ps and 0.05 fC, so the pump's gate-line change does not move the detector's charge while cp_en is high.

### cp

Pump currents are taken with the offset source subtracted, and every leakage figure is the largest over vctrl from 0.7 to 1.7 V. Figures from the cp bench, `make crossings` on this version, schematic.

| figure | slow-cold | fast-hot |
|---|---|---|
| idd_vdda_ua | 681.4 | 709.4 |
| offset_ua (code 39) | 6.243 | 6.274 |
| iup_err_pct, codes 0, 39, 127 | −0.11, −0.11, −0.11 | 3.02, 0.43, 0.38 |
| idn_err_pct, codes 0, 39, 127 | −0.10, −0.11, −0.12 | 0.95, 0.27, 0.25 |
| largest up/down mismatch, 0.7 to 1.7 V (%) | 0.09 (code 127) | 2.19 (code 0) |
| largest up/down mismatch at code 39 (%) | 0.08 | 0.28 |
| largest current span, 0.7 to 1.65 V (%) | 0.12 | 0.22 |
| leak_dn_state_na, leak_up_state_na (cp_en low) | 0.016, 0.011 | 7.06, 35.6 |
| leak_en_dn_state_na, leak_en_up_state_na (cp_en high) | 0.018, 0.011 | 8.19, 34.0 |
| preset_lo, preset_mid, preset_hi (V) | 0.924, 1.140, 1.355 | 1.075, 1.258, 1.441 |
| window comparators, low set and clear (V) | 0.732, 0.750 | 0.809, 0.829 |
| window comparators, high set and clear (V) | 1.547, 1.529 | 1.710, 1.690 |
| dump_err_idle_mv | −2.1 | −1.3 |
| dump_err_pulse_peak_mv | 73.5 | 88.5 |
| dump_err_up_8ns_mv, dump_err_dn_8ns_mv | 11.0, −11.5 | 15.0, −19.4 |
| ton_up_ps, ton_dn_ps | 77.4, 44.9 | 79.1, 48.0 |

At slow-cold the pump is within 0.12% of its set current at every code and leaks less than 0.02 nA. At fast-hot the up-state leakage on vctrl is 35.6 nA with cp_en low and 34.0 nA with cp_en high, 3.4 to 3.6 times the plan's 10 nA. The same leakage makes code 0's up current 3.0% high and puts the up/down mismatch at code 0 at 2.2%, within the plan's 3%. The design note "Pump enable transient" traces it to the off code switches `MPS_k` and `MPS_u`, gives the same fast-hot figures and explains why it does no harm in operation. The leakage at fast-hot is larger than this note gave before (2.45 and 13.2 nA), because those figures came from the pump before its gate lines were held on their references.

### divider

The divider takes vbn from a stand-in 250 µA unit tail. Figures from the divider bench, `make crossings` on this version, schematic.

| figure | slow-cold | fast-hot |
|---|---|---|
| modulus_16, modulus_31 (3.2 GHz) | 15.9998, 30.9997 | 16.0003, 30.9996 |
| modulus_22, modulus_23 (3.2 GHz) | 21.9998, 22.9996 | 22.0003, 22.9996 |
| modulus_16_4ghz, modulus_31_4ghz | 16.0005, 30.9990 | 16.0005, 30.9995 |
| sequence_errors, sequence_moduli (3.2 GHz) | 0, 16 | 0, 16 |
| min_high_ns, min_low_ns (3.2 GHz) | 3.257, 1.743 | 2.921, 2.079 |
| delay_ps, delay_variation_ps | 402.8, 0.27 | 193.8, 0.14 |
| delay_spread_ps | 0.12 | 0.13 |
| p_first_sample_ns, p_last_sample_to_div_ns | 3.94, 0.56 | 3.87, 0.35 |
| supply_vdda_ma, supply_vdd_lv_ma | 10.84, 0.19 | 12.46, 0.23 |

Every modulus is right at both crossings. At fast-hot the earlier cells gave 23 for modulus 31 and 9 wrong divisions of 16 in the 3.2 GHz sequence, and the reordered TSPC cells now give 31 and none (design note "TSPC cells lose their program bit at fast and warm"). The delay from the ring edge to div_out is 53 ps (slow-cold) and 19 ps (fast-hot) longer than with the earlier cells, which agrees with the output converter's stronger input pull-up (design note "Divider at the ring's top clock").

The divider bench no longer clocks the divider at its top frequency. The `divider_sequence` bench does, at clocks that it picks from the corner alone, and it found no wrong division at slow and −40 °C with 4.513 GHz, or at fast and 125 °C with 7.274 GHz (design note "Divider at the ring's top clock"). At fast-hot the extracted ring's top is 5.323 GHz (ring table below), so 1.1 times it lies within the 7.274 GHz that the bench has run. At slow-cold the extracted ring reaches 4.708 GHz in band 63 at the top of the window, from the failed ring run below, and 1.1 times that is 5.18 GHz, above the 4.513 GHz that the bench runs at slow. No bench has clocked the present divider at 5.18 GHz at slow-cold, and that note gives only hand runs at that clock. The lowest band frequencies at the crossings (1.608 and 2.212 GHz) lie above the clocks that the bench runs at the lowest band (1.585 and 2.207 GHz).

### ring

The ring runs all 64 bands at the window's ends (v_mid ± 0.44 V) and at v_mid, with vtoi's current and vbn from the bias cell. Beside the two crossings above, the ring runs at the fast process, 125 °C and the low supply (fast-hot-low), and with the passives crossed against the transistors at 125 °C: slow MOS and HBT with fast resistors and capacitors (slow-devices) and fast MOS and HBT with slow resistors and capacitors (fast-devices), each at 2.375 V and 1.14 V (low) and at 2.625 V and 1.26 V (high). Figures from `make crossing/ring/CROSSING` on this version, extracted ring, the seven runs side by side.

| crossing | band 0 low, mid, high (GHz) | band 63 low, mid, high (GHz) | fmin_ghz, fmax_ghz | overlap_pct | max_step_pct | largest carry into bits 3 to 5 | min_span_pct | vtoi's current |
|---|---|---|---|---|---|---|---|---|
| slow-cold | 1.556, 1.652, 1.769 | 4.111, 4.310, 4.525 | 1.629, 4.371 | 82.5 (bands 50 to 51) | 2.36 (bands 62 to 63) | +1.76% (55 to 56) | 9.62 (band 63) | 45.3 µA |
| fast-hot | 2.182, 2.294, 2.411 | 4.923, 5.110, 5.296 | 2.263, 5.183 | 85.7 (30 to 31) | 1.64 (54 to 55) | +1.51% (47 to 48) | 7.29 (63) | 57.9 µA |
| fast-hot-low | 2.223, 2.342, 2.469 | 4.902, 5.094, 5.287 | 2.309, 5.166 | 86.7 (30 to 31) | 1.58 (47 to 48) | +1.58% (47 to 48) | 7.55 (63) | 54.8 µA |
| slow-devices-low | 2.037, 2.138, 2.250 | 4.077, 4.233, 4.396 | 2.108, 4.293 | 86.5 (42 to 43) | 1.40 (47 to 48) | +1.40% (47 to 48) | 7.52 (63) | 52.1 µA |
| slow-devices-high | 2.026, 2.119, 2.219 | 4.123, 4.271, 4.422 | 2.090, 4.331 | 84.9 (42 to 43) | 1.40 (53 to 54) | +1.34% (47 to 48) | 7.02 (63) | 57.6 µA |
| fast-devices-low | 1.629, 1.721, 1.818 | 4.177, 4.352, 4.526 | 1.697, 4.413 | 81.4 (46 to 47) | 2.06 (54 to 55) | +1.42% (47 to 48) | 8.02 (63) | 43.7 µA |
| fast-devices-high | 1.593, 1.680, 1.771 | 4.181, 4.354, 4.527 | 1.657, 4.416 | 80.3 (46 to 47) | 2.16 (58 to 59) | +1.34% (47 to 48) | 7.95 (63) | 44.6 µA |

At every crossing the held range runs from band 0 to band 63 with no gap from 2.4 to 3.2 GHz. The bottom of the range is highest at fast-hot-low, 2.309 GHz, which the own row range_low_supply_low also reads at the fast corner (design note "Ring bottom at the fast process and low supply"). The top is lowest at the standard slow corner (3.727 GHz, run W of the README), below every crossing here.

At slow-cold the largest step between adjacent bands at v_mid is 2.36% (bands 62 to 63), above the plan's 2.3% that the own row band_step holds at the standard corners, where slow gives 1.76% (run W). The steps above 2.3% lie in the top bands, far above 3.2 GHz, where band search never settles in use, but the row's bound is not met at this crossing. This is listed in `signoff/pending` as `crossing-band-step`. The carry into bit 5 (band 31 to 32) falls by at most 1.07% at any crossing or corner.

### Kick above the supply at slow-cold

The first ring run at slow-cold stopped after 573 s of wall time, with `Error: Transient op failed, timestep too small` and `trouble with xqbias` (the bench's stand-in bias transistor) in each of its four ngspice processes. The operating point of 25 of its 192 points did not converge, most of them at the top of the window. A deck cut from the run's own deck to one point (band 0 at the top of the window, vctrl at 1.58 V) shows the fault alone in 13 s of CPU.

| single-point deck, band 0, vctrl 1.58 V, slow process and supply | result |
|---|---|
| −40 °C, the bench's kick then (`.ic` of 2.4 V on tap_p0) | operating point failed, as in the run |
| 27 °C, the same kick | operating point failed |
| −40 °C, no kick | converged by dynamic gmin stepping (vbn 1.023 V) |
| −40 °C, kick of 2.3 V | converged by source stepping, the ring runs at 1.833 GHz |
| −40 °C, kick of 2.375 V, the supply | converged |

### Cause

The kick of 2.4 V lies 25 mV above the slow corner's 2.375 V supply, on a node whose highest level is the supply, and at −40 °C the operating point with that node held there has no solution that the stepping methods find. The ring bench at the standard slow corner (125 °C) ran every point with it.

### Fix

The kick in `benches/ring_point.sp` is now the lower of 2.4 V and the supply. At tt and fast it is unchanged, and the ring_carries bench at tt gave every carry as in run C of the README, digit for digit. At slow it is 2.375 V, and the ring_carries bench at slow moved each band by at most 0.0002 GHz (carry_step_pct 0.7598% against 0.7588% in run C). The ring at slow-cold then ran all 192 points (table above).

### model

The model bench fits every block at the crossing, the ring on the bias cell, and runs the loop model with the real start-up logic. Figures from `make crossing/model/slow-cold` and `make crossing/model/fast-hot` on this version, fits to the extracted ring.

| figure | slow-cold | fast-hot | limit |
|---|---|---|---|
| bandwidth_mhz | 1.287 | 1.252 | 1 to 2 MHz |
| peaking_db | 1.144 | 1.520 | at most 2 dB |
| relock_us | 3.072 | 2.560 | at most 8 µs |
| frac_spur_dbc | −56.93 | −45.12 | at most −35 dBc |
| dj_pp_ps | 6.29 | 10.07 | at most 30 ps |
| relock_c4_first_us, relock_c4_second_us | 3.072, 2.816 | 2.560, 2.048 | |
| relock_c4_relocked | 1 | 1 | |

Both crossings meet every limit of the model's rows, and the C4 steps relock at both with no model error.

An earlier model run at fast-hot stopped in the phase buffer fit on "singular matrix" in the log. That line came during dynamic gmin stepping, and true gmin stepping then found the operating point, which the ring sweep already counts as no fault. The model fits treated every such line as a fault, and the ring sweep's own check looked for the recovery among the next seven lines, where the OSDI models' debug lines can push it further down. Both now use the ring sweep's check, which passes over the debug lines.

### Run times

The wall and CPU times are those that `benches/crossing.sh` printed. The ring bench splits its sweep over four ngspice processes, so its CPU time exceeds its wall time. The ring and model runs ran side by side with other benches on a machine with a load average of about 40, so their wall times are long.

| run | wall time | CPU time, user and system |
|---|---|---|
| bias, slow-cold | 10 s | 10.7 s, 0.2 s |
| bias, fast-hot | 13 s | 13.3 s, 0.4 s |
| pfd, slow-cold | 1064 s | 17 min 39.0 s, 5.8 s |
| pfd, fast-hot | 956 s | 15 min 53.7 s, 4.3 s |
| cp, slow-cold | 85 s | 1 min 25.1 s, 0.8 s |
| cp, fast-hot | 92 s | 1 min 32.1 s, 0.8 s |
| divider, slow-cold | 598 s | 9 min 56.4 s, 2.4 s |
| divider, fast-hot | 473 s | 7 min 52.4 s, 2.1 s |
| model, slow-cold | 2741 s | 23 min 54.5 s, 5.4 s |
| model, fast-hot | 2725 s | 23 min 2.7 s, 5.9 s |
| ring, slow-cold | 2553 s; every point ran, and the run counts as failed because its band_step row is missed | not printed for a failed run |
| ring, fast-hot | 2510 s | 30 min 48.6 s, 6.4 s |
| ring, fast-hot-low | 2451 s | 28 min 57.0 s, 6.4 s |
| ring, slow-devices-low | 2474 s | 30 min 52.1 s, 6.7 s |
| ring, slow-devices-high | 2483 s | 30 min 21.4 s, 6.6 s |
| ring, fast-devices-low | 2393 s | 29 min 8.3 s, 6.2 s |
| ring, fast-devices-high | 2406 s | 29 min 16.6 s, 6.5 s |
