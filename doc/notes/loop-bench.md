# Closed-loop bench

The loop bench (`benches/loop.py` with the deck `benches/loop.sp`) runs the whole analog top, `nundax_analog`, as transistors with every leaf cell at schematic level. One Icarus module, `benches/loop_cosim.sv`, is co-simulated through ngspice's `d_cosim`. It holds the product's modulator at N = 22.4 with dither on, and it stands in for the start-up logic and the reference: it releases the modulator, holds the preset, enables the pump and generates the 125 MHz reference with Verilog delays. The reference, the pump enable, the preset bits and the program bits each leave the module through a kit `sg13g2_buf_1`, the divided clock enters the module through another, and every phase output carries 100 fF (four 15 fF sampler inputs and 40 fF of wire). The band and pump codes are held at the logic rails through 1 kΩ.

## Run

One transient holds the whole run from power-up, because ngspice finds no operating point for the deck. You can follow these steps in `loop.log`, where the module prints its progress every 100 ns:

| time | step |
|---|---|
| 0 to 5 ns | every supply ramps from 0 V; the preset holds vctrl at v_mid, and the filter's large capacitor starts at the lock-point voltage of the presets |
| about 40 ns | the bias is up |
| 45 ns | a 30 ps current pulse into `ph_p0` starts the ring, which otherwise rests on its balanced point |
| first divided edge after 90 ns | the modulator leaves reset |
| ten divisions later | the module takes the mean ring period over the last eight divisions, predicts the divided edge after the next one from the words it wrote, and places the first reference edge 0.6 ns ahead of it |
| 3 ns before that edge | the preset is released and the pump enabled, with the detector leaving reset |
| to the end | the loop is closed |

The word that the modulator writes at divided edge k sets the division that starts at edge k + 1, which the module uses for its prediction. The bench checks this afterwards: it prints the lag that leaves the smoothest corrected error (`modulator_lag`), the mean modulus of the run beside N, and the first eight up and down pulse pairs from the first reference edge.

The start points come from `tests/cases/loop_presets.toml`, which `make presets` writes from the `presets` bench at each corner: the band that band search keeps for N = 22.4, the pump code that calibration computes for it, and the control voltage at which that band runs at N × 125 MHz. The filter's large capacitor starts at that voltage, so the loop closes with the phase error alone once vctrl has settled to it from v_mid (R1·C2 is 32 ns).

Every bridge into the co-simulated module has one threshold, because with two a Verilog `posedge` counts both 0 to x and x to 1 and clocks the modulator twice (`tests/test_cosim.py` counts the edges). `d_cosim` delays every output by its `delay`, here the logic's 0.25 ns clock-to-output time, and the module schedules the reference and the enable that much early.

## Solver settings

The loop stays closed for 1.3 µs. The linear loop at the calibrated gain meets the lock test 0.84 µs after a 0.6 ns phase error, and the run costs about 3.3 s of CPU a nanosecond at tt, so a longer run at every corner would not fit CI's two hours.

The run uses trap with at most 5 ps a step, an absolute current tolerance of 100 pA and XSPICE's truncation tolerance left at 7. KLU with a relative tolerance of 3e-3 moved the ring's period before the loop closes by 79 ppm (355.72 against 355.69 ps, tt) and cut the CPU time of a step by a fifth, so the bench uses it.

## Figures

The modulator's accumulated phase, Σ(M − N)·T_ring with M read from the program pins 3 ns after each divided edge, is subtracted from every PFD time error before any mean.

| figure | meaning |
|---|---|
| locked | 1 when over the last 64 reference cycles the mean ring frequency is within 100 ppm of N × 125 MHz and the 32-cycle mean of the corrected error moves by less than 20 ps between the last two windows |
| settle_us | from the first reference edge to the end of the first 64-cycle window after which every window passes |
| freq_error_ppm | mean ring frequency over the last 64 cycles against N × 125 MHz |
| phase_offset_ps | mean corrected error over the last 32 cycles, divided clock late positive |
| dj_pp_ps | peak-to-peak time-interval error of the ring's edges against their best straight line over the settled part, noiseless |
| cpu_minutes | CPU time of the ngspice run |

ngspice devices are silent in transient, so `dj_pp_ps` holds no random jitter.

## Open problem

In the first runs that went past the reference's start (tt, slow and fast, schematic, with the logic's 1 fs precision), the divided edge fell behind the reference faster every cycle for about 30 cycles, to 1.3 ns at tt, before the loop turned it back. The ring therefore started below N × 125 MHz, although the filter's large capacitor started at the lock point that the `presets` bench found with the divider in place. The cause is not confirmed. One candidate is the charge that the filter loses at power-up: with every node at 0 V, vctrl falls from its initial value to about 0.65 V within the first nanosecond (charge sharing with the pump's own capacitances), and until the preset takes vctrl back to v_mid, R1 drains the large capacitor. A rough estimate of that loss (about 27 mV, or 0.3% of frequency) is smaller than the drift suggests, so another cause may add to it. The run saves the large capacitor's voltage (`xip.xfilter.c1_top`), so the next run can confirm it. The fix to try next is to hold the large capacitor at the lock point until the preset has restored vctrl, or to set the start from the voltage that the capacitor actually keeps.

## Running it

`make loop` runs the bench at the typical corner through `signoff sim`, and `CORNER=slow make loop` at another corner. `make power` runs the same deck at 3.2 GHz (N = 25.6) and prints the power of each supply over the last 64 ns.
