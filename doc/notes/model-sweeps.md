# Loop model sweeps

The `sweeps` bench runs the loop model over the whole tuning range, which the `model` bench samples at a few values of N only. It fits the blocks at the corner exactly as the model bench does and then runs two long sweeps, one of the fractional spur and one of the relock time. No specification row reads its figures, so `signoff run` leaves it out and CI does not run it. You run it with `make sweeps`, at tt unless you set `CORNER`, and its run folder is `build/sweeps/CORNER`.

## Fraction sweep

The fraction sweep takes N = 19.2 + k × 0.1 for k = 0 to 64, which is every 1/64 of the range. At each N the band and pump code come from the fitted figures with the start-up logic's rules, as in the model bench's spur runs, and the loop starts from the preset at v_mid with dither on. After 3,000 cycles to lock, the largest line of the ring's phase over the next 16,384 reference cycles is read in the same way as frac_spur_dbc. Each run must also pass the loop bench's lock test twice, over the 1,000 cycles before the spur window and over the last 1,000 cycles of the run. A point that fails either test, or whose band search or simulation fails, is counted as a lock failure and left out of the worst spur.

## Relock sweep

The relock sweep takes 20 values of N spread evenly from 19.2 to 25.6, 6.4 / 19 apart. Each run starts from the presets, passes the lock test over the 1,000 cycles before its step, takes a 1% step of N at cycle 3,000 and steps back at cycle 6,000. Below N = 22.4 the first step is up and above it down, as the model bench does at the ends. Every step then stays inside 19.2 to 25.6, where the specification asks for relock, and each point still gives one step up and one step down. An outward step at either end would leave the range and could run the band off its tuning line.

The relock time is the model bench's, from the step to the end of the first 32-cycle window from which the mean ring frequency stays within 100 ppm, so it comes in multiples of 0.256 µs. A step that has not settled by the end of its 3,000 cycles is given its whole span. Such a step, or one that takes longer than the specification's relock limit, is a miss, and a point that does not lock before its step counts both of its steps as misses. The bench reads the limit (8 µs) from the locked limits file.

## Figures

| figure | meaning |
|---|---|
| sweep_points | values of N in the fraction sweep (65) |
| sweep_lock_failures | fraction sweep points that failed a lock test, band search or their simulation |
| sweep_spur_worst_dbc, sweep_spur_worst_n | largest line over the points that locked, and its N |
| relock_points, relock_steps | values of N in the relock sweep (20) and steps taken (40) |
| relock_misses | steps that did not relock within the limit, or did not run |
| relock_worst_us | longest relock time over the steps that ran |

Each point is printed as it ends, with its band, code, largest line and its offset, and the lock tests' frequency errors. When a simulation fails, the bench prints its figures and then exits non-zero.

To save the fits, you can run the sweeps on the parameter file of an earlier model bench run at the same corner (`make model` leaves it in the run folder below). Set `SIGNOFF_DIR` to a folder of your own, which holds the sweeps' records.

```
build/venv/bin/python benches/model.py --sweeps --parameters build/model/tt/spec/model/tt/model_parameters.txt
```

## Results

Both runs are at tt on the model fitted to the extracted ring, with the sweeps' code of this version.

| run | what was run | CPU |
|---|---|---|
| reused fit | `benches/model.py --sweeps --parameters` on the `model_parameters.txt` of the model bench at tt in run C of the README | 1,523 s |
| whole bench | `signoff sim signoff/nundax.toml sweeps --corner tt` on this version, its fits and sweeps confined to one core | 2,409 s, about 890 s of it in the fits |

| figure | reused fit | whole bench |
|---|---|---|
| sweep_points | 65 | 65 |
| sweep_lock_failures | 0 | 0 |
| sweep_spur_worst_dbc | −51.98 | −51.98 |
| sweep_spur_worst_n | 19.5000 | 19.5000 |
| relock_points | 20 | 20 |
| relock_steps | 40 | 40 |
| relock_misses | 0 | 0 |
| relock_worst_us | 2.816 | 2.816 |

The whole bench's fit wrote a parameter file that matches run C's line for line, and both runs printed the same line for every point, so their figures agree. Every point of both sweeps locked, and no step missed. The whole bench took 40 minutes on its one core. The largest line at each N (dBc, reused fit) is given below, with the whole part of N in the rows and its tenths in the columns.

| N | .0 | .1 | .2 | .3 | .4 | .5 | .6 | .7 | .8 | .9 |
|---|---|---|---|---|---|---|---|---|---|---|
| 19 |  |  | −55.5 | −55.5 | −54.0 | −52.0 | −54.9 | −56.7 | −55.5 | −54.2 |
| 20 | −68.5 | −54.8 | −55.5 | −55.5 | −54.0 | −52.0 | −55.0 | −56.7 | −55.4 | −54.2 |
| 21 | −68.5 | −54.8 | −55.4 | −55.6 | −54.0 | −52.1 | −55.0 | −56.7 | −55.4 | −54.2 |
| 22 | −68.5 | −54.8 | −55.4 | −55.6 | −54.1 | −52.1 | −55.0 | −56.7 | −55.4 | −54.3 |
| 23 | −68.5 | −54.8 | −55.4 | −55.6 | −54.1 | −52.1 | −55.1 | −56.7 | −55.4 | −54.3 |
| 24 | −68.5 | −54.9 | −55.4 | −55.7 | −54.1 | −52.2 | −55.1 | −56.7 | −55.3 | −54.3 |
| 25 | −68.6 | −56.5 | −55.4 | −55.8 | −56.1 | −52.2 | −57.5 |  |  |  |

The line depends on the tenth of N and hardly on its whole part. Every tenth has the same fraction word at every whole N, and the modulator and its dither start from the same state in each run, so the loop is driven by the same sequence and the largest line sits at the same offset (434.9 kHz at every .5, for example). The points at 25.1, 25.4 and 25.6 run at code 21 rather than 20 and lie 1.5 to 2.5 dB lower. At whole N the largest line is at 27.9 MHz, far above the loop's bandwidth. The grid holds no fraction near a whole N other than the whole N themselves, so its worst line lies about 5 dB below the model bench's −47.1 dBc at N = 22.004 (run C), and it does not stand in for the near-integer points of that bench.

Band search kept band 32 at N = 23.8 only. On the fitted ring, band 32 runs at 2.971 GHz at v_mid, 1.0% below band 31 at 3.001 GHz, so the kept band goes from 32 at 23.8 back to 31 at 23.9 and 24.0 and on to 33 at 24.1 (the pending row `ring-band-order`). These points locked and their lines are in step with the rest.

| N | band | code | first step to | relock | back to N, relock |
|---|---|---|---|---|---|
| 19.2000 | 14 | 20 | 19.3920 | 2.816 µs | 2.560 µs |
| 19.5368 | 17 | 20 | 19.7322 | 2.560 µs | 2.560 µs |
| 19.8737 | 18 | 20 | 20.0724 | 2.560 µs | 2.560 µs |
| 20.2105 | 19 | 20 | 20.4126 | 2.560 µs | 2.560 µs |
| 20.5474 | 21 | 20 | 20.7528 | 2.560 µs | 2.560 µs |
| 20.8842 | 22 | 20 | 21.0931 | 2.560 µs | 2.560 µs |
| 21.2211 | 23 | 20 | 21.4333 | 2.816 µs | 2.816 µs |
| 21.5579 | 24 | 20 | 21.7735 | 2.560 µs | 2.816 µs |
| 21.8947 | 25 | 20 | 22.1137 | 2.560 µs | 2.560 µs |
| 22.2316 | 26 | 20 | 22.4539 | 2.816 µs | 2.816 µs |
| 22.5684 | 27 | 20 | 22.3427 | 2.816 µs | 2.816 µs |
| 22.9053 | 28 | 20 | 22.6762 | 2.816 µs | 2.816 µs |
| 23.2421 | 29 | 20 | 23.0097 | 2.816 µs | 2.816 µs |
| 23.5789 | 30 | 20 | 23.3432 | 2.816 µs | 2.816 µs |
| 23.9158 | 31 | 20 | 23.6766 | 2.816 µs | 2.560 µs |
| 24.2526 | 33 | 20 | 24.0101 | 2.816 µs | 2.560 µs |
| 24.5895 | 34 | 20 | 24.3436 | 2.816 µs | 2.816 µs |
| 24.9263 | 35 | 20 | 24.6771 | 2.560 µs | 2.560 µs |
| 25.2632 | 36 | 20 | 25.0105 | 2.816 µs | 2.816 µs |
| 25.6000 | 37 | 21 | 25.3440 | 2.816 µs | 2.816 µs |

Every step relocked within ten or eleven windows (2.560 or 2.816 µs), and the worst is the model bench's relock_us in run C at tt (2.816 µs). The relock time therefore rises at none of the 20 values of N at tt above its figure at the ends.

## Slow and fast

The sweeps ran at slow and fast with `benches/model.py --sweeps --parameters` on the `model_parameters.txt` of the model bench at that corner in run C of the README, with the modulator as it was before its accumulators were split (design note "Logic through the OpenROAD flow"). Those fits carry the ring at the ring bench's own bias currents rather than the bias cell's, so the ring model flagged its vtoi current (44.1 µA at slow, 57.5 µA at fast, against the fit's 50 µA) in every run, as in the model bench then did. The ring fit now runs on the bias cell (design note "Model bench at three corners"), and the sweeps have not been run again since.

| figure | slow | fast |
|---|---|---|
| sweep_points | 65 | 65 |
| sweep_lock_failures | 0 | 0 |
| sweep_spur_worst_dbc | −56.31 | −49.80 |
| sweep_spur_worst_n | 20.5000 | 19.5000 |
| relock_points, relock_steps | 20, 40 | 20, 40 |
| relock_misses | 0 | 0 |
| relock_worst_us | 3.072 | 2.304 |
| CPU | 1,350 s | 1,361 s |

Every point locked at both corners and every step relocked within the specification's 8 µs. The worst lines again lie at a tenth of .5, and they stay below the model bench's near-integer figures of run C (−50.9 dBc at slow and −44.9 dBc at fast).
