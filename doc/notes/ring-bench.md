# Ring band sweep

The ring bench simulates the oscillator (vtoi, ring and the twelve phase buffers of `spice/vco.spice`) on the bias cell in every one of its 64 bands at three control voltages, and reports the range that the loop can hold after band search and the overlap between adjacent bands. It is a command bench, `benches/ring_sweep.py`, that runs the deck template `benches/ring_point.sp` and measures with `nundax/ring_figures.py`. The same script runs two short benches on the same deck, `ring_carries` (`--carries`) and `ring_bottom` (`--bottom`), and the ring bench itself also runs the power-up legs of the row start_diff.

## Set-up

The deck is the oscillator's one-point bench with the band, the control voltage and the start turned into parameters. Every phase output carries 100 fF (four 15 fF sampler inputs and 40 fF of wire), the divider clock outputs carry 15 fF each, and the band bits are driven at vdd_lv through 1 kΩ.

The bias comes from the bias cell, as in the product. vtoi takes ib_vtoi through a zero-volt probe, and the phase buffers' tails take vbn. ib_cp flows into a copy of the pump's reference input branch (XRBN, XMNC_ref, XMNS_ref and XMNM_ref of `cells/cp.sch`), so the deck must follow any change to that branch. The copy draws exactly the pump's own current, 50.266 µA, where a 10 kΩ stand-in draws 50.376 µA (tt, schematic, operating point). ib_vtoi and vbn do not move with that load in any digit that ngspice prints. The divider's tails, which also hang on vbn in the product, are not in the deck. At tt vbn is 0.9618 V in the deck and in the model fit's bias deck, which loads it with 160 unit tails.

The ring is started by a 1 mA pulse of 30 ps from tap_n0 into tap_p0, 20 ps into the run. The pulse leaves the operating point alone. On the earlier stand-in bias sources it gives bands 7, 31 and 32 within 0.01% of the frequencies that the earlier `.ic` on tap_p0 gave (tt, extracted ring). The `.ic` is gone because it left no operating point at the fast corner once vtoi took the bias cell's 57.5 µA (design note "Model bench at three corners"). Every node has a 1 TΩ shunt, which gives the floating plates of the off bank bits a path for the operating point.

From zero, the operating point of the deck with the bias cell failed now and then at the slow corner. Dynamic and true gmin stepping and source stepping all failed, with ngspice naming the bias cell's Vbe transistor. A hand-run sweep of the 192 operating points alone (slow, extracted ring) failed in two, band 27 at the window's high end and band 56 at its low end, and the model bench's ring sweep stopped on band 56 at the low end. The bench therefore runs the bias cell alone first and gives its vbn to every point as a `.nodeset`. ngspice releases a nodeset after its first solution, so the operating point is still the circuit's own. With it all 192 points converged at slow, each to the same vbn (0.8711 V) and ib_vtoi (44.11 µA) as the points that converged without it.

The control window is v_mid ± 0.44 V, where v_mid = 0.48 × vdd of the corner. Each band is simulated at the low end, at v_mid and at the high end. The 192 points run in four ngspice processes of one thread each, one point after another with `alterparam` and `reset`. Each point is a 4.5 ns transient with trap and an 8 ps largest step. The frequency is the mean over the whole cycles of ph_p0 − ph_n0 after 2 ns. From 2 to 4.5 ns it reads 0.01 to 0.04% below the same point's value from 7 to 10 ns (bands 0, 32 and 63 at tt, slow and fast, extracted ring).

Every point's waveform file holds time, ph_p0 − ph_n0, the control source and the current into vtoi. The bench prints that current over all points, and the model fit holds its ring table at it.

The ring, ring_carries and model benches run many of the same points at a corner. Each waveform from the operating point is therefore kept in `build/ring_points` under a digest of the corner's header (its comment lines aside), the subcircuits that the deck reaches, the deck's text and the point. Before it simulates, a bench claims each point that is not there yet, copies the points that are, and waits for those that another running bench has claimed. A claim whose process has ended is taken over. Every point starts from its own reset, so a copied waveform is the one that the bench would have made itself.

## Figures

| figure | meaning |
|---|---|
| fmin_ghz | lowest target of the held range |
| fmax_ghz | highest target of the held range |
| curve_fmin_ghz | lowest frequency of any band over the window |
| curve_fmax_ghz | highest frequency of any band over the window |
| overlap_pct | worst overlap of adjacent bands, as a share of the lower band's span |
| max_step_pct | largest step in frequency between adjacent bands at v_mid, in either direction |
| min_span_pct | narrowest band span, as a share of that band's frequency at v_mid |
| carry_step_pct | largest step at v_mid across a carry into band bits 3 to 5 (`ring_carries`) |
| start_diff_pct | largest difference at v_mid between a start from the operating point and one from power-up (start legs of the ring bench) |

The held range is the set of targets that band search can select and the loop can then hold. For a target f, band search keeps the band whose frequency at v_mid lies nearest to f, and accepts it only within ±1.4% of f (its count window). The target is held when that band is accepted and its tuning curve over the window reaches at least 1.7% beyond f on each side, down to 0.983 f and up to 1.017 f. The reserve is needed on both sides because the 1% relock step and the drift can go either way. The curve is taken as straight between the three simulated points, so its reach is set by the lowest and highest of them. fmin_ghz and fmax_ghz are the ends of the held piece that reaches furthest into 2.4 to 3.2 GHz. They are computed exactly from each band's interval of held targets, so no grid of targets limits their resolution.

The bench prints the held range with the band at each end, and then every stretch of 2.4 to 3.2 GHz that is not held. When the span is held in one piece, it prints "no gap" instead. curve_fmin_ghz and curve_fmax_ghz are the extremes of the tuning curves themselves, and curve_fmax_ghz is the highest frequency that the divider must follow during band search.

A band's span runs from its frequency at one end of the window to its frequency at the other. Only pairs in which at least one band reaches into 2.4 to 3.2 GHz count towards overlap_pct. A gap between two bands gives a negative overlap. The rows range_low, range_high and band_overlap judge fmin_ghz, fmax_ghz and overlap_pct.

Before the figures, the bench prints one line for each band with its three frequencies, its span, and the step and overlap to the next band.

## Start from power-up

The ring bench compares 16 bands at v_mid: every eighth band from 0 to 56, band 63, and both sides of every carry into band bits 3 to 5. From the operating point it takes each band's v_mid point of its own sweep. Beside the sweep, the bands are run from power-up in two runs of eight neighbouring bands (0 to 31 and 32 to 63). Each run starts from zero with `uic`: the supplies, the band bits and the control voltage ramp up over 5 ns, the ring is kicked at 45 ns, and the first band is read over 147.5 to 150 ns. The band bits then step to the next band every 80 ns, as band search steps a running ring, and each band is read over the last 2.5 ns of its slot.

A 150 ns power-up for every band cost 47 minutes of ngspice CPU at tt, and the two stepped runs, 80 ns a band, cost 27 minutes (tt, extracted ring with the pull-ups, when a bench of its own, `ring_start`, ran them). The two stepped runs are the longest single processes of the ring's benches, so they start with the ring bench's sweep, which the sign-off runs first. At slow a band reached across a carry settles slowly. After the step from band 15 to band 16 the ring ran 25% fast for the first 5 ns and still 0.7% fast at 40 ns, with a time constant of about 8 ns, so a 40 ns slot read band 16 0.67% above its operating point (then the `ring_start` bench, slow, run M). The 80 ns slot leaves less than 0.01% of that. At 150 ns band 63 reads 0.02% above its 200 ns figure at slow and 0.003% at tt, both above the operating point's, so the shorter run can only enlarge the difference (hand runs of the bench's deck).

The bench prints both frequencies of each band and their difference in percent of the power-up frequency, and start_diff_pct is the largest difference in either direction. The row start_diff allows 0.2% at every corner. The pairs are read with the same functions as the ring bench, and `tests/test_ring_start.py` checks them on waveforms with known answers.

## Off bank plates from power-up

Before the bank plates had their pull-ups, the row start_diff failed. From the operating point the ring ran up to 2.37% slower than from power-up, and the difference grew with the weight of the bits that are set (each band from its own 200 ns power-up):

| band | from the operating point (GHz) | from power-up (GHz) | difference |
|---|---|---|---|
| 0 | 2.0106 | 2.0113 | −0.037% |
| 7 | 2.1811 | 2.1861 | −0.232% |
| 8 | 2.1993 | 2.2030 | −0.167% |
| 15 | 2.4055 | 2.4151 | −0.396% |
| 16 | 2.4069 | 2.4158 | −0.365% |
| 23 | 2.6503 | 2.6673 | −0.636% |
| 24 | 2.6794 | 2.6948 | −0.573% |
| 31 | 2.9784 | 3.0055 | −0.902% |
| 32 | 2.9484 | 2.9723 | −0.805% |
| 39 | 3.3010 | 3.3406 | −1.187% |
| 40 | 3.3266 | 3.3633 | −1.091% |
| 47 | 3.7545 | 3.8132 | −1.539% |
| 48 | 3.7757 | 3.8344 | −1.529% |
| 55 | 4.2813 | 4.3695 | −2.019% |
| 56 | 4.3065 | 4.3894 | −1.888% |
| 63 | 4.8760 | 4.9944 | −2.369% |

These are from the ring_start bench at tt on the extracted ring (start_diff_pct 2.3695, 47 minutes of ngspice CPU, 14 minutes of wall time on four processes).

The cause is the bank's off state. A set band bit turns its switch off, and the bottom plate of its MIM then has no DC path but the switch's leakage. From power-up the plate follows the tap's rise through the MIM and keeps that level (2.12 V for bit 5 of band 32 at tt), while an operating point puts it at 0 V. Band 0 has no bit set, and its 0.037% is the operating-point run's own settling after 2 ns. In silicon the plates leak towards ground, so the ring that powers up slows towards the operating point's ring over milliseconds (finding R24 of the design review).

The fix is a defined level on every off plate, a pull-up in the ring cell that conducts while the bit's switch is off (design note "Off bank plates of the ring"). With the pull-ups every band agrees within 0.1% at every corner:

| band | tt, operating point (GHz) | tt, power-up | slow, operating point | slow, power-up | fast, operating point | fast, power-up |
|---|---|---|---|---|---|---|
| 0 | 1.9935 | 1.9945 | 1.6769 | 1.6784 | 2.3815 | 2.3822 |
| 7 | 2.1751 | 2.1759 | 1.8260 | 1.8271 | 2.6003 | 2.6013 |
| 8 | 2.1802 | 2.1810 | 1.8291 | 1.8300 | 2.6071 | 2.6079 |
| 15 | 2.3971 | 2.3981 | 2.0038 | 2.0047 | 2.8723 | 2.8732 |
| 16 | 2.3898 | 2.3907 | 2.0050 | 2.0064 | 2.8549 | 2.8557 |
| 23 | 2.6435 | 2.6446 | 2.2077 | 2.2088 | 3.1655 | 3.1669 |
| 24 | 2.6578 | 2.6589 | 2.2144 | 2.2154 | 3.1864 | 3.1879 |
| 31 | 2.9642 | 2.9654 | 2.4500 | 2.4510 | 3.5710 | 3.5726 |
| 32 | 2.9336 | 2.9350 | 2.4410 | 2.4428 | 3.5139 | 3.5157 |
| 39 | 3.2940 | 3.2954 | 2.7127 | 2.7137 | 3.9697 | 3.9717 |
| 40 | 3.3028 | 3.3040 | 2.7136 | 2.7149 | 3.9836 | 3.9858 |
| 47 | 3.7311 | 3.7327 | 3.0186 | 3.0197 | 4.5438 | 4.5463 |
| 48 | 3.7600 | 3.7616 | 3.0470 | 3.0483 | 4.5688 | 4.5712 |
| 55 | 4.2600 | 4.2617 | 3.3855 | 3.3868 | 5.2344 | 5.2370 |
| 56 | 4.2751 | 4.2772 | 3.3826 | 3.3839 | 5.2692 | 5.2714 |
| 63 | 4.8274 | 4.8289 | 3.7334 | 3.7344 | 6.0279 | 6.0311 |
| start_diff_pct (%) | 0.0498 (band 56) | | 0.0878 (band 0) | | 0.0543 (band 40) | |

These are from the ring_start bench on the extracted ring with the pull-ups and the stepped power-up runs, 80 ns a band (run M of the README, 28.7 to 41.8 minutes of ngspice CPU a corner on a loaded machine). Band 0 differs by 0.05 to 0.09%, as much as any band, and has no bit set, so what remains is the settling of the operating-point run rather than the plates.

## Results

| figure | value | run |
|---|---|---|
| carry_step_pct | 1.0979% (band 23 to 24) | ring_carries bench, tt, extracted ring, 80 s of ngspice CPU |
| start_diff_pct | 2.3695% (band 63) before the plate pull-ups; 0.0498%, 0.0878% and 0.0543% at tt, slow and fast with them | ring_start bench, extracted ring, 47 minutes of ngspice CPU at tt before, run M after |
| fmin_ghz | 1.6668 (band 0) | ring bench, slow, extracted ring, 22 minutes of ngspice CPU |
| fmax_ghz | 3.8302 (band 63) | ring bench, slow, extracted ring |
| curve_fmin_ghz, curve_fmax_ghz | 1.6017, 3.9237 | ring bench, slow, extracted ring |
| overlap_pct | 80.286 (bands 54 and 55) | ring bench, slow, extracted ring |
| max_step_pct | 1.8371 (bands 50 and 51) | ring bench, slow, extracted ring |
| min_span_pct | 7.6762 (band 63) | ring bench, slow, extracted ring |
| ib_vtoi that vtoi took | 50.292 µA at tt, 44.113 µA at slow | ring_carries bench at tt, ring bench at slow |

At slow the held range runs from band 0 to band 63 with no gap in 2.4 to 3.2 GHz, and band 63 runs at 3.7766 GHz at v_mid. fmax_ghz is 5.0% below the 4.031 GHz of run D of the README, which fed the slow ring the stand-ins' 50 µA and 250 µA in place of the bias cell's 44.1 µA and its weighted tail. The ring bench starts every point from the operating point, so it reads the ring slower than the one that powers up, by up to 2.37% at tt (ring_start bench). The ring_start bench was run at slow and fast only with the pull-ups (run M).

The ring_start run at tt was made before the nodeset on vbn was added. Its frequencies from the operating point equal those of the ring_carries run after it in every shared band, to the digits printed.

With the bias cell in place of the stand-in sources, every carry band runs 0.6 to 0.9% slower at tt than on the version before this change (band 32 at 2.9484 against 2.9718 GHz, ring_carries bench, tt, extracted ring), and the carry steps move by at most 0.03 points. On the stand-in sources the new kick gives bands 7, 31 and 32 within 0.01% of the old figures, so the shift comes from the bias. vbn is 0.9618 V on the bias cell against 0.9460 V on the 250 µA stand-in (tt), which raises the buffers' tail current and their load on the taps.

## Running it by hand

Concatenate the leaf-cell netlists of the bias cell, vtoi, the ring and the phase buffer into one file with their top `.subckt` lines restored, then run the script from the project root with the variables that `signoff` would set:

```
SIGNOFF_HEADER=header_tt.spice SIGNOFF_NETLIST=net.spice SIGNOFF_DIR=run/tt \
SIGNOFF_CORNER=tt SIGNOFF_VDD=2.5 SIGNOFF_VDD_LV=1.2 PDK=ihp-sg13g2 \
build/venv/bin/python benches/ring_sweep.py
```

A `.spiceinit` that loads the kit's OSDI models and sets `num_threads=1` must be found through `SPICE_USERINIT_DIR`. The deck, its log and one waveform file for each point (`band05_high.txt`) are left in `$SIGNOFF_DIR`, and `--start` puts its two runs in `operating_point/` and `powerup/` below it. `benches/ring.sp` is the same set-up as a single deck with its own measures of swing, edges and supply current.

The script exits non-zero when ngspice fails or reports an error, when a point's waveform is missing, holds fewer than three cycles after its settling time, ran at the wrong control voltage or shows no bias current into vtoi, when the sweep lacks a band, or when no target in 2.4 to 3.2 GHz can be held. The tests in `tests/test_ring_figures.py`, `tests/test_ring_carries.py` and `tests/test_ring_start.py` check the measurements on sweeps and waveforms with hand-worked answers.
