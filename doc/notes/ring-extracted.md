# Ring on the extracted layout

The benches now simulate the ring from its drawn layout. The sign-off configuration of the whole design gives the ring a `[[cell]]` entry with the layout `build/gds/ring.gds` and the LVS netlist `build/lvs/ring.spice`, and signoff extracts the layout itself (capacitance only) before each run. The ring's wire estimates (the `cparasitic` devices on the taps, emitters, resistor nodes, enable lines and bank nodes) are taken out of the schematic, because the drawn cell carries its own wiring. The LVS netlist is then the xschem netlist unchanged, and it holds the same devices as before the change. The other cells keep their estimates.

The planted fault 2 patch swaps the same gate labels as before. Its context lines are taken again, because two of them were labels of the removed enable-line estimates.

## Band bank

On the extracted ring with the bank of the note "Ring top and bottom bands", `ring_carries` gave carry_step_pct = 2.94 at tt: the carry from band 31 to 32 stepped −2.94% and the one from 55 to 56 −1.56%, so bits 3 to 5 weighed too little against the bits below them. Bits 0 to 2 are unchanged. Bits 3 to 5 are now these.

| bit | MIM side | switch (l = 0.45 µm) | switch per MIM area |
|---|---|---|---|
| 3 | 4.23 µm (4.542 µm before) | 3.32 µm, 2 fingers (2.64 µm, 1 finger) | 0.19 µm/µm² |
| 4 | 5.86 µm (5.892 µm) | 6.8 µm, 3 fingers (5.28 µm, 2 fingers) | 0.20 µm/µm² |
| 5 | 8.165 µm (8.033 µm) | 13.3 µm, 7 fingers (10.56 µm, 4 fingers) | 0.20 µm/µm² |

The sides and finger widths lie on the kit's 5 nm grid, so the layout and the schematic carry the same sizes. No finger is wider than 2.64 µm, which keeps the bank rows' height. The cell is now 208.9 µm × 158.3 µm.

Enlarging the MIMs alone was not enough. It centred the carries at tt (run b, 1.73%), but bit 3's carries then ran from −3.22% at the slow corner's top bands to +2.08% at the fast corner's low bands (run c). With 0.33 µm of switch a unit, the switch's on-resistance in series with a big MIM has an RC several times that of the low bits, so a big bit counts for less at the higher frequencies and at the slow corner. Widening the switches of bits 3 to 5 by 1.5 to 1.86 times reversed that trend (run d), which shows that the spread is set by the switch. The bank therefore gives bits 3 to 5 about 0.2 µm of switch for each µm² of MIM, and the MIMs are sized down to match. At this width bit 3's carries lie between 0 and +1.3% at every corner. The wider switches load the tap more in the off state, which the top bands can afford (see the figures below).

### Attempts

Every run is `signoff sim signoff/nundax.toml ring_carries --corner C` on the extracted ring. The steps are those across the carries into bits 3 to 5, at v_mid. The time is the sweep's wall time printed by the bench, on a machine shared with CI.

| run | bits 3, 4, 5: MIM side (µm), switch width (µm) / fingers | corner | carry_step_pct | carries (7→8, 15→16, 23→24, 31→32, 39→40, 47→48, 55→56, %) | sweep time |
|---|---|---|---|---|---|
| base | 4.542, 5.892, 8.033; 2.64/1, 5.28/2, 10.56/4 | tt | 2.94 | +1.07, −0.85, +0.86, −2.94, −0.13, −0.72, −1.56 | 120 s |
| a | 4.765, 6.345, 8.91; 2.9/2, 6.12/3, 13/5 | tt | 2.37 | +2.26, +0.85, +2.37, +2.32, +1.54, +1.61, −0.16 | 145 s |
| b | 4.53, 6.12, 8.435; 2.62/2, 5.7/3, 11.65/5 | tt | 1.73 | +1.11, +0.47, +0.92, −0.07, −0.16, +0.91, −1.73 | 130 s |
| c | 4.59, 6.12, 8.435; 2.69/2, 5.7/3, 11.65/5 | slow | 3.22 | +0.37, +0.21, −0.52, +0.91, −1.98, −0.05, −3.22 | 135 s |
| c | | fast | 2.08 | +1.82, +0.04, +2.08, −1.26, +1.46, +0.67, +0.31 | 125 s |
| d | 4.59, 6.12, 8.435; 5.0/2, 8.6/4, 17.5/7 | slow | 5.10 | +2.89, +0.23, +3.78, −1.22, +4.41, +0.85, +5.10 | 165 s |
| d | | fast | 5.76 | +2.49, −0.03, +3.46, −2.40, +4.01, +0.75, +5.76 | 145 s |
| e | 4.23, 5.86, 8.165; 3.32/2, 7.56/3, 15.75/7 | slow | 2.44 | +0.58, +0.88, +0.68, +1.41, +0.36, +2.44, +0.02 | 120 s |
| e | | fast | 1.45 | +0.76, +0.11, +1.17, −0.60, +0.97, +1.45, +1.27 | 125 s |
| f (the design) | 4.23, 5.86, 8.165; 3.32/2, 6.8/3, 13.3/7 | slow | 0.76 | +0.62, +0.23, +0.71, −0.76, +0.37, +0.69, +0.00 | 105 s |
| f | | fast | 1.29 | +0.79, −0.07, +1.22, −1.29, +1.02, +0.67, +1.27 | 125 s |
| f | | tt | 1.08 | +0.76, +0.07, +1.08, −1.07, +0.83, +0.74, +0.79 | 115 s |

Row band_carries (at most 2.3%) is met at every corner by run f, with 1.01 points of margin at the worst corner (fast).

## Checks

`signoff run signoff/ring.toml --only drc,lvs,pex` on the layout of run f passed all three checks: no DRC violation in the kit's deck (density and antenna rules not run), LVS matched, and 1197.1 fF of wiring capacitance (ring.wiring_fF, 1183.1 fF before). The extracted taps carry 42.3 to 48.3 fF, as before, and the bank nodes of tap_p0 carry 2.33, 3.47 and 4.75 fF for bits 3 to 5 (2.41, 3.16 and 4.13 fF before).

## Ring bench

The `ring` bench (`signoff sim signoff/nundax.toml ring --corner C`) was run on the extracted ring of run f at the slow and fast corners, one after the other. A first tt run was stopped after band 6, and tt was run again later on its own (below). The schematic figures are those of the note "Ring top and bottom bands" (ring bench, schematic).

| figure | slow, extracted | slow, schematic | fast, extracted | fast, schematic | limit |
|---|---|---|---|---|---|
| fmin_ghz (range_low) | 1.636 | 1.775 | 2.222 | 2.363 | ≤ 2.4 |
| fmax_ghz (range_high) | 3.992 | 3.857 | 6.014 | 6.171 | ≥ 3.2 |
| curve_fmin_ghz | 1.574 | 1.698 | 2.108 | 2.233 | |
| curve_fmax_ghz | 4.086 | 3.957 | 6.212 | 6.403 | |
| overlap_pct (band_overlap) | 77.5 | 84.0 | 85.8 | 85.5 | ≥ 10 |
| max_step_pct (band_step) | 2.18 (bands 50 to 51) | 2.17 | 2.69 (bands 62 to 63), missed | 2.21 | ≤ 2.3 |
| min_span_pct | 7.31 (band 63) | 7.76 | 9.71 (band 63) | 10.50 | |
| CPU time | 24.9 min | 22.4 min | 30.0 min | 23.3 min | |

The ring bench at tt (run K, 36.6 CPU-minutes) gave fmin_ghz 1.876, fmax_ghz 4.936, curve_fmin_ghz 1.794, curve_fmax_ghz 5.076, overlap_pct 81.2, max_step_pct 2.49 (bands 54 to 55, missed) and min_span_pct 8.52, against 1.999, 4.892, 86.5 and 1.99% on the ring's schematic (ring bench, tt, in the CI run of the earlier version). Runs K are the ring benches at slow, fast and tt above and the ring_carries runs of run f.

At both corners the held range runs from band 0 to band 63 with no gap in 2.4 to 3.2 GHz. The slow corner's band 63 runs at 3.936 GHz at v_mid and tunes −3.51% and +3.80% over the window, just above the ring's own ±3.5%. The tuning gain over the window, at the band that band search keeps for each lock frequency, is this.

| target | slow | fast |
|---|---|---|
| 2.4 GHz | band 29, 299 MHz/V | band 6, 361 MHz/V |
| 2.8 GHz | band 40, 332 MHz/V | band 18, 421 MHz/V |
| 3.2 GHz | band 49, 355 MHz/V | band 28, 477 MHz/V |

The loop presets were made on the schematic ring, which put the 2.8 GHz lock in band 41 at the slow corner with 323 MHz/V of local slope, so they must be made again with `make presets` on the extracted ring.

## Open points

Row band_step is missed at the fast corner by 0.39 points (2.69% against 2.3%). Every step of bit 0 from band 42 up is 2.28% to 2.69% there, and the steps of bit 1 reach 2.34%, while the carries into bit 2 are only 0.20% to 0.45%. Bits 0 and 1 weigh too much against bit 2 on the extracted ring, as their sides (1.65 and 1.6 µm) were set above the bank's scaling for the estimated bank-node load. The change to try is bit 0 at about 1.5 µm and bit 1 at about 1.475 µm, with bits 3 to 5 about 8% smaller in area and their switches scaled with them (4.08, 5.625 and 7.84 µm sides, 3.05, 6.24 and 12.25 µm switches). It was drawn but not simulated, and is not in the design.

## Presets and the loop

The presets bench ran on this bank at every corner (`signoff sim signoff/nundax.toml presets --corner C`, 39, 49 and 52 CPU-minutes at tt, slow and fast), and `benches/presets.py --write` made `tests/cases/loop_presets.toml` from those runs.

| corner | lock band | pump code | vctrl at lock | local gain |
|---|---|---|---|---|
| tt | 30 | 24 | 1.173 V | 371.5 MHz/V |
| slow | 43 | 24 | 1.054 V | 307.8 MHz/V |
| fast | 18 | 19 | 1.234 V | 406.7 MHz/V |

The loop bench then ran on the extracted ring with these presets, one corner a run (runs L, `signoff sim signoff/nundax.toml loop --corner C`, the three corners side by side).

| figure | tt | slow | fast |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| step_error_pct (model_agreement, at most 20) | 6.65 | 9.37 | 5.23 |
| settle_us | 2.304 | 2.624 | 2.176 |
| freq_error_ppm | −5.41 | −10.38 | −0.57 |
| count_errors, correction_sign_ok | 0, 1 | 0, 1 | 0, 1 |
| dj_pp_ps (stretch, at most 30) | 57.89 | 147.54 | 53.42 |
| model_dj_pp_ps | 5.57 | 3.70 | 6.59 |
| cpu_minutes | 62.98 | 59.96 | 80.28 |

On the ring's schematic the same bench took 54.2, 54.8 and 60.9 CPU-minutes, so the extracted ring costs 10 to 30% more.

## Planted fault 2

The benches simulate the extracted layout, so a swap of bits 3 and 4 in the schematic alone no longer reached them: with the old patch applied, `ring_carries` at tt gave 1.08%, the clean figure. The patch now makes the same swap in the layout script too, and the fault's build runs `make netlists layout`. On a patched copy of this version `ring_carries` at tt gave 23.75%.

## Sweep time

The extracted ring roughly doubles the cost of a sweep point (the model bench's 82-point sweep took 445 s on the schematic ring and about 930 s on the extracted one at tt), so the sweep is now split over four ngspice processes, one thread each, with every point still starting from its own reset. On `ring_carries` at tt the split gave the same 1.0789% in 65 s of wall time, against about 115 s in one process. KLU (`.options klu`) was tried on the point deck to cut the step cost, and its operating point stopped on a singular matrix at vtoi's input diode, so the deck keeps the default solver.

## Open points

The band_step row is missed at tt and fast, and stands in the pending list. The phases, power, noise and model benches have not been run on the extracted ring outside CI.
