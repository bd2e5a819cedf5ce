# Ring bottom at the fast process and low supply

Every bank bit of the ring switches its MIM to vss through an sg13_hv_nmos switch whose gate is the bit's enable line, which the level shifter drives to vdda (design note "Off bank plates of the ring"). The switches are now 1.25 times the widths that first matched the bits' RC, and bits 0 to 2 are smaller to keep the top bands' steps.

| bit | MIM side (µm) and units | switch (µm) and fingers |
|---|---|---|
| 0 | 1.56, 1 unit | 1.125, 1 |
| 1 | 1.46, 2 units | 0.875 a unit, 1 |
| 2 | 1.475, 4 units | 0.625 a unit, 1 |
| 3 | 4.08, 1 | 3.81, 2 |
| 4 | 5.625, 1 | 7.8, 3 |
| 5 | 7.84, 1 | 15.33, 7 |

## Fault

At the fast process, 2.375 V and 1.14 V, band 0 ran at 2.440 GHz at v_mid at 125 °C, so band search could keep no target below 2.406 GHz. The row range_low_supply_low, which reads the ring_bottom bench at the fast corner with vdd 2.375 V and vdd_lv 1.14 V at −40, 27 and 125 °C, gave 2.3723, 2.4011 and 2.4064 GHz on the ring before this change, against its 2.4 GHz. The ring bench read the fast process only at 2.625 V and −40 °C, where band 0 runs slowest, and the crossings of the design note "Block benches at the crossed corners" took the fast process at 125 °C at the same 2.625 V.

## Cause

At a fixed v_mid the ring runs faster as vdda falls. The supply was split by hand on the deck of the ring bench's point (band 0, fast process, 125 °C, the extracted ring, vtoi, the bias cell and the twelve phase buffers with their loads, 4 ps steps, frequency over 5 to 20 ns). Each line moves one group of supplies from 2.375 V to 2.625 V, with vctrl at 0.48 of the supply that vtoi sees.

| supplies at 2.625 V | band 0 | change |
|---|---|---|
| none | 2.4428 GHz | |
| all, vctrl at 1.26 V | 2.3785 GHz | −2.63% |
| the level shifters' high side, that is the switches' gate drive, alone | 2.3950 GHz | −1.96% |
| the ring and the phase buffers, the gate drive held at 2.375 V | 2.4070 GHz | −1.47% |
| the ring, the phase buffers and the gate drive | 2.3601 GHz | −3.39% |
| vtoi and the bias cell, vctrl at 1.26 V | 2.4657 GHz | +0.94% |

Most of the slope comes from the switches. Their gate drive is vdda, so their on-resistance falls as vdda rises, and less of each on MIM hides behind it. Band 63, where every switch is off, rises by 0.42% from 2.375 V to 2.625 V at the slow process and 125 °C, so the bank sets the difference between the two ends of the range. The on-resistance also rises with temperature, which lifts the bottom band further at 125 °C.

## Fix

Every switch is 1.25 times as wide, so that each on MIM sees a lower resistance. That takes band 0 at the fast process, 125 °C and 2.375 V to 2.3417 GHz, and its slope from 2.375 to 2.625 V from −2.59% to −2.02% (bench deck by hand, 8 ps steps). The wider switches add junction capacitance to the off plates, which lowers the top band by about 2%. They also make the low bits' steps larger in the top bands, where the least capacitance hangs on the taps, so bits 0 to 2 are trimmed back. Bit 1 takes the smallest side that the kit's DRC allows (1.46 µm), because the carry into bit 1 is the largest step in the top bands at the fast corner.

## Attempts

Each attempt below was made on the extracted netlist of the ring before this change, with the widths, junction areas and perimeters of the switches or the sides of the MIMs scaled in place, in the bench's point deck (8 ps steps, frequency from 2 to 4.5 ns). Steps are at v_mid at the fast corner, and the carries into bits 3 to 5 at tt, slow and fast.

| attempt | band 0, fast, 125 °C, 2.375 V | top steps at fast | carries | why it was left |
|---|---|---|---|---|
| before | 2.4401 GHz | 2.25% (bands 53 to 54) | 1.03, 0.94, 1.60% | range_low_supply_low missed |
| every switch 1.5 times | 2.2696 GHz | 2.34% (bands 62 to 63) | not run | top step above 2.3%, slow top band 2.8% lower |
| every switch 2 times | 2.2070 GHz | 2.35% (bands 62 to 63) | not run | top step above 2.3%, slow top band 5.3% lower |
| bits 3 to 5 switches 1.5 times | 2.2883 GHz | 2.16% | 3.20, 3.32, 2.95% | the big bits' RC falls below the low bits', so their carries rise from +0.6% at band 7 to +3.3% at band 55 |
| the same with bit 3, 4 or 5 at 0.97 of its side | 2.2984 to 2.3279 GHz | 2.14 to 2.15% | 2.61 to 3.77% | a MIM's side moves all of its carries together, not their spread across the bands |
| bits 0 to 2 1.25 times, bits 3 to 5 1.5 times | 2.2769 GHz | 2.29% | 1.87, 1.77, 1.85% | top step at the limit, carries still rise across the bands |
| every switch 1.25 times | 2.3298 GHz | 2.36% (53 to 54), 2.28% (62 to 63) | 1.28, 0.77, 1.78% | top steps at and above 2.3% |
| the same with bit 1 at 0.97 or 0.94 of its side | 2.3364 GHz (0.94) | 2.27% (bit 0 alone) | 1.22, 1.12, 1.48% (0.94) | bit 0's own steps remain at the limit |
| every switch 1.25 times, bits 0 to 2 at 1.56, 1.46 and 1.475 µm (the design) | 2.3411 GHz | 2.13% | 1.49, 1.12, 1.80% | |

Scaling every switch keeps the bits' RC in their old ratio, so the carries stay flat across bands and corners. Widening only the big bits does not.

## Results

The ring was drawn with the new bank, and `signoff run signoff/ring.toml` gave SIGNOFF PASS: no DRC violation, LVS matched, 1317.4 fF of the ring's wiring, ring_top 6.266, 5.065 and 7.715 GHz at tt, slow and fast, and planted fault 4 caught. Every figure below is `signoff sim signoff/nundax.toml BENCH --corner C` on the extracted ring (run W of the README). The figures before are those of the README's runs V (ring), E (ring_carries, ring_top) and M (start_diff) and of the ring_bottom bench on the ring before this change.

| row | limit | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|---|
| range_low | ≤ 2.4 GHz | 1.966 | 1.924 | 1.654 | 1.594 | 2.349 | 2.319 |
| range_high | ≥ 3.2 GHz | 4.896 | 4.812 | 3.786 | 3.727 | 6.114 | 6.002 |
| band_overlap | ≥ 10% | 84.2 | 84.2 | 81.2 | 80.7 | 86.9 | 85.9 |
| band_step | ≤ 2.3% | 2.04 | 2.00 | 1.77 | 1.76 | 2.25 | 2.11 |
| band_carries | ≤ 2.3% | 1.03 | 1.48 | 1.03 | 1.33 | 1.57 | 1.79 |
| ring_top | ≥ 3.2 GHz | 6.374 | 6.266 | 5.148 | 5.065 | 7.856 | 7.715 |
| start_diff | ≤ 0.2% | 0.050 | 0.046 | 0.088 | 0.082 | 0.054 | 0.062 |

| range_low_supply_low, fast, 2.375 V | −40 °C | 27 °C | 125 °C |
|---|---|---|---|
| before | 2.3723 GHz | 2.4011 GHz (missed) | 2.4064 GHz (missed) |
| after | 2.3365 GHz | 2.3408 GHz | 2.3094 GHz |

The carries into bits 3 to 5 at v_mid are these, in percent, from 7→8 to 55→56.

| corner | 7→8 | 15→16 | 23→24 | 31→32 | 39→40 | 47→48 | 55→56 |
|---|---|---|---|---|---|---|---|
| tt | +0.87 | +0.13 | +1.33 | −0.61 | +1.15 | +1.24 | +1.48 |
| slow | +0.82 | +0.40 | +1.12 | −0.11 | +0.92 | +1.33 | +0.95 |
| fast | +0.90 | −0.09 | +1.44 | −1.07 | +1.26 | +1.10 | +1.79 |

Every row holds at every corner, and the ring covers 2.4 to 3.2 GHz at every crossing of the design note "Block benches at the crossed corners", at worst from 2.309 GHz at the fast process, 125 °C and 2.375 V. The carries into bit 3 are now larger than before, by up to 1.1 points, and the downward carry into bit 5 is smaller (−0.61% at tt against −1.03%). The slow corner's band 63 tunes −3.80% and +3.95% over the window, against −3.49% and +3.75% before. The loop presets were made again on this ring (`make presets`, run W).

## Runs

| figures | run | CPU time |
|---|---|---|
| cause | hand-run deck of the ring bench's point, described under Cause | about 47 s a point |
| attempts | hand-run point decks on the edited extracted netlist, eight at a time | 30 to 50 s a point |
| ring | `signoff sim signoff/nundax.toml ring --corner C`, the three corners side by side | 26.6, 29.4 and 33.3 min |
| ring_carries | `signoff sim signoff/nundax.toml ring_carries --corner C` | 1.7, 2.1 and 2.2 min |
| ring_bottom | `signoff sim signoff/nundax.toml ring_bottom --corner fast`, on the ring before and after | 2.9 to 3.4 min a temperature before, 3.5 to 4.2 after |
| ring_start | `signoff sim signoff/nundax.toml ring_start --corner C` | 33.1, 31.6 and 44.4 min |
| ring_top, layout | `signoff run signoff/ring.toml` | 2 min |
| crossings | `make crossing/ring/CROSSING` and `make crossing/model/CROSSING` (design note "Block benches at the crossed corners") | 29 to 31 min a ring run, 23 to 24 min a model run |

The CPU times are user time of a bench's ngspice processes on a machine shared with other runs.
