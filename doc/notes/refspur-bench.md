# Reference spur bench

The reference spur comes from the ripple that the detector and pump leave on vctrl once per reference cycle. In lock the loop places the divided edge where the pump's net charge over a cycle is zero, and the ripple at that phase offset is what modulates the ring. The bench `benches/refspur.py` simulates the bias, pfd, cp and filter cells as transistors at the corner, finds that offset by itself, and converts the ripple's f_ref component at the offset into the first FM sideband of the ring.

## Bench

The reference and the divided clock are 125 MHz pulse sources of 1.2 V with 100 ps edges. Each drives a kit `sg13g2_buf_1` through 50 Ω, and the buffer outputs feed the detector. The divided clock's source is delayed by the offset under test, so its edge lags the reference's by that offset in every cycle (a negative offset leads). The bias cell supplies ib_cp, its ib_vtoi output feeds a copy of the vtoi input diode, and vbn carries 160 unit tails. The tails' collectors sit on their own source at vdd − 1.1 V, about one Vbe below a CML pair's inputs as in the divider, because on vdda they run beyond breakdown and saturate the bias cell's replica (design note "Reference spur bench stop at mismatch sample 8"). The pump runs with cp_en high and the preset released, and every code pin is held by a kit tie cell on the 1.2 V logic supply. No ideal source, switch or delay sits between the blocks.

The band, pump code, lock-point vctrl and K_vco come from the corner's entry in `tests/cases/loop_presets.toml`, which `benches/presets.py` generates.

| corner | band | pump code | vctrl (V) | K_vco (MHz/V) |
|---|---|---|---|---|
| tt | 26 | 19 | 1.1874 | 394.9 |
| slow | 41 | 22 | 1.0714 | 323.4 |
| fast | 12 | 18 | 1.2940 | 426.6 |

## Runs

ngspice finds no operating point for the deck, and the pump's p-side reference needs about 400 ns after power-up to slew its large gate node. The bench therefore starts the circuit once and reuses that state. Every run is limited by cycles and steps, never by time.

| run | length | maximum step | clocks |
|---|---|---|---|
| start-up | 1000 ns | 500 ps | idle |
| trial, two of them | 3 cycles to settle, 4 to measure | 20 ps | at the trial's offset |
| final | 4 cycles to settle, 8 to measure | 10 ps | at the offset found |

The start-up ramps every supply from 0 V in 5 ns under `uic`, with vctrl, both filter capacitors and the pump's dump node at the preset vctrl. The clocks are idle, so the bias alone sets its step. When ngspice stops in it, the start-up runs again at 50 ps and then at 10 ps, and a trial that stops runs again at 10 ps. Its last point is written as an ascii raw file. Each later run holds the supplies at their values and starts from every node voltage of that point as `.ic`, without `uic`, so that ngspice solves the devices' inner nodes against them. The filter nodes are set back to the preset vctrl, and the dump node is moved by the same step, so that every run starts at the lock point. The first reference edge comes 4 ns into each run.

The offset is found with two trials. The first runs where the pump's offset source alone puts the null, 8 ns × 5 / (code + 1) early. The second probes 200 ps towards the null, on the side that the first trial's charge points to. The final run takes a secant step through the two, and its own net charge must stay within the limit given below. At tt the slope is about 24 fC per ns. The net charge is a straight line in the offset over the probe's range, so a third trial at the secant's offset netted at most 0.009 fC a cycle at tt, slow and fast in the sign-off run that still ran one, and the bench no longer runs it. The trials only place the final run, so they take a 20 ps step. At tt that moved both trials' charges by 0.02 fC a cycle and the secant's offset by 0.7 ps against a 10 ps step, and halved their cost (refspur bench trials, tt, schematic).

## Measurement

The charge stored in the filter is C1 v(c1_top) + C2 v(vctrl), with the capacitance of each capacitor that ngspice prints for the corner (55.55 and 2.196 pF at tt). The mean of this charge is taken over each reference cycle, and the slope of a straight line through the cycle means is the net charge a cycle. The ripple and the charge that only moves between C1 and C2 through R1 drop out of it.

The ripple window is the last 8 reference cycles of the final run, taken between the rising edges of ref_in. A straight line and the first 16 harmonics of f_ref are fitted together to vctrl, so that any drift does not leak into the fundamental. The ripple V1 is the peak amplitude of the fundamental, taken in each half of the window, and the larger half is reported. The sideband is

spur_dbc = 20 log10(K_vco × V1 / (2 f_ref)).

The bench fails when ngspice stops, when the detector does not give exactly one up and one down pulse in every cycle of a window, when the search leaves offsets between −4 and +4 ns, when the two halves of the ripple differ by more than 5% of the larger, or when the net charge of the final window exceeds 1 fC a cycle.

| figure | meaning |
|---|---|
| spur_dbc | first reference sideband relative to the carrier (dBc) |
| offset_ps | lag of the divided clock's edge behind the reference's at the offset found (ps) |
| net_charge_fc | net charge a cycle into the filter over the final window (fC) |
| ripple_mv | V1, the larger half (mV) |
| ripple_first_half_mv, ripple_second_half_mv | V1 in each half of the window (mV) |
| cpu_minutes | ngspice CPU time of all runs |

The log also gives each trial's offset and charge, the net charge in each half of the final window and the divided edge's delay measured at the buffer outputs.

## Running it

The bench is a command bench. It reads `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, `$SIGNOFF_DIR` and `$SIGNOFF_CORNER`, cuts the kit buffer and tie cells out of the kit's standard-cell netlist into the run folder, and writes there its deck `refspur.sp`, the run settings `refspur_run.spice`, and one waveform file and log a run (`startup`, `trial1`, `trial2`, `final`). Under a mismatch run the header carries the seed, and the runs of a sample differ only in their settings and start values, so all of them draw the same devices. The bench checks this through the filter capacitance that each run prints, which must equal the start-up's. You can rerun the measurement tests with

    build/venv/bin/python -m pytest tests/test_spur.py

## Results

Schematic netlists, with the pump's 6.25 µA offset source and the presets in the table above. The corners ran through `signoff sim` with `--samples 0`, one run at a time. The mismatch samples ran the bench's command with the sample's header (mismatch libraries and its seed) and the settings that signoff gives a command bench. The offset source's 50 fC a cycle must be removed by the down pulse, so the null lies near −2 ns, and the ripple is that of a 2 ns pulse every cycle.

| run | offset_ps | net_charge_fc | ripple halves (mV) | ripple_mv | spur_dbc | cpu_minutes |
|---|---|---|---|---|---|---|
| tt | −2018.3 | −0.081 | 5.9733, 5.9743 | 5.9743 | −40.50 | 2.58 |
| slow | −1770.1 | −0.088 | 5.1011, 5.1053 | 5.1053 | −43.60 | 3.17 |
| fast | −2214.7 | −0.134 | 7.3198, 7.3168 | 7.3198 | −38.07 | 2.49 |
| tt, sample 8 | −2006.0 | −0.088 | 5.8958, 5.8969 | 5.8969 | −40.62 | 2.37 |
| tt, sample 1 | −2003.8 | −0.085 | 6.0984, 6.0994 | 6.0994 | −40.32 | 2.73 |
| tt, sample 4 | −2042.6 | −0.080 | 6.1307, 6.1317 | 6.1317 | −40.28 | 2.46 |

Samples 2, 3, 5, 6 and 7 ran the same way afterwards and gave −40.33, −40.60, −40.50, −40.67 and −40.51 dBc in 2.14 to 2.69 CPU minutes (refspur bench, tt, schematic). All eight samples therefore give figures, from −40.28 to −40.67 dBc.

The sign-off run of the previous bench, with the tails on vdda, three trials at a 10 ps step and a start-up at 50 ps, gave −40.51, −43.60 and −38.08 dBc at tt, slow and fast and −40.28 to −40.67 dBc over samples 1 to 7, in 5.06 to 7.11 CPU minutes a run, and sample 8 stopped. Every spur figure above lies within 0.01 dB of that run's. After the start-up a run now simulates 16,895 time points against 29,284 before (tt), and the start-up takes 2,000 or more against 20,000 or more. The CPU time of a run moves by up to a quarter with the machine's load. The slow final run, for example, took 80 s and 102 s of CPU in two runs with the same 10,411 time points. The runs above shared the machine with other work (load average 6 to 8 on 8 cores). The fast corner is the closest, 3 dB inside the specification's −35 dBc.

Before the offset source (presets for the earlier ring, band 35 and code 28 at tt), the nulls lay at −6.0, −66.7 and +64.7 ps at tt, slow and fast, with −78.84, −72.05 and −88.58 dBc, and the eight mismatch samples at tt gave −75.1 dBc at worst. The offset source therefore costs about 38 dB of reference spur at tt, and leaves 6 dB to the specification's −35 dBc.

## Notes on the offset

Before the offset source, with its bias settled, the pump was close to balanced at tt, and the offset that nulled the charge was a few picoseconds. The earlier version of this bench drove equal clocks from a cold start and saw tens of fC a cycle, and that charge came from the pump's p-side reference still slewing. In a cold run at tt with equal clocks the net charge fell from about 31 fC a cycle at 200 ns to 1.7 fC at 480 ns while the p-side cascode node moved from 2.39 to 1.40 V. A closed-loop run that starts from power-up can see the same charge until that node settles.

The bench holds vctrl at the lock point. The dump node then stays within about 3 mV of vctrl, and its amplifier's static error adds no measurable charge. Away from the null, vctrl moves through R1 as the charge flows, and the dump node lags it, so the charge of a trial at −500 ps still grows by about 0.2 fC a cycle after 7 cycles. That error falls away near the null, which is where the bench measures.

The closed loop sits close to this null. On the present cells the loop bench's settling run at tt puts its lock point at −2019.0 ps, 0.7 ps from the bench's −2018.3 ps (both `signoff sim` at tt, schematic). The modulator's swing about the null, which the bench leaves out, moves the loop's mean by less than the search's resolution there.
