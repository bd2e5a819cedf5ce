# Ring band sweep

The ring bench simulates the oscillator (vtoi, ring and the twelve phase buffers of `spice/vco.spice`) in every one of its 64 bands at three control voltages, and reports the range that the loop can hold after band search and the overlap between adjacent bands. It is a command bench, `benches/ring_sweep.py`, that runs the deck template `benches/ring_point.sp` and measures with `nundax/ring_figures.py`.

## Set-up

The deck is the oscillator's one-point bench with the band and the control voltage turned into parameters. Every phase output carries 100 fF (four 15 fF sampler inputs and 40 fF of wire), the divider clock outputs carry 15 fF each, and the band bits are driven at vdd_lv through 1 kΩ. The bias is a 250 µA unit-tail replica for vbn and 50 µA into vtoi at every corner, which are the bias cell's values at tt. The weighted bias cell gives 44.05 µA and 215.9 µA at the slow corner and 57.47 µA and 283.0 µA at the fast corner (bias bench, schematic), so the bench runs the slow corner's ring about 1.6% fast at its top band. The ring is started by an `.ic` on its first tap.

The control window is v_mid ± 0.44 V, where v_mid = 0.48 × vdd of the corner. Each band is simulated at the low end, at v_mid and at the high end. All 192 points run in one ngspice process, one after another, with `alterparam` and `reset`. Each point is a 4.5 ns transient with trap and a 5 ps maximum step. The frequency is the mean over the whole cycles of ph_p0 − ph_n0 after 2 ns, because before then it is still up to 0.2% below its settled value.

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

The held range is the set of targets that band search can select and the loop can then hold. For a target f, band search keeps the band whose frequency at v_mid lies nearest to f, and accepts it only within ±1.4% of f (its count window). The target is held when that band is accepted and its tuning curve over the window reaches at least 1.7% beyond f on each side, down to 0.983 f and up to 1.017 f. The reserve is needed on both sides because the 1% relock step and the drift can go either way. The curve is taken as straight between the three simulated points, so its reach is set by the lowest and highest of them. fmin_ghz and fmax_ghz are the ends of the held piece that reaches furthest into 2.4 to 3.2 GHz. They are computed exactly from each band's interval of held targets, so no grid of targets limits their resolution.

The bench prints the held range with the band at each end, and then every stretch of 2.4 to 3.2 GHz that is not held. When the span is held in one piece, it prints "no gap" instead. curve_fmin_ghz and curve_fmax_ghz are the extremes of the tuning curves themselves, and curve_fmax_ghz is the highest frequency that the divider must follow during band search.

A band's span runs from its frequency at one end of the window to its frequency at the other. Only pairs in which at least one band reaches into 2.4 to 3.2 GHz count towards overlap_pct. A gap between two bands gives a negative overlap. The rows range_low, range_high and band_overlap judge fmin_ghz, fmax_ghz and overlap_pct. The other figures are printed for the ring's own targets (steps of at most 2.3% and at least ±3.5% of tuning in every band).

Before the figures, the bench prints one line for each band with its three frequencies, its span, and the step and overlap to the next band.

## Results

The bench was run on the schematic netlists at the slow and fast corners with the bank of the note "Ring top and bottom bands" (bits 3 to 5 as single MIMs, 0.45 fF a unit of bottom-plate load, 24 fF of tap wire). At tt it failed on "singular matrix" warnings in its log (see that note) and gave no figures. It has not been run on an extracted ring or at the crossed corners.

| corner | fmin_ghz | fmax_ghz | curve_fmin_ghz | curve_fmax_ghz | overlap_pct | max_step_pct | min_span_pct | CPU time |
|---|---|---|---|---|---|---|---|---|
| slow | 1.775 | 3.857 | 1.698 | 3.957 | 84.0 | 2.17 (bands 55 to 56, downward) | 7.76 | 22.4 min |
| fast | 2.363 | 6.171 | 2.233 | 6.403 | 85.5 | 2.21 (bands 54 to 55) | 10.50 | 23.3 min |

At both corners the held range runs from band 0 to band 63 with no gap inside it, and it covers 2.4 to 3.2 GHz. The slow corner's band 63 is at 3.803 GHz at v_mid, and the fast corner's band 0 at 2.396 GHz. The narrowest band is band 63 at both corners, and it tunes at least 3.70% on each side (slow, below v_mid). The bands are no longer monotonic in code at the carries of bits 3 and 5 (down by up to 2.17% at slow), see the note on the ring's top and bottom bands. The top band reaches 6.40 GHz at the fast corner, which sets what the divider must follow during band search. An extracted ring will be slower, so range_high at the slow corner must be checked again once the ring is drawn.

## Running it by hand

Concatenate the leaf-cell netlists into one file with their top `.subckt` lines restored, then run the script from the project root with the variables that `signoff` would set:

```
SIGNOFF_HEADER=header_tt.spice SIGNOFF_NETLIST=net.spice SIGNOFF_DIR=run/tt \
SIGNOFF_CORNER=tt SIGNOFF_VDD=2.5 SIGNOFF_VDD_LV=1.2 PDK=ihp-sg13g2 \
build/venv/bin/python benches/ring_sweep.py
```

A `.spiceinit` that loads the kit's OSDI models and sets `num_threads=1` must be found through `SPICE_USERINIT_DIR`. The deck, its log and one waveform file for each point (`band05_high.txt`) are left in `$SIGNOFF_DIR`.

The script exits non-zero when ngspice fails or reports an error, when a point's waveform is missing, holds fewer than three cycles after 2 ns or ran at the wrong control voltage, when the sweep lacks a band, or when no target in 2.4 to 3.2 GHz can be held. The tests in `tests/test_ring_figures.py` check the measurement on sweeps with hand-worked answers.
