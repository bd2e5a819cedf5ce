# Divider at the ring's top clock

The `divider` bench runs the counted sequence of moduli 16 to 31 at 3.2 GHz and again at a top clock of 1.1 times the ring's highest frequency at the corner. In the sign-off configuration that top clock is still the earlier ring's (3.54, 4.47 and 5.6 GHz at slow, tt and fast), where every corner passes. The present ring's curve_fmax_ghz (design note "Ring top and bottom bands") calls for 4.51 GHz at slow, 5.76 GHz at tt and 7.27 GHz at fast, and the runs below set the bench's top clock to those values. The bench keeps the earlier clocks until the fault below is fixed, and the row review-r16 in `signoff/pending` stays open. The sequence run sets its maximum time step to 1/60 of the clock period and its length to 560 clock cycles after 5 ns, so both follow the clock. A division counts as right when its length is within 0.01 input cycles of 16 plus the code written before it.

At tt every division is right at 5.76 GHz. At fast and slow the divider counts right, but the output converter's hold latch (`cml_to_cmos`, instance Xoutput) does not keep up with the first cell's one-cycle mod_out pulse, so the top clock fails at both corners.

## Results

Every figure is from one run of `signoff sim signoff/nundax.toml divider --corner CORNER` on the schematic netlists, with the bench's top clock raised as above.

| figure | tt (divider bench, tt, schematic) | slow (divider bench, slow, schematic) | fast (divider bench, fast, schematic) |
|---|---|---|---|
| modulus_16, modulus_31 | 16.0002, 30.9996 | 16.0012, 30.9976 | 16.0002, 30.9996 |
| modulus_22, modulus_23 | 22.0001, 22.9996 | 22.0004, 22.9981 | 22.0001, 22.9997 |
| modulus_16_4ghz, modulus_31_4ghz | 16.0004, 30.9992 | 16.0014, 30.9981 | 16.0002, 30.9995 |
| sequence_errors, sequence_moduli (3.2 GHz) | 0, 16 | 0, 16 | 0, 16 |
| min_high_ns, min_low_ns (3.2 GHz) | 3.04, 1.96 | 3.29, 1.71 | 2.89, 2.11 |
| delay_spread_ps (3.2 GHz) | 0.12 | 0.65 | 0.10 |
| delay_ps, delay_variation_ps | 231.1, 0.16 | 309.7, 0.95 | 168.3, 0.14 |
| p_first_sample_ns, p_last_sample_to_div_ns | 3.90, 0.39 | 3.96, 0.47 | 3.86, 0.32 |
| supply_vdda_ma, supply_vdd_lv_ma | 11.24, 0.198 | 9.95, 0.187 | 11.90, 0.213 |
| top_clock_ghz | 5.76 | 4.51 | 7.27 |
| top_sequence_errors, top_sequence_moduli | 0, 16 | no figure (div_out rose fewer than five times, run void) | **16, 1** |
| top_min_high_ns, top_min_low_ns | 1.96, 0.81 | no figure | 1.48, 0.70 |
| run time | 16 min | 9 min | 13 min |

At fast every division of the top-clock sequence has the right count, but 16 of the 17 checked divisions are off by 0.012 to 0.063 input cycles (up to 8.7 ps), and only the division of 18 is within the limit. The first cell's launching edge stays at the same phase of the input clock in every division, while the delay from the clock edge that launches it to div_out grows from 155 to 178 ps over the run. At slow the top-clock run is voided by `signoff`, because div_out stops rising and the bench's measures find nothing. The slow figures at 3.2 GHz and 4 GHz above are from the same run's log.

## Where it fails

Each corner was cut down to the bench's netlist with one transient at the top clock and fixed codes, 30 ns at slow and 50 ns at fast. These decks are not kept in the project.

| corner, clock, codes | cell 1 pulse | lowest level of Xoutput's out | highest level of armed | out rise to div_out rise | division lengths |
|---|---|---|---|---|---|
| slow, 4.51 GHz, code 0 | 222 ps | 0.30 V | 0.50 V | no div_out rise | counts 16, div_out held low |
| slow, 4.25 GHz, code 0 | 235 ps | 0.15 to 0.16 V | 0.97 to 0.99 V | 150 to 164 ps | 16.007 to 16.011 |
| fast, 7.27 GHz, codes 0 and 15 | 138 ps | 0.22 to 0.25 V | 1.01 to 1.06 V | 78 to 104 ps | 15.943 to 15.988, 31.042 to 31.065 |

The fault is in the output converter, at every modulus, on the rising edge of div_out. The first cell's mod_out pulse lasts one input cycle, and the converter's out must fall low enough within it to arm the hold latch before the rising edge of out sets it. At slow and 4.51 GHz out falls only to 0.30 V of 1.14 V, armed reaches 0.50 V, and set_b never falls, so div_out stays low while cells 1 to 4 go on counting 16 cycles a division. At 4.25 GHz the latch is armed, but only just, and the edge is already at the bench's 0.01-cycle limit.

At fast and 7.27 GHz the latch is armed every time, but armed reaches only 1.01 to 1.06 V of 1.26 V, and the set through set_b and held slows as the arming gets weaker. The time from the rise of out to the rise of div_out is 6 to 10 ps longer after a division of 31 than after the division of 16 before it, and it also grows through the run as the lowest level of out creeps up. The delay from the launching clock edge to the rise of out stays within 2 ps, so the first cell and the converter's input stage keep up, and the spread comes from the latch. The clear ends 240 to 263 ps before the set, so it does not overlap it.

No cell was changed. The converter's arming stage must be made fast enough for a pulse of 138 ps at fast and 222 ps at slow and 125 °C, or the pulse that arms it must be made longer than one input cycle. After the change the divider bench must be run again at the three corners and at both crossings (`make crossings`).
