# Loop model

The loop model is a real-number SystemVerilog model of the analog blocks, `nundax_analog_model` in `model/nundax_analog_model.sv`, that runs event-driven in Icarus. Each block has its own module and file in `model/`, and `SOURCES` in `nundax/loop_model.py` lists them in the order that the benches and tests compile them. The ring's phase, the voltages on C1 and C2 and the pump's drive are held as state and advanced exactly between events (reference edges, divided edges, the end of the detector's reset pulse and the ring's own phase targets), so no fixed time step limits its speed. A closed loop of 20,000 reference cycles takes about 13 s of CPU.

## Ports

| port | direction | meaning |
|---|---|---|
| ref_clk | input | reference clock |
| cp_en | input | pump enable; the detector is held reset while it is low |
| preset[1:0] | input | 00 released, 01 v_lo, 10 v_mid, 11 v_hi; a preset drives vctrl through the preset switch |
| pump[6:0] | input | pump code, I_cp = (code + 1) × 1.25 µA nominal |
| band[5:0] | input | ring band, 0 slowest and 63 fastest |
| p[3:0] | input | modulus 16 + p, read once per division |
| div_clk | output | one rising edge per division |
| vctrl_low, vctrl_high | output | vctrl below 0.8 V and above 1.55 V, 20 mV hysteresis |
| vctrl, ring_hz | output (real) | control voltage and ring frequency |
| phases[7:0] | output | the eight phase buffer outputs, phase k lagging phase 0 by k/8 of a ring cycle; low unless PHASES is set |

| parameter | default | meaning |
|---|---|---|
| PARAMETERS | "" | parameter file written by `benches/model_fit.py`; typical built-in figures when empty |
| RING_ERROR | 0.0 | relative error applied to the ring's frequency (for example −0.0015) |
| PHASES | 0 | drive phases[7:0]; it costs sixteen events a ring cycle, so the loop benches leave it off |

The built-in figures are those of the presets bench at the typical corner (band 35 runs at 2.8 GHz at 1.184 V with 277 MHz/V, band 46 at 3.2 GHz at 1.232 V), the plan's pump and filter and a straight detector curve. Icarus cannot pass a `string`-typed parameter on from a parent's parameter, so `PARAMETERS` is untyped. Pass it a string literal or an untyped parameter.

## Blocks

| file | block | model |
|---|---|---|
| `bias.sv` | bias | ib_cp, ib_vtoi and vbn as fitted under their loads |
| `ring.sv` | ring and vtoi | every band's frequency at the fitted control voltages, on a quadratic through the nearest three points |
| `pump.sv` | pump | up and down current of the switches against vctrl at several codes, per unit interpolated between codes, and the offset source's current while the pump is enabled; every current and the preset span scale with the bias cell's ib_cp over the ib_cp of the pump fit |
| `detector.sv` | detector | net switched charge a cycle against phase error at code 39 and v_mid, scaled by the pump's present current over its fitted current at that code; the reset pulse carries what the lone pulse did not, so every cycle follows the measured curve |
| `filter.sv` | filter | R1 in series with C1, C2 in parallel, solved exactly for a constant current |
| `divider.sv` | divider | modulus 16 + p read 8 ring cycles into each division, where div_clk falls, and a fixed delay from its clock input to div_clk |
| `phase_buffer.sv` | phase buffers | delay from a tap to its phase output and from tap 0 to the divider's input, interpolated in the ring's frequency |
| `pump.sv` | preset | first-order approach to the replica level with a 150 ns time constant |

A divided edge therefore follows the ring's whole cycle by the divider input buffer's delay plus the divider's delay.

The block that holds a figure checks it, once per excursion. The filter reports vctrl outside the window over which the ring and, while the pump is enabled, the pump were fitted. The phase buffers report a ring frequency more than 2% outside their fitted span. At start-up the bias model reports a current outside 1 to 500 µA or a vbn outside 0.7 to 1.2 V, the pump reports a bias ib_cp more than 10% from the one its tables were measured at, the ring an ib_vtoi more than 5% from its own fit's, and the phase buffers a vbn more than 20 mV from theirs. The model also reports an unknown band, pump code, p or preset. Checks start at the first reference edge at which every input is known, and until the band is known the ring runs in the reset band (32).

## Fit

`benches/model_fit.py` measures each block at the bench's corner through the netlists that `signoff` supplies and writes `model_parameters.txt`, whose first line names the script.

| block | deck | result |
|---|---|---|
| filter | AC admittance at 0.1, 1, 10 and 100 MHz | R1, C1, C2 |
| pump | DC sweeps of vctrl from 0.7 to 1.65 V at codes 0, 7, 28, 39 and 127, up, down and both off, bias from the bias cell | current tables with the both-off current taken off, offset, the ib_cp that the pump draws |
| presets | the presets bench's replica deck at code 39 | v_lo, v_mid, v_hi |
| detector | detector and pump at code 39 into the loop filter, whose mean is held at v_mid through 1 MΩ, one transient of 14 phase errors from −3 to +4 ns with a 100 ps largest step and trtol at 1 (design note "Detector fit step control"), three cycles each and the last measured, after 25 cycles at −2 ns for the bias cell and the pump's enable transient to settle | net charge a cycle, less the offset source's charge over the cycle |
| ring | the ring bench's deck, every band at v_mid and bands 0, 8, 16 to 56 and 63 at v_mid ± 0.44 V as well, 50 µA into ib_vtoi | tuning curves, the other bands' ends from the ratios of the simulated bands nearest in frequency |
| bias | operating point of the bias cell with ib_cp into the pump (code 39, switches off, vctrl at v_mid), ib_vtoi into a copy of vtoi's input diode and 160 unit tails on vbn, as in the bias bench | ib_cp, ib_vtoi, vbn |
| phase buffers | the vco level with its twelve buffers, 100 fF on every phase output and 15 fF on the divider's input, vbn and ib_vtoi from the bias fit, at the slowest band at v_mid − 0.44 V, the band nearest 2.8 GHz at v_mid and the fastest band at v_mid + 0.44 V, three ring cycles each after 2.2 ns | tap-to-phase and tap-to-divider delays against frequency, and the spacing of phases 0 and 1 (it must be an eighth of a cycle within 0.02) |

The divider delay, the preset time constant and the comparator thresholds are not fitted. The first two set only a fixed phase offset and the preset's settling, and no figure reads them.

While you work on the model, `benches/model_fit.py --update FILE` fits the bias and the phase buffers (and the pump again, for its ib_cp) and puts their lines into an existing parameter file in place of any that it holds, so the ring need not be swept again. It reads the `SIGNOFF_*` variables as the bench does.

## Bench

The `model` bench (`benches/model.py`) fits the blocks and then runs the loop model. When `rtl/nundax_logic.sv` is present, the start-up logic runs from reset around the model at each N (`model/logic_loop_tb.sv`) until it asserts lock, and its band and pump code are used. The same run then goes on into the consecutive steps described below. The bench also computes them from the fitted figures with the logic's rules (512-cycle search at v_mid within ±7 counts, 4096-cycle calibration, code = round(4681 / Δcount) − 1) and prints any difference. If the logic does not compile or lock, the computed values are used and the bench says so.

| figure | how it is found |
|---|---|
| bandwidth_mhz | −3 dB point of the closed loop from its equations at N = 19.2, 22.4 and 25.6, with the fitted filter, the band's local slope at its lock point and the detector's chord gain over ±0.7 ns around its lock point; the value nearest to leaving 1 to 2 MHz |
| peaking_db | largest closed-loop peaking of the same three loops |
| relock_us | after a 1% step of N towards the middle of the range and back, at N = 19.2 and 25.6 from the presets, and after each of the consecutive steps at the same ends, from the step to the end of the first 32-cycle window from which the mean ring frequency stays within 100 ppm; the largest of the eight |
| relock_c4_first_us, relock_c4_second_us | the same time after the first and the second of the consecutive steps, the largest over the four runs |
| relock_c4_lock_us | time from the second consecutive step until the logic asserts lock again, the largest over the four runs |
| relock_c4_relocked | 1 when every consecutive step relocked: lock = 1 at the end of its span, the mean ring frequency within 100 ppm from its relock time on, and no return to band search |
| dj_pp_ps | peak-to-peak time-interval error of the ring's edges over 2,000 cycles in lock at N = 22.4 |
| frac_spur_dbc | largest line of the ring's phase, sampled at the reference edges over 16,384 cycles after 3,000 to lock, with dither on at N = 22 plus 0.0002, 0.001, 0.004, 0.02, 0.1, 0.25, 0.4, 0.5, 0.75 and 0.9998; every bin is read as a tone |

Each run without the logic starts from the presets at v_mid and must pass the transistor loop bench's lock test (within 100 ppm over 64 cycles, and a corrected detector error that moves less than 20 ps between two 32-cycle windows) before a step is taken or the jitter is read, or the bench stops. The detector error is corrected by the modulator's accumulated phase. A divided edge's record holds the modulus of the division that it ends, so each edge is given the next record's modulus.

## Consecutive steps

The design review's case C4 writes two 1% steps of N in the same direction. The first lies within 1% of the calibrated N, so the logic keeps the band and only its N changes. The second lies 2% from the calibrated N but within 1% of the present one, so the logic moves to the adjacent band with the loop closed and clears its lock detector, which then needs eight 1024-cycle windows before it asserts lock again. The bench runs the case from the logic's own lock, up from N = 19.2, down from 25.6 and both ways from 22.4, so that both steps stay within 19.2 to 25.6.

| step | cycle |
|---|---|
| first step written | 1,024 after the logic first asserts lock |
| second step written | 3,000 after the first |
| end of the run | once lock has held for 1,024 cycles and 3,000 have passed since the second step, or 12,288 after it |

Each step's word is round(previous word × 1.01) or × 0.99, which the logic accepts as a 1% step of the present N (its limit is N / 100 plus one LSB). A step is timed from the reference edge at which the testbench drives the write. The logic applies the new N two cycles later, and the handshake into the divided clock's domain adds a few more, which the relock time includes. Before the first step, the lock test of the runs from the presets must pass over the last 1,000 cycles, or the run counts as not relocked. The bench prints each step's band, relock time and time to lock again.

The relock row asks for the time to relock after a 1% step of N, up and down, at both ends of the range. The second step is a 1% step of the present N at the ends, so both steps of the runs from 19.2 and 25.6 count towards relock_us. The runs from 22.4 count only towards the relock_c4 figures.

The case adds 110 to 122 s of CPU a corner, about 8% of the whole bench. The part of the bench after the fit took 451 s at tt and 456 s at slow, against 341 s and 334 s for the bench before the case, run beside it on the same parameter files. Each start-up run goes on for about 13,200 cycles after lock (about 19 s), and the second run from 22.4 costs about 43 s in all, so dropping it from `C4_RUNS` saves a third of the cost. The whole bench took 1,614 s at tt and 1,763 s at slow, against 1,370 s and 1,565 s before the case, but the fit's ngspice runs were slowed by other work on the machine, so that difference overstates the cost.

These runs are the `model` bench at tt and slow on the schematic netlists, fitted to the schematic (`signoff sim signoff/nundax.toml model --corner tt --out build/sim/model-tt`, and the same with `--corner slow --out build/sim/model-slow`). Every step relocked, without a return to band search, and the logic asserted lock again 65.56 µs after each second step.

| run | corner | first step | band | relock | second step | band | relock |
|---|---|---|---|---|---|---|---|
| 19.2 up | tt | 19.2 to 19.392 | 18 kept | 2.560 µs | to 19.586 | 18 to 19 | 1.792 µs |
| 22.4 up | tt | 22.4 to 22.624 | 29 kept | 2.560 µs | to 22.850 | 29 to 30 | 1.792 µs |
| 22.4 down | tt | 22.4 to 22.176 | 29 kept | 2.560 µs | to 21.954 | 29 to 28 | 2.304 µs |
| 25.6 down | tt | 25.6 to 25.344 | 38 kept | 2.560 µs | to 25.091 | 38 to 37 | 2.048 µs |
| 19.2 up | slow | 19.2 to 19.392 | 30 kept | 2.816 µs | to 19.586 | 30 to 31 | 1.792 µs |
| 22.4 up | slow | 22.4 to 22.624 | 40 kept | 2.816 µs | to 22.850 | 40 to 41 | 2.048 µs |
| 22.4 down | slow | 22.4 to 22.176 | 40 kept | 3.072 µs | to 21.954 | 40 to 39 | 2.560 µs |
| 25.6 down | slow | 25.6 to 25.344 | 49 kept | 3.072 µs | to 25.091 | 49 to 48 | 2.048 µs |

The second step relocks sooner than the first. At these lock points the fitted ring's band step is 1.4 to 1.6%, so the new band overshoots the 1% of N and the loop sees a frequency step of only 0.4 to 0.6% in the other direction. The control voltage then settles between the calibrated lock point and that of the first step.

| figure | tt | slow |
|---|---|---|
| bandwidth_mhz | 1.6479 | 1.6937 |
| peaking_db | 1.105 | 0.962 |
| relock_us | 2.560 | 3.072 |
| relock_c4_first_us | 2.560 | 3.072 |
| relock_c4_second_us | 2.304 | 2.560 |
| relock_c4_lock_us | 65.560 | 65.560 |
| relock_c4_relocked | 1 | 1 |
| frac_spur_dbc | −55.05 | −51.36 |
| dj_pp_ps | 9.32 | 8.09 |

Every row holds at both corners, and the five row figures are those of the reduced ring sweep below. At tt and slow the C4 steps do not raise relock_us, because the steps from the presets give the same largest time. The fast corner was not run.

## Results

Every run below is at tt on the schematic netlists.

The first whole run, with 10 warm-up cycles and two cycles a point in the detector deck, showed a detector gain 2.4 times its far slope within 50 ps of zero and −16 fC at zero error, and the loop then missed relock (23.6 µs), fractional spur (−22.5 dBc) and jitter (56.5 ps). The pfd bench shows no such step (1.08 times), and with 25 warm-up cycles and three cycles a point the fit's curve came close to the pfd bench's. The step was therefore a fault of the deck, which now uses the longer counts. That run and the planted-fault figures below predate the pump's offset source.

Since the pump gained its offset source, the fit takes the source's current out of the pump tables and the detector curve (the design note "Model fit and the pump's offset source"). The figures below come from three runs of the `model` bench.

| run | command | CPU |
|---|---|---|
| one file | `signoff sim signoff/nundax.toml model --corner tt` on the model as a single file, before the split | 1,750 s |
| split, refreshed | `benches/model.py --parameters` on the split model, with that run's fit and the bias and phase buffer lines added by `benches/model_fit.py --update` | 253 s, and 72 s for the update |
| split, whole bench | `signoff sim signoff/nundax.toml model --corner tt` on the split model | 1,606 s |

| figure | one file | split, refreshed | split, whole bench |
|---|---|---|---|
| bandwidth_mhz | 1.6005 | 1.6005 | 1.6005 |
| peaking_db | 1.123 | 1.123 | 1.123 |
| relock_us | 2.560 | 2.560 | 2.560 |
| frac_spur_dbc | −62.44 | −62.44 | −62.44 |
| dj_pp_ps | 8.71 | 8.71 | 8.71 |

The bias fit gives ib_cp 50.27 µA, the same as the pump draws in the pump deck to five figures, so the pump's scale is 1 and no loop figure moves. ib_vtoi is 50.30 µA against the ring deck's 50 µA, and vbn is 0.9618 V. The phase buffers delay a phase output by 16.7, 16.1 and 14.6 ps at 1.84, 2.77 and 5.20 GHz, and the divider's input by 4.5 to 4.7 ps, so every divided edge comes about 4.6 ps later. In lock that is a fixed phase offset. The only change in the bench's log is the frequency error at the end of the lock test at N = 25.6, +3.73 ppm instead of +3.72 ppm, and every figure agrees to the printed digit.

The start-up logic locked at every N with bands 18, 29 and 38 and code 21, the same as the rules on the fitted figures give. The lock point is at −1.49 ns, where the down pulse removes the offset source's charge, clear of the slope rise near zero. The largest spur is −62.4 dBc (N = 22.001, at 122 kHz), where the lock point at +0.04 ns of the runs before the offset source gave −41 dBc. The 2.56 µs relock is ten 256 ns windows, so it resolves no finer than one window.

The `logic` bench was run once on the split model with its built-in figures (`signoff sim signoff/nundax.toml logic`, 370 s of CPU). All 17 cases passed with 252 checks, no model error and no unknown output from the reset test. The slow and fast corners were not run on the split model.

## Planted fault

The patch `tests/faults/pump_dac_unit_width.patch` draws every code leg of both pump DACs at twice the unit width. The replica that sets the preset span keeps its own unit, so calibration chooses the same codes. The bench was run at the typical corner on the patched pump, and its detector was refitted with the corrected deck as for the clean figures. These figures predate the pump's offset source and have not been repeated. The `[[fault]]` entry `pump_dac_unit_width` in `signoff/nundax.toml` applies the patch to a copy, netlists it again and must make the row bandwidth_typical fail. That row reads the bandwidth of the `model_gain` bench, which runs the model bench's fits and loop equations without its long model runs, at the typical corner alone, so the fault costs one short run instead of three whole model runs, while the bandwidth row itself is judged on the whole model bench at every corner.

| figure | clean | with the fault |
|---|---|---|
| pump up current, code 28, 1.175 V | 36.5 µA | 72.0 µA |
| detector far slope, code 39 | 49.0 fC/ns | 95.7 fC/ns |
| detector net charge at zero error, code 39 | −2.5 fC | −23.9 fC |
| bandwidth_mhz | 1.578 | 3.555 |
| peaking_db | 1.142 | 0.688 |
| relock_us | 2.560 | 23.99 (no relock within the run) |
| frac_spur_dbc | −41.35 | −22.53 |
| dj_pp_ps | 8.63 | 75.98 |

The bandwidth leaves 1 to 2 MHz, so the row catches the fault at the typical corner. Relock, spur and jitter fail as well. The start-up logic did not finish at N = 19.2 in that run, because the model reported vctrl at 0.747 V, below its fitted window, and the bench then used the computed band and code. A step that never settles is counted as the whole run after the step, which still fails the relock row, so the bench prints every figure under the fault.

## Reduced ring sweep

To bring the sign-off's CPU down, the fit simulates 82 ring points in place of 192. Every band's middle is simulated, and 55 bands take the ratio of their window ends to their middle from the nine simulated bands nearest in frequency. On the full sweeps of every corner this put every end within 0.12% of its simulated value. The band search picks the same bands, but the calibration reads each band's span, and 0.12% of a band's frequency is about 1.2% of its span, enough to move a calibrated code by one. Two whole sign-off runs in CI gave the figures below: one with the full sweep, and one with the reduced sweep, in which every fit deck also carries 1 TΩ from every node.

| figure | tt, full | tt, reduced | slow, full | slow, reduced | fast, full | fast, reduced |
|---|---|---|---|---|---|---|
| bandwidth_mhz | 1.6005 | 1.6479 | 1.686 | 1.6937 | 1.5548 | 1.5462 |
| peaking_db | 1.123 | 1.105 | 0.952 | 0.962 | 1.327 | 1.336 |
| relock_us | 2.56 | 2.56 | 2.816 | 3.072 | 2.304 | 2.304 |
| frac_spur_dbc | −62.44 | −55.05 | −48.57 | −51.36 | −61.35 | −61.42 |
| dj_pp_ps | 8.71 | 9.32 | 8.09 | 8.09 | 10.17 | 10.13 |

At slow the code at N = 25.6 moved from 23 to 22, and the K_vco of band 30, whose ends are interpolated, from 280.5 to 284.5 MHz/V. Every row still holds with the reduced sweep, but the model's figures now carry this error. The next step is to simulate the ends of every band that the logic visits once the band search has run, so that the calibration reads simulated spans again.

## Limitations

The ring is fitted on the ring bench's deck, whose ideal vbn source runs the ring about 1.4% slower than in the loop with the divider in place (see the note on the ring and the load on vbn), so lock points lie higher than the presets bench gives. The detector curve is measured at code 39 and scaled by the pump current, so the part of its charge that does not follow the switched current (such as the −4.7 fC at zero error at tt) is scaled with the code as well.

The ring's tables hold at the ring deck's 50 µA into ib_vtoi, and the ring does not move with the bias cell's ib_vtoi. The model only flags an ib_vtoi more than 5% away. The phase outputs are checked by the unit tests alone, because no bench reads them.
