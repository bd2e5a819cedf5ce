# Phase spacing bench

The `phases` bench measures the stretch row `phase_spacing`: the worst adjacent-phase spacing error of the eight phase outputs at 3.2 GHz, over the ring's mismatch samples, untrimmed, on transistors. The limit is 3 deg. The bench is the command `benches/phases.py` with the deck template `benches/phases.sp`. Its measurement is tested in `tests/test_phases.py`.

## Set-up

The deck holds the bias cell, the vco level of `spice/vco.spice` (vtoi, the ring, the eight phase buffers, the divider's clock buffer and the three dummy buffers), 100 fF on each of the 16 phase nets (four 15 fF sampler inputs and 40 fF of wire) and 15 fF on each divider clock net. The band bits are tied to vdd_lv or ground through 1 kΩ. The control voltage comes through 1 kΩ. The bias cell's ib_cp output goes into 10 kΩ, as in the presets bench.

The band, control voltage and tuning slope come from `[power.CORNER]` in `tests/cases/loop_presets.toml`, the N = 25.6 start points. The script reads them at run time, so the bench follows the presets each time they are generated again. It fails plainly when the file holds no `[power]` table, when that table is not for N = 25.6 (3.2 GHz), or when it has no entry for the corner.

The run starts from zero under `uic`. The supplies ramp up in 5 ns, and a 30 ps, 2 mA pulse into ph_p0 at 45 ns kicks the ring, as in the loop bench. Two findings set this start:

- **Bottom plates of the switched capacitors.** With the band switch off, the bottom plate of each bank capacitor floats. From power-up the tap's level couples onto it, and it sat at 1.68 to 2.13 V. An operating point (with the 1 TΩ shunts of the ring bench) puts it at 0 V instead. With that start the ring ran 1.8% slower: band 37 at 1.2376 V gave 3.1475 GHz against 3.2058 GHz from power-up (tt, no mismatch, 15 fF divider load). The eight spacings were also still 0.3 deg off 45 deg 15 ns after the kick. The presets are simulated from power-up, so the bench starts from power-up too.
- **The divider.** With the whole divider in place of the 15 fF loads (dividing by 25, from power-up), the ring ran at 3.2034 GHz against 3.2058 GHz, 0.07% slower (same point, at 115 ns). From an operating point the difference was also 0.07%. So the 15 fF loads stand in for the divider, as in the ring bench. The design note "Ring frequency and the load on vbn" puts a 1.4% rise on the divider's load on vbn. These runs did not show that. The change of start from an operating point to power-up gives about that much, so that note's cause should be checked again.

### Lock steps

In a mismatch sample the ring does not run at 3.2 GHz at the presets' control voltage. At the first lock step it was 4.3% slow to 3.2% fast over the ten samples at tt. With the presets' vctrl alone, a 1% frequency check would have failed most samples. The loop would pull such a ring back to 3.2 GHz, so the run does the same with the presets' band and two steps of vctrl. Each step measures 16 cycles of phase 0: the first from 85 ns, the second from 101 ns. 6 ns after each step starts, vctrl moves by (3.2 GHz − f) / K_vco, with the presets' K_vco. The control section uses ngspice's `stop`, `alter` and `resume`, so it is all one transient and one mismatch draw. At slow the ring only starts after its bias, about 62 ns, and its frequency settles within 0.05% of its value at 115 ns by about 85 ns. That sets the first step.

The band is the presets' one. The control voltage starts at the presets' value and is then stepped. `first_miss_pct` is the frequency error at the presets' vctrl, as the first step measured it. The 1% check is made on the final window. The bench fails plainly when the window's frequency is more than 1% from 3.2 GHz, and then prints no spacing.

When the stepped vctrl lies outside the band's window, v_mid ± 0.44 V with v_mid = 0.48 vdd, the bench prints a note. In that case band search would have picked a neighbouring band for that sample. The run still counts, because the ring runs at 3.2 GHz.

## Measurement

The window starts at the first rising zero crossing of ph_p0 − ph_n0 after 117 ns, 10 ns after the last vctrl step. It holds 32 whole cycles of phase 0. The transient ends 3 target cycles after 117 ns + 32 cycles, at 127.9 ns. The largest step is 5 ps, and crossings are interpolated linearly between time points. Only the part from 115 ns on is kept in `phases.txt`.

For each output k and each cycle, the bench takes the crossing nearest its ideal place, k × 45 deg after phase 0's rising crossing (plus 180 deg for the falling set). Its distance from that place is the output's phase error in that cycle. The sequence direction (phase k + 1 lagging or leading phase k) is read from phase 1 in the first cycle. A crossing more than 22.5 deg from its place fails the run, because the outputs would then be out of order. The errors are averaged over the 32 cycles. The spacing error of each adjacent pair, 0-1 to 7-0, is the difference of the two outputs' mean errors. It is positive where the pair lies more than 45 deg apart. This is done on the rising crossings and, separately, on the falling crossings.

| figure | meaning |
|---|---|
| spacing_error_deg | worst \|spacing − 45 deg\| over the eight pairs of both sets; row phase_spacing |
| spacing_error_rise_deg, spacing_error_fall_deg | the same over the rising and over the falling crossings alone |
| freq_ghz | frequency of phase 0 over the window |
| first_miss_pct | frequency error at the presets' vctrl, as the first lock step measured it |
| vctrl_v | control voltage in the window |
| cpu_minutes | ngspice CPU time of the run |

The log also shows each lock step, the eight spacing errors of each set, how far the spacings of the two halves of the window differ, and how far any single crossing strays from its mean. With no mismatch (tt) the spacing errors were 0.0019 deg at worst, and the halves agreed within 0.0065 deg. With a 2 ps step instead of 5 ps, no spacing error of sample 1 at tt moved by more than 0.02 deg (an earlier schedule of the same bench), and the run took twice the CPU time.

## Results

These are schematic netlists through `signoff sim`, with the presets in the tree (band 37 at 1.23764 V at tt, band 49 at 1.19394 V at slow, band 25 at 1.23174 V at fast). `signoff sim` takes `--samples 0` or 2 or more, so slow and fast ran two samples each. Samples with the same number share their seed, and so their mismatch draw, across corners. The kit draws each HBT's emitter area with a 10% standard deviation whatever its Nx (`sg13g2_hbt_mod_mismatch.lib`). A larger device therefore does not reduce the simulated mismatch.

Phases bench, tt, schematic, 10 samples (`signoff sim signoff/nundax.toml phases --corner tt --samples 10 --out build/sim/phases-tt`):

| sample | first_miss_pct | vctrl_v | freq_ghz | spacing_error_rise_deg | spacing_error_fall_deg | spacing_error_deg | cpu_minutes |
|---|---|---|---|---|---|---|---|
| 1 | −4.326 | 1.5646 | 3.19887 | 3.022 | 3.510 | 3.510 | 1.77 |
| 2 | +1.787 | 1.1024 | 3.19884 | 2.387 | 2.782 | 2.782 | 1.70 |
| 3 | −2.114 | 1.4037 | 3.19923 | 3.696 | 3.728 | 3.728 | 1.69 |
| 4 | +1.342 | 1.1376 | 3.19880 | 5.695 | 4.736 | **5.695** | 2.14 |
| 5 | −1.706 | 1.3714 | 3.19915 | 4.905 | 3.835 | 4.905 | 2.14 |
| 6 | −2.268 | 1.4105 | 3.19916 | 4.343 | 4.012 | 4.343 | 2.14 |
| 7 | −1.843 | 1.3863 | 3.19914 | 5.556 | 5.681 | 5.681 | 1.79 |
| 8 | −0.397 | 1.2700 | 3.19911 | 1.849 | 2.569 | 2.569 | 1.78 |
| 9 | −3.682 | 1.5179 | 3.19907 | 3.171 | 1.994 | 3.171 | 1.71 |
| 10 | +3.210 | 0.9893 | 3.19871 | 3.796 | 3.844 | 3.844 | 1.66 |

At tt the worst figure is 5.695 deg, in sample 4. 8 of the 10 samples are over 3 deg, and the mean of spacing_error_deg is 4.02 deg. Every sample's vctrl lay inside the band's window, 0.76 to 1.64 V. The same command with `--samples 0` (no mismatch) gave 0.0019 deg, 3.19893 GHz, first_miss_pct +0.200 and 1.35 CPU minutes.

Phases bench, slow, schematic, 2 samples (`--corner slow --samples 2 --out build/sim/phases-slow`):

| sample | first_miss_pct | vctrl_v | freq_ghz | rise | fall | spacing_error_deg | cpu_minutes |
|---|---|---|---|---|---|---|---|
| 1 | −4.517 | 1.5860 | 3.19960 | 3.798 | 4.621 | **4.621** | 1.40 |
| 2 | +1.887 | 0.9971 | 3.19937 | 2.705 | 3.224 | 3.224 | 1.36 |

Sample 1's vctrl is 6 mV above the band's window at slow (0.700 to 1.580 V), so the bench printed its note.

Phases bench, fast, schematic, 2 samples (`--corner fast --samples 2 --out build/sim/phases-fast`):

| sample | first_miss_pct | vctrl_v | freq_ghz | rise | fall | spacing_error_deg | cpu_minutes |
|---|---|---|---|---|---|---|---|
| 1 | −4.065 | 1.5139 | 3.19976 | 2.365 | 2.707 | **2.707** | 2.02 |
| 2 | +1.377 | 1.1408 | 3.19936 | 2.030 | 2.353 | 2.353 | 1.88 |

| corner | samples | worst spacing_error_deg | row (max 3 deg) |
|---|---|---|---|
| tt | 10 | 5.695 (sample 4) | missed |
| slow | 2 | 4.621 (sample 1) | missed |
| fast | 2 | 2.707 (sample 1) | met in these two samples only |

**The stretch row phase_spacing is missed.** The worst adjacent-phase spacing error is 5.7 deg at tt against 3 deg. Over the same two draws, slow is the worst corner and fast the best. Slow and fast have not been run with ten samples.

A run takes 1.35 CPU minutes at tt without mismatch. The mismatch samples above took 1.4 to 2.1 minutes, on a machine that other runs were sharing, and the fast runs took the longest. Ten samples at each of the three corners take about 50 to 60 CPU minutes.

## Running it

`signoff sim signoff/nundax.toml phases --corner tt --samples 10` runs the row's samples, and `--samples 0` runs one sample with no mismatch. Each run's folder holds `phases.sp`, `phases_run.spice` (band ties, vctrl, transient and lock steps), `phases.log`, `lock.txt` (the preset vctrl, then each step's frequency and new vctrl) and `phases.txt` (the waveforms from 115 ns). To measure a run's waveforms again, run `build/venv/bin/python benches/phases.py --measure` with `SIGNOFF_CORNER`, `SIGNOFF_HEADER`, `SIGNOFF_NETLIST` and `SIGNOFF_DIR` set to that run's. The script exits non-zero when ngspice reports an error or stops, when a lock step's measure finds fewer than 17 crossings, when an output's crossings are out of order or missing, or when the window's frequency is more than 1% from 3.2 GHz.
