# Noise budget

Random jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the bench `benches/noise.py` builds the phase noise of the locked loop from `.noise` of each block at the bias points of a cycle and from the ring's impulse sensitivity, measured with charge kicks. Each source is shaped by the linear loop at the calibrated gain and integrated from 10 kHz to 40 MHz. The result is the figure `rj_rms_ps`, which the specification's random_jitter row holds to 20 ps.

## Loop

Every source is shaped by the loop of the corner's presets in `tests/cases/loop_presets.toml`: the pump code that calibration gives, with I_cp = (code + 1) × 1.25 µA, and the ring's K_vco at its lock point for N = 22.4. R1, C1 and C2 are fitted at the corner to the `filter` cell's admittance at 0.1, 1, 10 and 100 MHz by the model bench's filter fit, so the rppd and MIM corners move them. The cell draws R1 = 14.6 kΩ (rppd, 1 µm by 56.2 µm), C1 = 55 pF (41 cap_cmim of 30 µm by 30 µm) and C2 = 2.2 pF (2 of 27 µm by 27 µm). With G(s) = (I_cp / 2π) Z(s) 2π K_vco / (s N), each source reaches the output phase as follows.

| source | referred as | to output phase |
|---|---|---|
| reference, detector, divider, modulator | phase at the detector's input | N G / (1 + G) |
| pump and the bias cell through ib_cp | current into vctrl | (2π / I_cp) N G / (1 + G) |
| R1 | open-loop voltage at vctrl | (K_vco / f) / (1 + G) |
| vtoi and the bias cell through ib_vtoi and vbn | the ring's frequency | (1 / f) / (1 + G) |
| ring | free-running phase | 1 / (1 + G) |

All spectra are one-sided S_φ in rad²/Hz, and the plot shows L(f) = S_φ / 2. The integral is taken on power laws between the points of the grid (20 a decade), and the rms jitter is the square root over 2π × N × 125 MHz.

## Sources

The bench runs these decks at the corner. Every block in them is the netlist that the sign-off gives for its cell, the ring's from its extracted layout and the others' from their schematics, and the bias cell feeds each block that needs a reference. Ideal sources appear only as probes: they hold vctrl or the ring's taps where a noise current is read through a 1 Ω current-controlled source, and they step the bias in the four runs described under the next heading.

| source | deck and bias point | output |
|---|---|---|
| pump | bias, cp at the calibrated code (kit tie cells), vctrl held at its lock point, once for each state of the switches that the locked cycle holds | noise current into vctrl, each state weighted by its share of the locked cycle |
| R1 | filter cell alone, pump open | voltage at vctrl from the filter's devices |
| vtoi | bias, vtoi, ring and phase buffers, the divider's mean current drawn from vbn, every ring tap held at the balanced point | the ring's frequency noise, a weighted sum of the noise at vb_in, vb_cc and vbn |
| ring | the same deck | noise current into tap_p0 from the ring and its buffers |
| detector | pfd into cp, both clocks low, the detector's nodes held at their settled state | noise at up and dn, divided by the rising slew of each from 3 cycles at the lock point |
| divider | bias, div_in buffer and divider at modulus 22, clock held, the divider's nodes held at their settled state | noise at div_out, divided by its rising slew at the ring's frequency |
| reference | none | the stated -140 dBc/Hz floor |
| modulator | none | third-order shaped quantisation, white with variance 1/12 at 125 MHz |

ngspice's own operating point inside `.noise` gives up on the pump and detector decks, where `op` needs source stepping. Every noise deck is therefore run twice: `op` writes its solution with `wrnodev`, and the noise run starts from it as a nodeset. KLU is left out of every deck, because it breaks `.noise`.

At the slow corner ngspice finds no operating point for the detector and divider decks at all, so these two are powered up from 0 V with ramped supplies and their clocks stopped for 60 ns, and then settled for 400 ns at up to 1 ns a step. The long steps are safe once the bias is up, because nothing switches. The power-up takes at most 50 ps a step in the detector and 20 ps in the divider, because the follower in the divider's output converter stopped the run with "Timestep too small" as the bias came up, at 42 ns with 1 ns steps (tt) and at 37 ns with 50 ps steps (fast). The divider is given one input cycle at 2 ps a step between the two runs (see the note on the noise bench's operating point). Their noise decks then hold every node of the block at its settled voltage through a source and a 1 MH inductor, which shorts at DC and is open across the sweep, and both edge runs start from the same voltages as `.ic`, so their clocks can start at 1 ns. The divider's edge run skips one output cycle and measures the next three. The bench fails when a hold carries more than 1 µA or when the held deck has no operating point. The note on the noise bench's operating point at the slow corner gives the cut deck and the reasons. The device contributions are read from ngspice's per-point summary, so each block's share comes from its own devices (the bias cell's from `xbias`, the pump's from `xcp`) and the bench's sources and loads are left out.

The detector and the divider are taken as white edge jitter, the rms of the output noise over the whole sweep (1 kHz to 20 GHz) over the slew at mid-swing, sampled at 125 MHz. Their outputs are at a rail in these bias points, so the noise is roughly that of the node's capacitance, and the figure is likely below the noise of a switching edge.

## Lock point of the detector and pump

The pump's offset source draws 5 units all the time, so in lock the divided clock leads the reference and the dn pulse outlasts the up pulse by the time that nets the offset's charge. The detector's edge runs find that point. The first run puts the divided clock 8 ns × 5 / (code + 1) ahead, the second 200 ps away from it, and secant steps follow until one cycle nets less than 1 fC into vctrl. Each run starts from the detector's settled state and integrates the current into the held vctrl over the three cycles after the first, between points half a cycle from the reference's edges. The up and dn widths of the last run give the share of the cycle in each state of the switches.

| state | share of the cycle |
|---|---|
| both switches on | the shorter pulse |
| the longer pulse's switch alone | the difference of the pulses |
| both off | the rest |

The pump's noise deck runs once for each state with a share above zero, and the bias cell's noise through ib_cp is weighted alike. The earlier bench ran equal clocks and gave both switches the mean pulse width (8.6% of the cycle at tt), which left out the longer dn pulse.

## Ring frequency in the loop

The ring's frequency comes from one run of the ring, vtoi, bias and buffers with the divider at modulus 22 on the buffered tap, from power-up with the loop's solver settings (KLU, reltol 3e-3, at most 5 ps a step) for 240 ns. Over the whole divider output cycles after 160 ns it gives the ring's frequency, the divider's mean current out of vbn and the means of vb_in, vb_cc and vbn. The bench fails when the divider does not divide by 22. Every other ring deck draws the divider's mean current from vbn through an ideal source and carries 15 fF on each buffered output in place of the divider's input.

The earlier bench took the frequency from a 12 ns run that started at the balanced operating point, and at tt it gave 2.7828 GHz where the presets put 2.8 GHz. The divider was not the cause. Its 8.3 µA moves vbn by about 0.03 mV, because 50 µA drawn from vbn moves it by 0.16 mV, and the same power-up run with the ideal source in place of the divider ran at 2.8017 GHz against 2.7999 GHz with the divider. Started from the balanced point with the loop's solver settings, the ring ran at 2.7818 GHz, so the settings move it by 0.03% only (hand-run copies of the bench's decks, tt, extracted ring).

The cause is the band bank. A bank bit that is set turns its switch off, and the bottom plate of that bit's MIM then has no DC path. The operating point puts every such plate at 0 V through the 1 TΩ that the bench hangs on every node, while a run from power-up leaves it near the taps' level, at 1.65 to 2.26 V at the end of the power-up run (band 27, bits 0, 1, 3 and 4 set, noise bench, tt, extracted ring). The plate's level sets how the off switch's drain junction and the plate's own parasitics load the bit's MIM, and with it how much of the MIM the tap sees. The balanced start's period still shortens by about 0.01 ps a nanosecond after 4 ns, which fits the plates charging. The loop and presets benches run from power-up, so their ring holds the plates high. In silicon the level is set by the junction's leakage and the swing it rectifies, which no bench here models, so where the chip's tuning curves lie between the two is open.

The kick run therefore starts from the power-up run's last state, with the divider's nodes left out, and the bench fails when the kicked ring's period differs from the power-up run's by more than 0.2%. The balanced point is still used for the ring's node noise and for the bias weights below, whose four runs all start there with the plates at 0 V.

At fast the first run of this bench stopped after the power-up run, because it required the divider's mean current to flow out of vbn, and it read −1.37 µA, so the divider returns current to vbn there (noise bench, fast, extracted ring). The current on the line swings by ±450 µA at fast and ±300 µA at tt with each edge, and the mean is what remains over ten whole output cycles. Its cause at fast was not traced. Because 50 µA moves vbn by only 0.16 mV at tt, 0.29 mV at slow and 0.07 mV at fast (the probe runs below), the mean matters little to the ring, so the bench now takes it with either sign.

## Ring frequency from its bias

The ring sees vtoi and the bias cell only through vb_in, vb_cc and vbn, so its frequency noise is taken as a weighted sum of the noise on those three nodes. The weights come from four short runs of the free ring (12 ns each, frequency fitted to the crossings after 4 ns) at the lock point: as it is, with vctrl 10 mV higher, with 0.5 µA more into ib_vtoi (1% of the reference) and with 50 µA drawn from vbn. The operating point of each run gives the three voltage changes, and the three frequency changes fix the three weights. The weighted sum is built in the noise deck by three voltage-controlled sources in series, and its gain from vctrl must agree with the simulated K_vco within 10%.

With the divider's current drawn from vbn, the probe run with 50 µA more out of vbn stopped the bench at tt with "singular matrix" at the base of xbuf0's input transistor. The warning came from dynamic gmin stepping in the transient's own operating point, and true gmin stepping then completed, so the run itself was sound. The bench's log check had failed on every singular matrix. ngspice writes its notes and its listing on two streams, so a fixed count of lines after the warning does not find the outcome. The check now passes a singular matrix when true gmin or source stepping completes before the next operating point search starts, and fails on it otherwise.

A plain difference of vb_in and vb_cc, which follows the ratio of the two tail currents, does not serve. At tt it predicts 10.7 MHz for the 1% reference step, against 4.8 MHz simulated, because the two tails are not moved alike (the weights are +7.1 GHz/V on vb_in and -11.8 GHz/V on vb_cc).

## Ring impulse sensitivity

The ring runs at the corner's lock band and vctrl, with the bias cell, vtoi and all twelve phase buffers with their loads, from the last state of the run with the divider. The kick run injects 30 slots of current into tap_p0, each 125 µA for 8 ps (1.0 fC), spaced by 9.618 periods, so that the kicks fall at phases spread by the golden ratio. One slot in five carries no charge. Nine whole periods are the fewest that leave room for the fits below, and the phases of the kicks do not depend on them.

The phase shift of each kick is read from the rising zero crossings of tap_p0 minus tap_n0. A quadratic is fitted to the six crossings before the kick and another to six crossings after it, three crossings later, and both are taken to the first crossing after the kick. The shift over the period gives the phase, and a delay is a negative phase. The sensitivity h(θ) in rad/C is averaged over the cycle by the periodic trapezoid rule on the sorted phases, which gives its mean and rms. The empty slots give the floor of the measurement, which must stay below 5% of the rms.

The ring's free-running phase noise is then

S_φ(f) = 8 × (h_mean² S_i(f) + (h_rms² − h_mean²) S_i(f_0)) / (2π f)²,

with S_i the noise current into one tap from the ring's own devices, read at the offset for the mean and near the carrier for the rest. The eight taps are taken as alike and uncorrelated.

## Running it

The bench is a command bench with every analog cell in `cell`. It reads `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, `$SIGNOFF_DIR` and `$SIGNOFF_CORNER`, writes all its decks and raw files into the run folder and draws `phase-noise.png` there. It writes nothing outside the run folder. `make plots` copies the tt plot of a sign-off run (`RUNS`, by default `build/signoff/nundax/spec`) to `doc/plots/phase-noise-tt.png`. The committed copy is still that of the tt run in run C of the README (noise bench, tt, extracted ring, 10.59 ps), from before the changes in this note. You can run the bench with

    signoff sim signoff/nundax.toml noise --corner tt --out build/noise-tt

and the shaping, integration, sensitivity and kick schedule tests with

    build/venv/bin/python -m pytest tests/test_noise.py

| figure | meaning |
|---|---|
| rj_rms_ps | random jitter from 10 kHz to 40 MHz, all sources (ps rms) |
| ring_ps, pump_ps, bias_ps, r1_ps, vtoi_ps, divider_pfd_ps, reference_ps, quantisation_ps | each source's share (ps rms) |
| ring_estimate_ratio | ring_ps over 3.64 ps, the geometric mean of the hand estimate in the design review (R8), 3.4 to 3.9 ps for a 15 mW CML ring at about -89 dBc/Hz at 1 MHz |
| ring_l1m_dbc | the free-running ring's L(f) at 1 MHz (dBc/Hz) |
| isf_rms_rad_per_fc, isf_mean_rad_per_fc, isf_floor_rad_per_fc | the ring's sensitivity at tap_p0 and the floor of the empty slots (rad/fC) |
| pump_duty | share of the locked cycle in which either of the pump's switches conducts |
| up_ps, dn_ps | up and dn pulse widths at the lock point |
| lock_offset_ps | the divided clock's edge from the reference's at the lock point (negative when it leads) |
| filter_r1_kohm, filter_c1_pf, filter_c2_pf | the filter fitted at the corner |
| divider_vbn_ua | the divider's mean current out of vbn |
| ring_loaded_ghz | the ring's frequency in the power-up run with the divider |
| ring_ghz | the ring's frequency in the kick run |
| ring_balanced_ghz | the ring's frequency over 12 ns from the balanced point, for comparison |
| cpu_minutes | ngspice CPU time of all decks |

## Run time

The transient runs that set up the bias points for `.noise` take most of the bench's CPU. Each is kept as short and as coarse as the figure it feeds allows.

| run | earlier bench | present bench |
|---|---|---|
| detector settling | 400 ns from 0 V, at most 10 ps a step | 60 ns from 0 V at 50 ps, then 400 ns at 1 ns |
| divider settling | 400 ns after the input cycle, at most 10 ps a step | 60 ns from 0 V at 20 ps, the input cycle, then 400 ns at 1 ns |
| divider input cycle | 70 ns from 0 V at 2 ps, the cycle at 60 ns | the cycle and 10 ns after it at 2 ps, from the power-up |
| detector edges | 6 cycles of equal clocks from 20 ns | 3 cycles from 1 ns |
| divider edges | 100 ns from 0 V at 2 ps, edges after 60 ns | from the settled state, one output cycle skipped and the next three measured (34 ns at tt) |
| ring kicks | 40 slots of 10.618 periods (159 ns at tt) | 30 slots of 9.618 periods (110 ns at tt) |

Each cut was first checked by hand on the decks of the earlier bench's tt run (tt, schematic).

| check | result |
|---|---|
| divider's nodes, settled from the same cycled state at 1 ns a step | within 0.01 mV of the 10 ps run |
| divider's nodes, power-up at 50 ps a step, cycle and settling in the present order | within 31 mV of the earlier bench's state, the largest on a stack node near 0 V (xcell4.qs_a) |
| detector's nodes, settled from 0 V at 1 ns a step | within 2.4 mV of the 10 ps run |
| up and dn pulse widths | 685.08 and 692.21 ps from 3 cycles, against 685.04 and 692.27 ps from 6 |
| div_out modulus and rising slew | 22.000 and 20.90 V/ns, against 22.000 and 20.91 V/ns |
| ring sensitivity rms | 8.71 rad/pC from the first 30 of the 40 slots and 8.70 rad/pC from 30 slots of 9.618 periods, against 8.75 rad/pC from all 40 |

The divider's power-up deck of the present bench, run by hand at 20 ps a step, passed at tt, slow and fast, where 50 ps stopped at fast. The pump's nodes between its off switches still drift at the end of both detector settling runs and differ by up to 33 mV, but they are not held in the noise deck. The first 30 slots of the sign-off run's 40-slot kick runs in CI give an rms 0.1% below all 40 at slow and 0.3% above at fast.

The bench was then run at each corner (noise bench, schematic). The earlier figures are those of the whole sign-off run in CI, and the earlier bench gave the same figures at tt on the machine of the present runs, in 23.58 CPU minutes.

| figure | tt, earlier | tt | slow, earlier | slow | fast, earlier | fast |
|---|---|---|---|---|---|---|
| rj_rms_ps | 10.893 | 10.872 | 15.004 | 14.989 | 8.498 | 8.463 |
| ring_ps | 6.316 | 6.280 | 7.868 | 7.839 | 5.392 | 5.337 |
| vtoi_ps | 8.299 | 8.299 | 11.596 | 11.596 | 6.361 | 6.361 |
| bias_ps | 2.865 | 2.865 | 5.207 | 5.207 | 1.025 | 1.025 |
| pump_ps | 0.830 | 0.830 | 0.838 | 0.838 | 0.793 | 0.793 |
| quantisation_ps | 0.862 | 0.862 | 0.811 | 0.811 | 0.885 | 0.885 |
| divider_pfd_ps | 0.0059 | 0.0059 | 0.0104 | 0.0104 | 0.0027 | 0.0027 |
| isf_rms_rad_per_fc | 0.00875 | 0.00870 | 0.01097 | 0.01093 | 0.00734 | 0.00726 |
| largest divider hold (nA) | 95.2 | 95.2 | 206.3 | 69.7 | 123.6 | 123.6 |
| cpu_minutes | 25.47 | 9.31 | 26.93 | 9.15 | 27.91 | 10.41 |

rj_rms_ps and every share stay within 1.1% of the earlier figures. Only the ring's share moves, with the rms of its sensitivity. The CPU times were taken with other runs sharing the machine. In the present tt run the kick run took 3.6 minutes of wall time, the four ring point runs 1.7 minutes and the divider's edge run 1.7 minutes, together about four fifths of the bench.

The changes in this note added the power-up run with the divider, 9.9 minutes of wall time at tt, two or three more detector edge runs of under a minute each, and one more pump noise run, so the bench now takes 25.2, 25.4 and 30.8 CPU minutes at tt, slow and fast (noise bench, each corner, extracted ring), and the sign-off configuration gives it 45 minutes. The kick run took 5.8 minutes.

## Results

The bench was run at tt, slow and fast, one corner after another, on this version (noise bench, each corner, extracted ring). Run D of the README gave rj_rms_ps = 10.59, 14.00 and 8.08 ps with the earlier bench.

| figure | tt | slow | fast |
|---|---|---|---|
| rj_rms_ps | 10.667 | 13.654 | 8.062 |
| ring_ps | 6.2590 | 7.2992 | 4.8442 |
| vtoi_ps | 8.0185 | 10.4605 | 6.1962 |
| bias_ps | 2.9110 | 4.6936 | 1.0997 |
| pump_ps | 0.9349 | 0.9226 | 0.9008 |
| quantisation_ps | 0.8600 | 0.7865 | 0.9474 |
| r1_ps | 0.4113 | 0.3940 | 0.3852 |
| reference_ps | 0.2486 | 0.2549 | 0.2448 |
| divider_pfd_ps | 0.0058 | 0.0109 | 0.0026 |
| ring_estimate_ratio | 1.719 | 2.004 | 1.330 |
| ring_l1m_dbc | −85.09 | −83.58 | −87.52 |
| isf_rms_rad_per_fc | 0.00866 | 0.01064 | 0.00636 |
| pump_duty | 0.3030 | 0.3003 | 0.2964 |
| up_ps | 666.7 | 1034.1 | 448.8 |
| dn_ps | 2423.7 | 2402.3 | 2371.0 |
| lock_offset_ps | −1746.2 | −1355.0 | −1911.9 |
| filter_r1_kohm | 14.506 | 16.268 | 12.943 |
| filter_c1_pf | 55.551 | 61.108 | 50.004 |
| filter_c2_pf | 2.1999 | 2.4194 | 1.9808 |
| divider_vbn_ua | 8.284 | 30.754 | −1.374 |
| ring_loaded_ghz | 2.79997 | 2.79978 | 2.80000 |
| ring_ghz | 2.80266 | 2.80283 | 2.80242 |
| ring_balanced_ghz | 2.78280 | 2.76931 | 2.79449 |
| cpu_minutes | 25.19 | 25.43 | 30.77 |

Each source's share of the total variance, the square of its figure over the square of rj_rms_ps, is as follows.

| source | tt | slow | fast |
|---|---|---|---|
| vtoi | 56.5% | 58.7% | 59.1% |
| ring | 34.4% | 28.6% | 36.1% |
| bias | 7.4% | 11.8% | 1.9% |
| pump | 0.8% | 0.5% | 1.2% |
| quantisation | 0.6% | 0.3% | 1.4% |
| R1 | 0.1% | below 0.1% | 0.2% |
| reference | below 0.1% | below 0.1% | below 0.1% |
| divider and detector | below 0.1% | below 0.1% | below 0.1% |

Every corner meets the specification's 20 ps, and none meets the 5 ps of the jitter budget. The table below splits the change against run D. Its middle columns are recomputed by hand from each run's own raw files and figures, once with the drawn filter (R1 = 14.6 kΩ, C1 = 55 pF, C2 = 2.2 pF) and once weighted as the earlier bench did, with both switches on for the width of the shorter pulse, which is the pulse of equal clocks (8.3% of the cycle at tt, 12.9% at slow and 5.6% at fast), and off for the rest.

| corner | run D | drawn filter | equal-clock weighting | this bench |
|---|---|---|---|---|
| tt | 10.59 | 10.64 | 10.65 | 10.67 |
| slow | 14.00 | 14.07 | 13.64 | 13.65 |
| fast | 8.08 | 7.77 | 8.03 | 8.06 |

At slow the rppd and the MIMs put the fitted filter 11% above the drawn values in R1 and C1 and 10% in C2. The larger R1 raises the loop's bandwidth, which suppresses more of the ring's and vtoi's frequency noise, so the figure falls by 0.41 ps. At fast the fitted filter lies 11% below the drawn values in R1, 9% in C1 and 10% in C2, which narrows the loop and raises the figure by 0.29 ps. The lock-point weighting raises the pump's share from 0.80 to 0.93 ps at tt, from 0.83 to 0.92 ps at slow and from 0.74 to 0.90 ps at fast, because the dn switch now conducts alone for 17 to 24% of the cycle, and this moves rj_rms_ps by 0.03 ps at most. With both changes taken out, this bench gives 0.03 ps more than run D at tt, 0.06 ps more at slow and 0.34 ps less at fast. That rest lies in the ring deck, whose kick run now starts from the settled state at 2.80 GHz with the divider's current on vbn. Run D's shares are not kept in the project, so it is not split further.

The divider draws 8.3 µA from vbn at tt, 30.8 µA at slow, and at fast it returns 1.4 µA. Started from the balanced point the ring runs 0.61% slow at tt, 1.09% at slow and 0.20% at fast, against the run with the divider, and the kicked ring stays within 0.11% of that run at every corner.

vtoi is the largest share. At tt the ring moves 8.39 GHz per volt on vb_in, −13.47 GHz/V on vb_cc and −1.71 GHz/V on vbn, so the noise on vtoi's output nodes counts as 252 nV/rtHz at vctrl at 1 MHz, seventeen times R1's 14.6 nV/rtHz, and the bias cell adds 90 nV/rtHz through ib_vtoi and vbn. At slow the same figures are 388 and 175 nV/rtHz against 17.7 nV/rtHz, and at fast 182 and 27 nV/rtHz against 12.3 nV/rtHz. Both peak near the loop's bandwidth, where the loop no longer suppresses the ring's frequency noise. The jitter budget has no line for vtoi.

The ring's share is 1.72 times the hand estimate at tt and 2.00 times at slow, at the edge of the factor of 2. Its sensitivity at tap_p0 is 8.66 rad/pC rms with a mean of −0.19 rad/pC at tt, and the empty slots move the phase by 0.037 rad/pC rms. Each tap takes 20.2 pA/rtHz from the ring and its buffers near the carrier (19.5 pA/rtHz at slow and 20.8 pA/rtHz at fast). The detector's edges carry 21.3 fs rms and div_out's 25.7 fs rms at tt (40.5 and 45.7 fs at slow, 11.7 and 9.6 fs at fast), which makes their share negligible. The largest hold carried 0.6 nA in the detector and 95.2 nA in the divider at tt, 2.4 nA and 69.7 nA at slow, and 0.8 nA and 123.6 nA at fast.

## Limitations

The figure is an estimate. The detector and pump are cyclostationary, and their noise is weighted by the time in each state of the switches at the lock point. That lock point is found with vctrl held by a source, which the model bench's detector fit found to move the null by about 45 ps against vctrl on the filter (code 21, tt), about 2% of the dn pulse. The ring's node noise is read at the balanced point, where every device conducts and the bank's off plates sit at 0 V, rather than along the cycle. The divider's own noise on vbn, which reaches the phase buffers' tails, is not included. The ring's own tail transistors reach the taps as node noise, while their low-frequency noise also moves the share between the two pairs of each stage, which the sensitivity at one node does not capture. The weights of vb_in, vb_cc and vbn are a linear fit at the lock point, taken from steps of 0.1 to 1.9 mV, which ngspice's operating point prints to about 1 µV. Noise on the supplies and the modulator's dither are not included.

The figures of the corner filter and lock-point weighting in this note are run K of the README, made before the bank plates' pull-ups. Run V, on the ring before its bank switches were widened, gave 10.67, 13.86 and 8.86 ps at tt, slow and fast, and run Y on the present ring 9.38, 12.49 and 7.67 ps.
