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

The sides and finger widths lie on the kit's 5 nm grid, so the layout and the schematic carry the same sizes. No finger is wider than 2.64 µm, which keeps the bank rows' height. The cell was then 208.9 µm × 158.3 µm. The section "Band step" below scaled bits 3 to 5 down again, with bits 0 and 1, for row band_step.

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

## Band step

Row band_step bounds the largest step at v_mid between adjacent bands at 2.3%. The bank above (run f) missed it at tt and fast. There every step of bit 0 from band 42 up was 2.28% to 2.69%, and the carries into bit 1 reached 2.34%, while the carries into bit 2 were only 0.20% to 0.45%. Bits 0 and 1 weighed too much against bit 2, because their sides (1.65 and 1.6 µm) had been set above the bank's scaling for the estimated bank-node load.

The relative step of one unit is largest in the top bands, where the least capacitance hangs on the taps, so the top of the fast corner sets the row. The bank must also keep range_low at the fast corner, whose bottom band rises as the bank shrinks. In attempt 2 bits 0 and 1 went to 1.5 and 1.475 µm, and bits 3 to 5 lost about 8% of their area with their switches (4.08, 5.625 and 7.84 µm sides, 3.05, 6.24 and 12.25 µm switches). Attempt 3 took bits 0 and 1 to 1.46 µm, the side of bit 2's units. A side of 1.45 µm failed the kit's DRC (TopMetal1 width 1.64 µm over the MIM), so 1.46 µm is the smallest unit that the bank can draw.

Every run below is `signoff sim signoff/nundax.toml ring --corner C` and `ring_carries --corner C` on the extracted ring, with the sweep at its 5 ps step, after `signoff run signoff/ring.toml --only drc,lvs,pex` passed on the same layout.

| attempt | bits 0, 1 (µm) | corner | max_step_pct | fmin_ghz | fmax_ghz | overlap_pct | carry_step_pct |
|---|---|---|---|---|---|---|---|
| 1 (run f) | 1.65, 1.6 | tt | 2.49 (missed) | 1.876 | 4.936 | 81.2 | 1.08 |
| 1 | | slow | 2.18 | 1.636 | 3.992 | 77.5 | 0.76 |
| 1 | | fast | 2.69 (missed) | 2.222 | 6.014 | 85.8 | 1.29 |
| 2 | 1.5, 1.475 | tt | 2.16 | 1.992 | 4.997 | 84.6 | 1.15 |
| 2 | | slow | 1.93 | 1.742 | 4.038 | 80.9 | 0.89 |
| 2 | | fast | 2.31 (missed) | 2.355 | 6.095 | 87.5 | 1.35 |
| 3 (the design) | 1.46, 1.46 | tt | 2.07 | 1.995 | 4.998 | 84.8 | 1.10 |
| 3 | | slow | 1.86 | 1.744 | 4.040 | 81.6 | 0.76 |
| 3 | | fast | 2.24 | 2.358 | 6.097 | 88.8 | 1.32 |

Attempt 3 meets band_step at every corner, with 0.06 points of margin at fast (bands 62 to 63). The sweep now takes 8 ps steps (benches/ring_sweep.py), and the same benches at that step on the same layout (runs P of the README) gave max_step_pct 2.07, 1.85 and 2.21, fmin_ghz 1.994, 1.743 and 2.357, fmax_ghz 4.984, 4.031 and 6.068 and carry_step_pct 1.10, 0.76 and 1.32 at tt, slow and fast. Band 63 runs at 3.975 GHz at v_mid at the slow corner there. range_low at fast keeps 1.7% of margin (2.358 against 2.4 GHz), which is the price of the smaller bank. The ring's schematic and its layout script carry the same sizes, and the cell is now 204.2 µm × 157.6 µm.

## Presets and the loop

### Presets on the ring with its plate pull-ups

`make presets` ran again once every bank plate had its pull-up (run Q2 of the README) and wrote `tests/cases/loop_presets.toml`.

| corner | lock band | pump code | vctrl at lock | local gain | power band | power pump code | power vctrl |
|---|---|---|---|---|---|---|---|
| tt | 27 | 20 | 1.232 V | 373.6 MHz/V | 37 | 21 | 1.265 V |
| slow | 42 | 24 | 1.125 V | 307.4 MHz/V | 51 | 25 | 1.120 V |
| fast | 13 | 19 | 1.298 V | 401.7 MHz/V | 24 | 19 | 1.291 V |

Its first try stopped at slow with "band 42 does not reach 2.8000 GHz inside the preset span". Band 42 read 2.8063 GHz at the low end of the span, 0.3% below its reading in the middle, where its neighbours tuned 2.3% over the same step. The bench ran all nine points of a search in one run, 15 ns a point with 6 ns of settling, and band 42 was the first point after the step from band 41, which sets bit 1. Over that slot the ring's frequency was still falling by about 1%, and it settled over about 30 ns. The same settling after a band change most likely stopped the power search at slow on the bank before (band 50), which was not run again on that bank. A slot that changes the band now lasts 60 ns, and each point's two half windows must agree within 1000 ppm where the point chooses a band and within 100 ppm where it sets the lock point, or the bench stops. The first try at 100 ppm for every point stopped at tt and slow on points 0.2 V of vctrl after the previous one, whose window still moved by about 100 ppm. These points only choose a band, whose count is accepted within 1.4%, so the split limit serves them, while the lock points, 5 mV apart, settle well inside 100 ppm. With that, the slow corner has power presets again.

`make presets` ran on the bank of attempt 3 (run Q of the README) and wrote `tests/cases/loop_presets.toml`.

| corner | lock band | pump code | vctrl at lock | local gain |
|---|---|---|---|---|
| tt | 27 | 20 | 1.140 V | 375.6 MHz/V |
| slow | 41 | 24 | 1.103 V | 309.3 MHz/V |
| fast | 13 | 19 | 1.256 V | 404.0 MHz/V |

At the slow corner the search for the power run's band (N = 25.6) stopped with "band 50 does not reach 3.2000 GHz inside the preset span", so the file has no power presets at slow. The power row is read at tt only. In the second of its runs with the divider, band 50 read 3.2200 GHz at the low end of the preset span and 3.2161 GHz in its middle, where the first run had read 3.1485 and 3.2173 GHz, so the first point of that run looks wrong rather than the band. The cause has not been traced (pending `presets-power-slow`). In the CI run of this bank (run C of the README) the loop locked at every corner on these presets, with step_error_pct 7.07, 8.10 and 4.69% at tt, slow and fast, and dj_pp_ps 110.98, 73.20 and 13.54 ps, in 55.1, 52.7 and 70.8 CPU-minutes.

### Presets and loop of the bank before

The presets bench ran on the bank of attempt 1 at every corner (`signoff sim signoff/nundax.toml presets --corner C`, 39, 49 and 52 CPU-minutes at tt, slow and fast), and `benches/presets.py --write` made `tests/cases/loop_presets.toml` from those runs.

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

The phases, power, noise and model benches have not been run on the extracted ring outside CI.
