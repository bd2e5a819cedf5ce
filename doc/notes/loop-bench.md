# Closed-loop bench

The loop bench (`benches/loop.py`) closes the loop of the analog top, `nundax_analog`, with the product's modulator co-simulated in Icarus through ngspice's `d_cosim`. It runs in the specification's two-run form, because the whole transistor loop costs about 3.3 s of CPU a nanosecond at tt and would need far more than 30 minutes a corner to settle. The whole run stays available as `make loop-whole`.

## Two-run form

| run | what is transistors | what is behavioural | length |
|---|---|---|---|
| settling run (`benches/settle.sp`) | bias, pfd, cp, filter, vtoi | ring and divider: a `d_osc` on the lock band's tuning line and a `d_state` state machine | 3.5 µs closed, 50 ps steps |
| two transistor runs (`benches/loop.sp`) | every leaf cell | nothing | 19 reference cycles closed (3 start cycles and 16 settled ones) |
| three loop model runs (`model/step_tb.sv`) | nothing | every block, fitted at the corner | the settling run's step, and each transistor run's start for 23 reference cycles |

The settling run's oscillator follows the tuning line of the lock band at that corner, taken from `tests/cases/loop_presets.toml` (the lock-point control voltage and the local slope that the `presets` bench measured with the divider in place). Its divider is an XSPICE `d_state` machine whose table the bench writes (`divider.states`). At each divided edge it loads the modulus that the modulator wrote one edge earlier, and it holds its output low for the last seven ring cycles, as the divider's output converter does. The detector, the pump and the filter therefore see the product's divided clock, and the co-simulated modulator is clocked by it. The bench reads the ring's edges as the events of its digital clock (`eprint ring_clk`), with no analog copy. A copy through a `dac_bridge` with 20 ps ramps cost two more time points an edge: on the settling deck cut to 1.2 µs at tt (schematic), it took 395 s of CPU and 48,327 time points against 250 s and 25,320 without it, and the phase errors of the two runs differed by 8 ps rms and 17 ps at most, which is the size of the move that 20 ps steps instead of 50 ps gave (see Results). A 200 ps largest step cut the run to 174 s but moved the errors by up to 245 ps, so the step stays at 50 ps.

The settling run starts with the filter's two capacitors at the presets' control voltage by `.ic`, the preset drives vctrl to v_mid until the pump is enabled, and a bench switch (`sc1hold`, 100 Ω) holds the large capacitor at the start voltage meanwhile. Without it the large capacitor lost about 25 mV while the supplies ramped and the preset driver pulled vctrl low, so the loop closed about 3000 ppm slow.

The transistor runs start settled. The preset stays off (preset1 low throughout), and both filter nodes start at the settling run's time-mean vctrl over its last 64 reference cycles. Two bench switches like `sc1hold` hold C1's top and vctrl there until the pump is enabled (`sc1hold` and `svctrlhold`), which holds C2 as well because its own node lies 55 mΩ inside the MIM model. The ring therefore runs at the lock voltage from its kick on, and at the first reference edge vctrl less C1 is where the pump's ripple puts it in lock.

In every run three more switches hold the pump's gate lines `pgate_ref`, `pcasc` and `ngate_ref` until 120 ns at their operating point, which the bench takes from a DC operating point of the bias cell and the pump at the corner (`gate_lines/`). The lines carry their mirrors from power-up, and without the hold `pgate_ref` was still at 2.08 V against 1.68 V at 190 ns, when the loop closes (settling run's first pass, tt, schematic).

## Placement within the run

Every run starts with the reference, the enable and the preset's release off. The co-simulated logic releases the modulator at the first divided edge after 90 ns, watches ten divisions and prints the divided edge that it predicts and the reference edge ahead of it, about 16 ns ahead. The deck's control block stops the run at 150 ns and then every 2 ns, and at each stop `benches/loop_placement.py` reads the run's log. Once the logic has printed, the control block moves the reference's PULSE source there with `alter`, raises the pump enable 3 ns earlier and releases the preset with it in the runs that use the preset (each with an 80 ps ramp through a kit buffer), and resumes the run. The bench stops if the placed enable would fall less than 1 ns after the stop, or if nothing was printed by 230 ns. The logic places the reference about 14 ns after the stop that finds it (189.30 ns in the lock run at tt, see Results). Every run then ends at a breakpoint of its control block 1 ns short of the transient's own end, because a lock run whose transient ended at 360 ns reached that end and then stopped with "timestep too small" on a last step of 6e-24 s, with its waveforms complete.

The control block is written into the deck in place of its `CONTROL` line, because ngspice reads `$` as the start of a comment in an included file and so drops the `$&` values that the block passes on. The two transistor runs each place their own reference, and the bench checks that the late run's lies 0.3 ns ahead of the lock run's within 1 ps, which holds only if both runs saw the same divided edges. The earlier form ran a first pass of the deck to 200 ns only to read the placement and then the whole deck again, which cost about 18 CPU-minutes a corner (`tests/test_cosim.py::test_reference_placement` runs the placement on a known divided clock).

The logic makes no clock of its own, because `d_cosim` cannot take back an output that it posted in a time step that ngspice rejects (the design note "Lost reference edge in the settling run"). Its only outputs to the analog side are the program bits. It writes each change of its outputs to `logic_outputs.txt`, and after every run the bench pairs each edge of p0 to p3 with an edge of the same sense that arrives within 2 ns. Any edge that never arrives stops the bench with the bit and the time.

While the settling run goes, the bench fits the block models at the corner (`benches/model_fit.py`, with the settling run's tuning line as the ring's only band and the detector's curve at the run's pump code) and runs the loop model through the same step (`model/step_tb.sv`): the same logic places the reference 0.6 ns ahead of the divided edge after the same release, from the same start voltage. In that pure-Verilog testbench the logic drives the reference, the enable and the preset itself (`DRIVE_REFERENCE = 1`).

The settling run gives the lock point (the mean corrected phase error of its last 32 cycles) and the start voltage (the time-mean of vctrl over its last 64 cycles). The two transistor runs then start at that voltage with the reference placed at the lock point (`lock`) and 0.3 ns late (`late`). They run side by side, one ngspice process each. Before they start, the loop model runs from the same two starts (`PRESET_HOLD = 0`, both filter nodes at the start voltage, the reference at the same lock point and 0.3 ns after it), which takes well under a second. The testbench records both filter voltages at every reference edge.

The reference is placed from the divided edges that the co-simulated module sees. Because the kit buffer, the bridge and the detector's input add about 0.2 ns between the placed time and the detector, the reference is placed 0.2 ns later than the wanted error (`PLACEMENT_LAG`), which the runs confirm to within 4 ps.

A third transistor run, 0.3 ns early, was dropped to save CPU: in the runs of the design note "Closed loop at every corner" late less lock and lock less early agreed within 1% in pulse and within 2% in the capacitor's move at every corner.

## Lock test

The bench prints `locked = 1` only when all of these hold:

- the settling run passes the lock test of the plan's verification section over its last 64 reference cycles,
- every division of the settling run and of both transistor runs counts the modulus that the modulator wrote, and each transistor run checks at least 19,
- late less lock on transistors is positive in both the summed up-minus-down pulse width and the move of C1, as a late divided edge needs,
- late less lock on transistors agrees with late less lock of the loop model's runs within 20% in both figures, which is the share that the model_agreement row allows a step response,
- the lock run's ring stays within 0.1% of N × 125 MHz in every one of its 16 settled reference cycles.

Late less lock is the correction of a pure 0.3 ns step, because both runs start from the same voltages and the start cancels. The ring test reads the mean ring frequency over each reference cycle, from the interpolated count of ring edges between reference edges. `tests/test_lock_record.py` runs the ring test on an excerpt of a recorded lock run (`tests/cases/lock_run_excerpt.txt`, written by `tests/make_lock_excerpt.py` with the samples that the edges need), which passes as recorded and fails with the ring's waveform 1% fast or slow against the same reference.

## Settled cycles

The transistor runs leave out their first three reference cycles after the pump is enabled and judge the ring and its jitter over the 16 after them. The choice rests on the lock run at tt (see Results): its 16-cycle peak-to-peak time-interval error was 8.2 ps from cycles 0 and 1, 6.0 ps from cycle 2, and between 5.1 and 5.5 ps from every start from cycle 3 to 8. Every closed cycle costs 26 to 38 s of CPU in each transistor run (3.3 to 4.8 s a nanosecond), so the runs hold no more cycles than these 19 and a margin of one.

The loop model's runs from the same start settle more slowly, because the model's own lock point lies about 30 ps from the transistors' and its ripple at the pump's enable differs (see Results). The model's 16-cycle figure is therefore taken over cycles 6 to 22 of its own run, which costs nothing that matters.

## Figures

The modulator's accumulated phase, Σ(M − N)·T_ring with M read from the program pins 3 ns after each divided edge, is subtracted from every PFD time error before any mean, taken about its own mean over the paired edges. The sum has no fixed origin, and counted from the run's first divided edge it put the lock point 1.7 to 2.1 ns late (the design note "Loop lock point 2 ns late").

| figure | run | meaning |
|---|---|---|
| settle_locked | settling | lock test of the plan's verification section over the last 64 reference cycles |
| settle_us | settling | first reference edge to the end of the first 64-cycle window after which every window passes |
| freq_error_ppm | settling | mean ring frequency over the last 64 cycles against N × 125 MHz |
| phase_offset_ps | settling | mean corrected error over the last 32 cycles, divided clock late positive |
| window_move_ps | settling | move of the 32-cycle mean between the last two windows |
| step_initial_error_ps | settling | first corrected error less the lock point |
| step_error_pct | settling and model | largest gap between the settling run's and the loop model's corrected errors, in means over blocks of eight reference cycles, over step_initial_error_ps |
| lock_start_gap_mv, late_start_gap_mv | transistor | vctrl less C1 at the run's first reference edge |
| model_lock_start_gap_mv | model | the same in the model's run from the lock run's start |
| count_errors | transistor | divisions whose ring-edge count differs from the modulus written |
| correction_net_pulse_ps | transistor | summed up-minus-down pulse width over the 19 closed cycles, `late` minus `lock` |
| model_correction_net_pulse_ps | model | summed detector error over the same cycles of the model's runs, `late` minus `lock` |
| correction_c1_mv | transistor | move of the large capacitor from the first reference edge to the 19th after it, `late` minus `lock` |
| model_correction_c1_mv | model | the same of the model's runs |
| correction_pulse_ratio, correction_c1_ratio | both | each transistor figure over the model's |
| correction_sign_ok | transistor | 1 when correction_net_pulse_ps and correction_c1_mv are both positive |
| correction_agrees | both | 1 when both ratios lie within 20% of 1 |
| mean_modulus | transistor | mean of the moduli of the `lock` run, printed beside N |
| ring_held_ppm | transistor | the `lock` run's ring from 150 ns to the pump's enable, with vctrl held at the start voltage, against N × 125 MHz |
| ring_error_pct | transistor | the `lock` run's ring over the settled reference cycle furthest from N × 125 MHz, signed |
| ring_mean_error_pct | transistor | the `lock` run's ring over all 16 settled cycles against N × 125 MHz |
| ring_locked | transistor | 1 when ring_error_pct lies within ±0.1% |
| dj_pp_ps | transistor | peak-to-peak time-interval error of the `lock` run's ring edges over its 16 settled cycles, noiseless |
| model_dj_pp_ps | model | the same of the loop model's ring over cycles 6 to 22 of its run from the lock run's start, printed beside dj_pp_ps |
| locked | all | 1 when every condition of the lock test holds |
| cpu_minutes | all | CPU time of every ngspice run of the bench, model fits included |

ngspice devices are silent in transient, so `dj_pp_ps` holds no random jitter.

## Results

Loop bench at tt on the present presets (band 27, pump code 20), the ring from its extracted layout and every other leaf cell from its schematic (`signoff sim signoff/nundax.toml loop --corner tt --out build/loop-tt`):

| figure | transistors | loop model |
|---|---|---|
| settle_locked, settle_us (settling run) | 1, 2.56 µs | |
| freq_error_ppm, window_move_ps (settling run) | −10.13, 1.65 | |
| phase_offset_ps, lock point | −1889.20 | −1918.66 |
| step_error_pct | 6.51 | |
| start voltage, the settling run's mean vctrl | 1.14042 V (C1's mean 1.14068 V) | |
| vctrl less C1 at the first reference edge, lock and late runs | +2.590, +2.648 mV | −13.835 mV |
| vctrl less C1 at a reference edge in the settling runs' last 64 cycles | +2.762 mV | −9.258 mV |
| count_errors, divisions checked in each run | 0, 32 | |
| correction_net_pulse_ps, late less lock over 19 cycles | 4346.7 | 4244.7 (ratio 1.0240) |
| correction_c1_mv | 1.550 | 1.475 (ratio 1.0507) |
| ring_held_ppm | +3.8 | |
| ring_error_pct, ring_mean_error_pct over the 16 settled cycles | −0.0607, −0.0385 | +0.0942, +0.0705 over cycles 6 to 22 |
| dj_pp_ps over 16 settled cycles | 5.15 | 6.38 |
| locked | 1 | |
| cpu_minutes | 70.80 | |

The transistor runs start settled: at their first reference edge vctrl stands 2.6 mV above C1, against 2.8 mV at the settling run's reference edges, where the down pulse has begun. The model's ripple is larger and earlier, because its detector has no delay and its down pulse has run the whole 1.9 ns of the lock point at the reference edge, against about 1.2 ns at ref_in on transistors.

The peak-to-peak time-interval error of the lock run over 16 cycles was 8.2 ps from cycles 0 and 1, 6.0 ps from cycle 2 and between 5.1 and 5.5 ps from every first cycle from 3 to 8 (a run of the same bench with 22 closed cycles, otherwise the same). The model's run from the same start gave 11.1, 8.6, 6.5, 6.4 and 8.4 ps from cycles 3 to 7. Its start transient lasts longer, because the reference is placed at the transistors' lock point, about 30 ps from the model's own, so the model's loop is still correcting that step over the whole window. The two figures therefore agree within about 1.2 ps, the model's being the larger.

The ring ran within 4 ppm of N × 125 MHz while vctrl was held at the start voltage, so the presets' tuning line and the transistor ring agree at the lock voltage. In closed loop it then ran 0.04% slow over the settled cycles, and the lock run's corrected error moved 52 ps later over its 19 cycles. The whole transistor deck therefore settles toward a lock point later than the settling run's, which the settling run (with a behavioural divider and a kit buffer into the detector) does not reproduce, and the cause was not traced further. The model's run moved the other way (79 ps earlier, the ring 0.07% fast), because its own lock point is earlier. Late less lock cancels both, and the corrections agree within 2.4% in pulse and 5.1% in C1.

The settling run took 599 s of CPU and the transistor runs 1714 and 1719 s, about 4.8 s a nanosecond or 38 s a closed reference cycle, with other runs sharing the machine. An earlier settling run at tt with 20 ps steps instead of 50 ps moved the lock point by 6 ps. The figures of the earlier form at every corner are in the design note "Closed loop at every corner".

## Start transient of the earlier transistor runs

Until this form the transistor runs started with the preset holding vctrl at v_mid (1.1989 V at tt) while the bench switch held C1 at the settling run's lock voltage (about 1.141 V at tt), and they measured dj_pp_ps over their first ten closed cycles. When the pump was enabled vctrl still stood tens of millivolts above C1 and relaxed toward it with R1·C2 (about 31 ns), so the ring slowed across those ten cycles and dj_pp_ps measured that relaxation rather than the loop's jitter (101.07 ps at tt in run D, extracted ring). The model's figure printed beside it came from the last ten cycles of the model's settled step run, a different window. The runs now start with the preset off and both filter nodes held at the settling run's mean vctrl (see Two-run form), they judge jitter over settled cycles only, and the model's figure comes from its own run from the same start.

## Running it

`make loop` runs the CI form at `CORNER` (tt by default), and `make loop-whole` runs the whole transistor loop in one run, which takes hours and has not been run with the present cells. `make power` runs the whole deck at 3.2 GHz (N = 25.6) and prints the power of each supply over the last 64 ns.

## Whole run

The whole run (`--whole`) holds the deck from power-up. Every supply ramps from 0 V over 5 ns, the preset holds vctrl at v_mid, a 30 ps current pulse into `ph_p0` starts the ring at 45 ns, and the modulator leaves reset at the first divided edge after 90 ns. Ten divisions later the module predicts the next divided edge from the words it wrote and prints the first reference edge with the wanted phase error, and the control block places the reference there and releases the preset and enables the pump 3 ns earlier, as in the two-run form. It uses trap, at most 5 ps a step and KLU with a relative tolerance of 3e-3, which moved the ring's period by 79 ppm before the loop closes (355.72 against 355.69 ps, tt).

On the present cells a whole run at tt (`signoff sim signoff/nundax.toml loop_whole --corner tt`, schematic, 3.2 µs in all) placed its reference at 188.80 ns and reached 2.0 µs, about 1.8 µs closed, after 126 minutes of CPU, when it was stopped to free the machine, so it printed no lock figures. It ran at about 3.8 s of CPU a nanosecond with other runs on the machine. The co-simulated logic's own report of the raw divided-edge error (before the modulator's phase is taken out) gives its 32-cycle mean as −1176 ps at cycle 40, −2065 ps at cycle 72, −2011 ps at cycle 136 and −1876 ps at cycle 224, still moving by about 20 ps each 32 cycles, against the settling run's lock point of −2019 ps at tt.

Every bridge into the co-simulated module has one threshold, because with two a Verilog `posedge` counts both 0 to x and x to 1 and clocks the modulator twice (`tests/test_cosim.py` counts the edges). `d_cosim` delays every output by its `delay`, here the logic's 0.25 ns clock-to-output time.

The earlier whole runs saw the divided edge drift up to 1.3 ns behind the reference in the first 30 cycles after the loop closed. It was the pump's enable transient, which the pump no longer has (the design note "Pump enable transient").

The settled-start figures in this note are run H of the README (tt, before the bank plates' pull-ups and with the presets of run Q). At slow, run V on this version gave locked = 1, step_error_pct 6.95% and dj_pp_ps 16.93 ps beside the model's 4.03 ps, a gap that has not been traced.
