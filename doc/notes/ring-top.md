# Ring top and bottom bands

The ring's 64 bands must reach 3.7 GHz at v_mid at the slow corner in the top band, and must still hold 2.4 GHz at the fast corner in the ring bench's sense (some band within ±1.4% of the target at v_mid, with 1.7% of tuning beyond it on each side). Every band must tune at least ±3.5% over v_mid ± 0.44 V, adjacent bands may be at most 2.3% apart, band_overlap must stay at or above 10%, and the taps must swing at least 250 mV single-ended. The ring keeps its four differential HBT CML stages and its tuning by the tail share from vtoi.

## Design

The 35 fF MIM on each tap (CF0 to CF7) is removed. It was a third of the fixed tap load, and without it the slow corner's top band runs at 4.20 GHz instead of 3.11 GHz at v_mid. The tap wire estimate is raised from 10 fF to 15 fF from a floor plan (see below), and the bank grows to bring the bottom band back below 2.4 GHz at the fast corner.

| change | before | after | reason |
|---|---|---|---|
| fixed tap MIM, CF0 to CF7 | 4.8 µm square, about 35 fF | removed | it set the top band |
| tap wire, CW*_0 and CW*_1 | 10 fF | 15 fF | floor-plan estimate |
| bit 0 cap side | 1.39 µm | 1.73 µm | bank scaling, then carries matched to the unit step |
| bit 1 cap side | 1.33 µm | 1.545 µm | as bit 0 |
| bit 2 and bit 3 cap side | 1.30 µm | 1.46 µm | bank area about 1.25 times |
| bit 4 cap side | 1.28 µm | 1.43 µm | as above |
| bit 5 cap side | 1.27 µm | 1.42 µm | as above |
| vtoi steering tails MPS, MPR | 8 µm (10 µA) | 10 µm (12.5 µA) | tuning of the top bands at the slow corner |
| vtoi degeneration RS | 80 µm | 64 µm | scaled with the tails |

The switches keep their size (0.6 µm per unit). With 0.75 µm switches (run a) the slow corner's top band fell to 3.79 GHz, against 3.96 GHz for a bank of nearly the same size with the old switches (run c), because of the switches' off-state capacitance.

The bank stays binary-weighted. With the old side trims scaled by the same factor, every carry was 1.2 to 1.6 unit steps at tt (bit 5 at 1.59, bit 4 at 1.58), because the fixed bank-node wire and the off switch take a larger share of a small capacitor than of a large one. The carries then gave the largest steps (2.45% from band 47 to 48 at tt). Bits 0 and 1 were grown until the carries came close to the unit steps at tt and at the fast corner. At the fast corner the carries are now slightly smaller than the unit steps, so the largest step there is a unit step near the top. At the slow corner they are still larger (see the results).

A weighting other than binary does not help here. The unit step at the top band sets the largest step, and a sub-binary bank only makes the carries smaller than it, while a super-binary bank makes them larger. With 6 bits, super-binary carries sized to the 2.3% limit widen the bank by only a few percent over a binary one.

### Tap wire from the floor plan

The four stages are placed in a 2 × 2 block, so that the wrap-around tap is no longer than the others. Each tap's bank is placed beside its stage, and the twelve phase buffers are placed in a row below the block.

| piece of each tap | length |
|---|---|
| stage output to the next stage's input pair | 25 µm |
| along its own bank | 20 µm |
| to its three buffer inputs | 65 µm |
| total, Metal3 beside its complement | 110 µm |

At about 0.13 fF/µm (area, fringe and coupling to the complementary tap) this gives 14 fF, which is rounded up to 15 fF on each tap. The emitter nodes keep their 2 fF. The estimate must be replaced by the extracted figure once the ring is drawn.

### Tuning

With the capacitance alone changed, the slow corner's top band tuned only −3.05% and +3.28% over the window, below the ±3.5% that every band needs (the old ring was already at −3.15% in band 63). The steering tails in vtoi are raised from one unit to 1.25 units and the degeneration is shortened in the same ratio, so that the pair still steers fully over the same window. The gain of the oscillator rises by about a quarter with it (tt, band 32: 387 MHz/V), so calibration's pump code and the loop presets move. `tests/cases/loop_presets.toml` was not generated again with this ring, and must be remade with `make presets`.

## Attempts

The single points below were run with a short deck of the ring bench's set-up (benches/ring_point.sp with vctrl set directly, 4.5 ns, frequency after 2 ns), one ngspice process per list of points. The tap swing is the peak-to-peak of tap_p0 after 2 ns. Runs a to f were made, by mistake, without the three filter capacitors of vtoi. Run g adds them back and moves the frequencies by less than 0.03%.

| run | change | points (GHz at v_mid unless said) |
|---|---|---|
| base | schematic before the change | slow band 63: 3.1137, lo 3.0157; slow band 0: 1.6751 |
| CF removed | CF0 to CF7 deleted, nothing else | slow band 63: 4.2002, band 62: 4.1593, band 0: 1.9711; fast band 0: 2.8383, band 63: 6.7468 |
| a | bank sides × 1.131, switches 0.75 µm, tap wire 15 fF | fast band 0: 2.3150; slow band 63: 3.7882 (−3.08%, +3.32%) |
| b | bank sides × 1.10, switches 0.6 µm | fast band 0: 2.4370 (not held at 2.4 GHz); slow band 63: 3.9652 |
| c | bank sides × 1.12 | fast band 0: 2.3847 (lo 2.2606, hi 2.5133); slow band 63: 3.9593 (−3.05%, +3.28%, fails ±3.5%) |
| d | c with the vtoi tails at 1.25 units, RS 64 µm | slow band 63: 3.9453 (−3.69%, +4.04%); tt steps 2.16% (31 to 32), 2.45% (47 to 48), 2.36% (55 to 56), over 2.3% |
| e | d with bit 0 at 1.67 µm, bit 1 at 1.535 µm | tt largest step 2.15% (59 to 60), carries still 1.1 to 1.25 unit steps |
| f | e with bit 0 at 1.73 µm, bit 1 at 1.545 µm | fast band 0: 2.3542, band 1: 2.3839; fast largest step 2.19%; slow band 63: 3.9424 (−3.68%, +4.04%) |
| g | f with the vtoi filter caps, as built from the schematics | slow band 63: 3.9435 (lo 3.7982, hi 4.1030); fast band 0: 2.3540 (lo 2.2065), band 63: 6.2852 |
| h | g with the switches of bits 0 and 1 at 0.9 µm and 0.7 µm per unit | slow steps 1.78% (31 to 32), 1.62% (47 to 48); fast step 2.57% (56 to 57), over 2.3%; not put into the schematic |

Run d was also simulated at vctrl = 0 V and vctrl = vdda in bands 0 and 63 at every corner. The ring oscillated at all twelve points, with the lowest tap swing 310 mV (slow, band 0, vctrl = vdda) and the lowest frequency 1.53 GHz (slow, band 0, 0 V).

## Ring bench results

The ring bench (`signoff sim signoff/nundax.toml ring`) was run on the schematic netlists of run g, one corner at a time.

| corner | fmin_ghz | fmax_ghz | curve_fmin_ghz | curve_fmax_ghz | overlap_pct | max_step_pct | min_span_pct | sweep time |
|---|---|---|---|---|---|---|---|---|
| tt | 1.930 | 5.076 | 1.850 | 5.238 | 85.2 | 2.06 (bands 59 to 60) | 9.13 | 12.9 min |
| slow | 1.641 | 3.999 | 1.585 | 4.103 | 76.7 | 2.39 (bands 47 to 48) | 7.73 | 14.4 min |
| fast | 2.322 | 6.374 | 2.207 | 6.613 | 87.2 | 2.19 (bands 56 to 57) | 10.48 | 20.0 min |

At every corner the held range runs from band 0 to band 63 with no gap in 2.4 to 3.2 GHz, so rows range_low, range_high and band_overlap are met on the schematic. The slow corner's band 63 is at 3.944 GHz at v_mid. At the fast corner band 0 is at 2.354 GHz and band 1 at 2.384 GHz, so 2.4 GHz is held by band 1. The least tuning of any band is in band 63 at every corner: −4.47% and +4.66% at tt, −3.68% and +4.04% at slow, −5.26% and +5.22% at fast.

One of the ring's own targets is missed. At the slow corner the carries of bits 5 and 4 are 2.28% (bands 31 to 32) and 2.39% (bands 47 to 48), over the 2.3% limit, while the unit steps there are about 1.4%. Bits 0 and 1 were grown at a fixed switch size, and at the slow corner the switch's higher on-resistance takes more from those caps at high frequency, so the low bits weigh less near the top of the bank.

Run h scaled the switches of bits 0 and 1 with their caps (0.9 µm and 0.7 µm per unit). At the slow corner the carries fell to 1.78% (bands 31 to 32) and 1.62% (bands 47 to 48), but the unit step at the fast corner grew to 2.57% (bands 56 to 57). Run h was not put into the schematic. The next step is to keep the scaled switches and bring the caps of bits 0 and 1 back towards the bank's scaling, then run the ring bench at all three corners again.

The tap swing was not measured by the ring bench. At every single point above, including bands 0 and 63 at vctrl = 0 V and vctrl = vdda, it was 310 mV or more.

The top band now reaches 6.61 GHz at the fast corner and 5.24 GHz at tt, against 5.10 GHz and 4.06 GHz before, and the divider must follow it during band search.

## Planted fault 2

The patch `tests/faults/band_bits.patch` swaps the gate labels of the level shifters of band bits 3 and 4 in `cells/ring.sch`, so that bit 3 switches the 16-unit caps and bit 4 the 8-unit caps. Its netlist was simulated by hand at tt in bands 14 to 17 and 22 to 25, at the window's ends and middle.

| bands | overlap with the fault | overlap without it |
|---|---|---|
| 15 to 16 | 238.5% (band 16 falls to 2.134 GHz) | 88.4% |
| 23 to 24 | 3.4% | 87.5% |

The whole ring bench script was then run by hand at tt on the patched ring's netlist (12.8 min). It printed overlap_pct = −38.439 (bands 39 and 40, a gap from 3.452 to 3.595 GHz) and max_step_pct = 23.35, so band_overlap fails. fmin_ghz (1.930) and fmax_ghz (5.076) did not move and the bench still found no gap in 2.4 to 3.2 GHz, because band search picks bands by their frequency and not by their code. Only band_overlap catches this fault, and the fault entry is aimed at that row.
