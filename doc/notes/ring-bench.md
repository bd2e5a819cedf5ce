# Ring band sweep

The ring bench simulates the oscillator (vtoi, ring and the twelve phase buffers of `spice/vco.spice`) in every one of its 64 bands at three control voltages, and reports the range that the loop can hold after band search and the overlap between adjacent bands. It is a command bench, `benches/ring_sweep.py`, that runs the deck template `benches/ring_point.sp` and measures with `nundax/ring_figures.py`.

## Set-up

The deck is the oscillator's one-point bench with the band and the control voltage turned into parameters. Every phase output carries 100 fF (four 15 fF sampler inputs and 40 fF of wire), the divider clock outputs carry 15 fF each, and the band bits are driven at vdd_lv through 1 kΩ. The bias is a 250 µA unit-tail replica for vbn and 50 µA into vtoi. The ring is started by an `.ic` on its first tap.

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

The bench was run on the schematic netlists at the three standard corners, with the ring that has no fixed tap capacitor (see the note on the ring's top and bottom bands). It has not been run on an extracted ring or at the crossed corners.

| corner | fmin_ghz | fmax_ghz | curve_fmin_ghz | curve_fmax_ghz | overlap_pct | max_step_pct | min_span_pct | CPU time |
|---|---|---|---|---|---|---|---|---|
| tt (2.5 V, 27 °C) | 1.930 | 5.076 | 1.850 | 5.238 | 85.2 | 2.06 | 9.13 | 12.9 min |
| slow (2.375 V, 125 °C) | 1.641 | 3.999 | 1.585 | 4.103 | 76.7 | 2.39 | 7.73 | 14.4 min |
| fast (2.625 V, −40 °C) | 2.322 | 6.374 | 2.207 | 6.613 | 87.2 | 2.19 | 10.48 | 20.0 min |

At every corner the held range runs from band 0 to band 63 with no gap inside it, and it covers 2.4 to 3.2 GHz. Every band is monotonic in code. The slow corner's band 63 is at 3.944 GHz at v_mid, and the fast corner's band 0 at 2.354 GHz. The narrowest band is band 63 at every corner, and it tunes at least 3.68% on each side (slow, below v_mid).

The largest step at the slow corner, 2.39% from band 47 to band 48, is over the ring's own 2.3%. The top band reaches 6.61 GHz at the fast corner, which sets what the divider must follow during band search. An extracted ring will be slower, so range_high at the slow corner must be checked again once the ring is drawn.

## Running it by hand

Concatenate the leaf-cell netlists into one file with their top `.subckt` lines restored, then run the script from the project root with the variables that `signoff` would set:

```
SIGNOFF_HEADER=header_tt.spice SIGNOFF_NETLIST=net.spice SIGNOFF_DIR=run/tt \
SIGNOFF_CORNER=tt SIGNOFF_VDD=2.5 SIGNOFF_VDD_LV=1.2 PDK=ihp-sg13g2 \
build/venv/bin/python benches/ring_sweep.py
```

A `.spiceinit` that loads the kit's OSDI models and sets `num_threads=1` must be found through `SPICE_USERINIT_DIR`. The deck, its log and one waveform file for each point (`band05_high.txt`) are left in `$SIGNOFF_DIR`.

The script exits non-zero when ngspice fails or reports an error, when a point's waveform is missing, holds fewer than three cycles after 2 ns or ran at the wrong control voltage, when the sweep lacks a band, or when no target in 2.4 to 3.2 GHz can be held. The tests in `tests/test_ring_figures.py` check the measurement on sweeps with hand-worked answers.
