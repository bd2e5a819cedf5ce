# Closed-loop bench

The loop bench (`benches/loop.py`) closes the loop of the analog top, `nundax_analog`, with the product's modulator co-simulated in Icarus through ngspice's `d_cosim`. It runs in the specification's two-run form, because the whole transistor loop costs about 3.3 s of CPU a nanosecond at tt and would need far more than 30 minutes a corner to settle. The whole run stays available as `make loop-whole`.

## Two-run form

| run | what is transistors | what is behavioural | length |
|---|---|---|---|
| settling run (`benches/settle.sp`) | bias, pfd, cp, filter, vtoi | ring and divider: a `d_osc` on the lock band's tuning line and a `d_state` state machine | 3.5 µs closed, 50 ps steps |
| two transistor runs (`benches/loop.sp`) | every leaf cell | nothing | ten reference cycles closed |

The settling run's oscillator follows the tuning line of the lock band at that corner, taken from `tests/cases/loop_presets.toml` (the lock-point control voltage and the local slope that the `presets` bench measured with the divider in place). Its divider is an XSPICE `d_state` machine whose table the bench writes (`divider.states`). At each divided edge it loads the modulus that the modulator wrote one edge earlier, and it holds its output low for the last seven ring cycles, as the divider's output converter does. The detector, the pump and the filter therefore see the product's divided clock, and the co-simulated modulator is clocked by it. The bench reads the ring's edges as the events of its digital clock (`eprint ring_clk`), with no analog copy. A copy through a `dac_bridge` with 20 ps ramps cost two more time points an edge: on the settling deck cut to 1.2 µs at tt (schematic), it took 395 s of CPU and 48,327 time points against 250 s and 25,320 without it, and the phase errors of the two runs differed by 8 ps rms and 17 ps at most, which is the size of the move that 20 ps steps instead of 50 ps gave (see Results). A 200 ps largest step cut the run to 174 s but moved the errors by up to 245 ps, so the step stays at 50 ps.

Both runs start with the filter's two capacitors at the start point by `.ic`, and a bench switch (`sc1hold`, 100 Ω) holds the large capacitor there until the pump is enabled. Without it the large capacitor lost about 25 mV while the supplies ramped and the preset driver pulled vctrl low, so the loop closed about 3000 ppm slow. Three more switches hold the pump's gate lines `pgate_ref`, `pcasc` and `ngate_ref` until 120 ns at their operating point, which the bench takes from a DC operating point of the bias cell and the pump at the corner (`gate_lines/`). The lines carry their mirrors from power-up, and without the hold `pgate_ref` was still at 2.08 V against 1.68 V at 190 ns, when the loop closes (settling run's first pass, tt, schematic).

## Placement within the run

Every run starts with the reference, the enable and the preset's release off. The co-simulated logic releases the modulator at the first divided edge after 90 ns, watches ten divisions and prints the divided edge that it predicts and the reference edge ahead of it, about 16 ns ahead. The deck's control block stops the run at 150 ns and then every 2 ns, and at each stop `benches/loop_placement.py` reads the run's log. Once the logic has printed, the control block moves the reference's PULSE source there with `alter`, raises the pump enable and releases the preset 3 ns earlier (each with an 80 ps ramp through a kit buffer), and resumes the run. The bench stops if the placed enable would fall less than 1 ns after the stop, or if nothing was printed by 230 ns. The logic places the reference about 14 ns after the stop that finds it (176 ns at tt).

The control block is written into the deck in place of its `CONTROL` line, because ngspice reads `$` as the start of a comment in an included file and so drops the `$&` values that the block passes on. The two transistor runs each place their own reference, and the bench checks that the late run's lies 0.3 ns ahead of the lock run's within 1 ps, which holds only if both runs saw the same divided edges. The earlier form ran a first pass of the deck to 200 ns only to read the placement and then the whole deck again, which cost about 18 CPU-minutes a corner (`tests/test_cosim.py::test_reference_placement` runs the placement on a known divided clock).

The logic makes no clock of its own, because `d_cosim` cannot take back an output that it posted in a time step that ngspice rejects (the design note "Lost reference edge in the settling run"). Its only outputs to the analog side are the program bits. It writes each change of its outputs to `logic_outputs.txt`, and after every run the bench pairs each edge of p0 to p3 with an edge of the same sense that arrives within 2 ns. Any edge that never arrives stops the bench with the bit and the time.

While the settling run goes, the bench fits the block models at the corner (`benches/model_fit.py`, with the settling run's tuning line as the ring's only band and the detector's curve at the run's pump code) and runs the loop model through the same step (`model/step_tb.sv`): the same logic places the reference 0.6 ns ahead of the divided edge after the same release, from the same start voltage. In that pure-Verilog testbench the logic drives the reference, the enable and the preset itself (`DRIVE_REFERENCE = 1`).

The settling run gives the lock point: the mean corrected phase error of its last 32 cycles and the mean voltage of the filter's large capacitor over its last 64 cycles. The two transistor runs then start from that capacitor voltage with the reference placed at the lock point (`lock`) and 0.3 ns late (`late`). They run side by side, one ngspice process each. Each checks that every division has the modulus the modulator wrote, and `late` against `lock` must give a correction of the right sign: more up than down pulse and a rise of the large capacitor for a late divided edge. A third run, 0.3 ns early, was dropped to save CPU: in the runs of the design note "Closed loop at every corner" late less lock and lock less early agreed within 1% in pulse and within 2% in the capacitor's move at every corner.

The reference is placed from the divided edges that the co-simulated module sees. Because the kit buffer, the bridge and the detector's input add about 0.2 ns between the placed time and the detector, the reference is placed 0.2 ns later than the wanted error (`PLACEMENT_LAG`), which the runs confirm to within 4 ps.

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
| count_errors | transistor | divisions whose ring-edge count differs from the modulus written |
| correction_net_pulse_ps | transistor | summed up-minus-down pulse width of `late` minus that of `lock` |
| correction_c1_mv | transistor | move of the large capacitor in `late` minus that in `lock` |
| correction_sign_ok | transistor | 1 when both corrections above are positive |
| mean_modulus | transistor | mean of the moduli of the `lock` run, printed beside N |
| dj_pp_ps | transistor | peak-to-peak time-interval error of the `lock` run's ring edges over its ten closed cycles, noiseless |
| model_dj_pp_ps | model | the same of the loop model's ring over the last ten reference cycles of its step run, printed beside dj_pp_ps |
| locked | both | 1 when settle_locked is 1, no division is miscounted and the correction's sign is right |
| cpu_minutes | both | CPU time of every ngspice run of the bench, model fits included |

ngspice devices are silent in transient, so `dj_pp_ps` holds no random jitter.

## Results

The figures of every corner, with the presets for the present ring and the pump's offset source, are in the design note "Closed loop at every corner". The correction of the large capacitor is smaller than the extra pulse would give on 55 pF, although its sign is right, because within ten cycles most of the extra charge sits on the 2.2 pF capacitor and R1·C1 is 0.8 µs. An earlier settling run at tt with 20 ps steps instead of 50 ps moved the lock point by 6 ps.

## Running it

`make loop` runs the CI form at `CORNER` (tt by default), and `make loop-whole` runs the whole transistor loop in one run, which takes hours and has not been run with the present cells. `make power` runs the whole deck at 3.2 GHz (N = 25.6) and prints the power of each supply over the last 64 ns.

## Whole run

The whole run (`--whole`) holds the deck from power-up. Every supply ramps from 0 V over 5 ns, the preset holds vctrl at v_mid, a 30 ps current pulse into `ph_p0` starts the ring at 45 ns, and the modulator leaves reset at the first divided edge after 90 ns. Ten divisions later the module predicts the next divided edge from the words it wrote and prints the first reference edge with the wanted phase error, and the control block places the reference there and releases the preset and enables the pump 3 ns earlier, as in the two-run form. It uses trap, at most 5 ps a step and KLU with a relative tolerance of 3e-3, which moved the ring's period by 79 ppm before the loop closes (355.72 against 355.69 ps, tt).

On the present cells a whole run at tt (`signoff sim signoff/nundax.toml loop_whole --corner tt`, schematic, 3.2 µs in all) placed its reference at 188.80 ns and reached 2.0 µs, about 1.8 µs closed, after 126 minutes of CPU, when it was stopped to free the machine, so it printed no lock figures. It ran at about 3.8 s of CPU a nanosecond with other runs on the machine. The co-simulated logic's own report of the raw divided-edge error (before the modulator's phase is taken out) gives its 32-cycle mean as −1176 ps at cycle 40, −2065 ps at cycle 72, −2011 ps at cycle 136 and −1876 ps at cycle 224, still moving by about 20 ps each 32 cycles, against the settling run's lock point of −2019 ps at tt.

Every bridge into the co-simulated module has one threshold, because with two a Verilog `posedge` counts both 0 to x and x to 1 and clocks the modulator twice (`tests/test_cosim.py` counts the edges). `d_cosim` delays every output by its `delay`, here the logic's 0.25 ns clock-to-output time.

The earlier whole runs saw the divided edge drift up to 1.3 ns behind the reference in the first 30 cycles after the loop closed. It was the pump's enable transient, which the pump no longer has (the design note "Pump enable transient").
