# Closed-loop bench

The loop bench (`benches/loop.py` with the deck `benches/loop.sp`) runs the whole analog top, `nundax_analog`, as transistors with every leaf cell at schematic level, and co-simulates the modulator in Icarus through ngspice's `d_cosim` at N = 22.4. The reference enters through a kit `sg13g2_buf_1` with 100 ps edges, the modulator drives the program pins through one kit buffer each, the divided clock drives a kit buffer as the logic's clock input, and every phase output carries 100 fF (four 15 fF sampler inputs and 40 fF of wire). The preset codes are held at the logic rails through 1 kΩ.

## Run

One transient holds the whole run, because ngspice finds no operating point for the deck and a later run cannot start from an earlier one's node voltages (the device models' inner nodes start at 0 V). You can follow these steps in `loop.log`:

| time | step |
|---|---|
| 0 to 5 ns | every supply ramps from 0 V, with the preset control voltage set on both filter nodes |
| about 40 ns | the bias is up |
| 45 ns | a 30 ps current pulse into `ph_p0` starts the ring, which otherwise rests on its balanced point |
| 90 ns | the modulator leaves reset, so it writes each word just after a divided edge |
| 150 ns | the run stops, predicts the next divided edge from the last one, the modulus word and the ring period, places the first reference edge 1 ns ahead of it and the pump enable 3 ns before that, and resumes |
| 1 µs later | the run ends |

The start points are kept in `tests/cases/loop_presets.toml`. The pump code of each corner makes I_cp·K_vco equal at every corner, at about 3.4 times the plan's calibrated loop gain (50 µA at 200 MHz/V), so that the 1 ns error settles within the run. The run uses trap with a 5 ps largest step, which is at least 50 steps a ring cycle, an absolute current tolerance of 100 pA and XSPICE's truncation tolerance left at 7.

## Open problem

In the development runs of the whole deck at tt, slow and fast (0.55 µs closed) and in the power run, the stop and the prediction worked, but the placed reference never switched: ref_in stayed below 0.13 V and the loop was never closed. The log shows why: with the co-simulation in the deck, `resume` starts the transient again from zero (a second "Doing analysis" follows the prediction), and that run takes the sources as the deck wrote them, so the altered pulse times are lost. In a small deck without XSPICE devices, the same stop, alter and resume work as intended.

The next step is two runs from zero with identical starts. The first stops at 150 ns and only predicts the divided edge. The second writes the reference and enable times into its sources before it starts.

## Figures

The modulator's accumulated phase, Σ(M − N)·T_ring with M read from the program pins 3 ns after each divided edge, is subtracted from every PFD time error before any mean. The lag between a word and the division it sets is the one that leaves the smoothest corrected error.

| figure | meaning |
|---|---|
| locked | 1 when over the last 64 reference cycles the mean ring frequency is within 100 ppm of N × 125 MHz and the 32-cycle mean of the corrected error moves by less than 20 ps between the last two windows |
| settle_us | from the first reference edge to the end of the first 64-cycle window after which every window passes |
| freq_error_ppm | mean ring frequency over the last 64 cycles against N × 125 MHz |
| phase_offset_ps | mean corrected error over the last 32 cycles, divided clock late positive |
| dj_pp_ps | peak-to-peak time-interval error of the ring's edges against their best straight line over the settled part, noiseless |
| cpu_minutes | CPU time of the ngspice run |

ngspice devices are silent in transient, so `dj_pp_ps` holds no random jitter.

## Running it

`make loop` runs the bench at the typical corner through `signoff sim`, and `CORNER=slow make loop` at another corner. `make power` runs the same deck at 3.2 GHz (N = 25.6) and prints the power of each supply over the last 64 ns.
