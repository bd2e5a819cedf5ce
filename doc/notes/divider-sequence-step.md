# Divider sequence time step

The `divider_sequence` bench runs each of its three clocks with a largest time step of 5 ps, the lowest clocks included, and ends each clock's run at the 18th rise of div_out after settling, the last rise that its check reads. A 5-bit count of div_out rises, held clear until settling ends, stops the transient there. The run's full length (settling, the division in progress, the one that reads the first code, the 16 checked divisions and a margin) is now only the bound for a divider that stops dividing, which still counts every missing division as wrong.

A step of 1/50 of the period would be 8.3 ps at 2.4 GHz and 9.1 to 12.6 ps at the ring's lowest bands. It cannot be used, because ngspice stops the run with "timestep too small" at the fast corner with such steps, at 27 °C and 125 °C. The top clock, which used 1/50 of its period (2.75 ps at fast, 3.47 ps at tt, 4.43 ps at slow), now also runs at 5 ps.

## Cause

The fault is not in the output converter that ngspice names (XQo), nor in the stimulus edges or the start. It is the first CML divider cell switching on the div_in buffer's edges, with the HBTs' self-heating. The smallest deck that shows it holds the bias stand-in, the tap stand-in, the div_in buffer and one `div_cml` cell with p held high and mod_in low, at ff (2.625 V and 1.26 V), 27 °C and 2.207 GHz, started from 0 V as the bench is, for 30 ns. The cut was made in hand-run decks built from the bench's own netlist at each corner, and the decks are not kept in the project.

| variant of the smallest deck | largest step | result |
|---|---|---|
| as above | 10 ps | stops at 2.53 ns, on the cell's tail XQtail_mo |
| as above | 6 ps, 7 ps, 8 ps | runs, stops at 2.75 ns, runs |
| one output converter (`cml_to_cmos`) on the buffer's clock in place of the cell | 10 ps | runs |
| an ideal vbn source in place of the bias stand-in | 10 ps | stops at 2.30 ns |
| ideal vbn, and the cell clocked from ideal sources with ramps of a quarter period (113 ps), no buffer | 10 ps | runs |
| the same with 40 ps and 20 ps ramps | 10 ps | stops at 2.48 ns and 2.24 ns |
| self-heating off (`selft=0`) in every HBT, bias stand-in included | 7, 10 and 20 ps | runs |
| self-heating off in the cell only | 7, 10 and 20 ps | stops on XQbias at 3.66, 3.89 and 9.32 ns |
| rshunt (1 TΩ, 1 GΩ), cshunt (1 aF, 0.1 fF), gmin, abstol, vntol, reltol 1e-4, KLU, gear, 500 iterations a step | 10 ps | stops between 2.30 and 3.21 ns |
| backward Euler (maxord = 1) | 10 ps, 20 ps | runs, stops at 0.67 ns |

At every stop the step is cut by eight again and again, down to about 1e-23 s, without one accepted point, and the log reports that the temperature limiting function received NaN. A Newton iteration on a step that spans a fast clock edge of the cell runs away through a self-heating HBT and leaves NaN in the solution. ngspice does not go back to the last accepted solution when it cuts the step, so the NaN is carried into every shorter step and none can recover. The device that ngspice names is only the last to fail its convergence test. The bench's bias stand-in, a bare diode fed by a current source, is a second path to a stop, because the tails' base currents kick vbn at every edge. With self-heating off everywhere the whole deck still stops on XQbias, without the NaN report, unless vbn is decoupled or ideal (table below).

The same cut on the whole bench deck, at the lowest clock (2.207 GHz) at the fast corner:

| variant of the whole deck | largest step | −40 °C | 27 °C | 125 °C |
|---|---|---|---|---|
| as the bench was | 10 ps | runs the whole 205 ns | stops at 2.30 ns | stops at 2.30 ns |
| clock started at 0.2 ns or at 6 ns | 10 ps | | stops at 3.22 ns and 7.21 ns | stops at 6.30 ns (6 ns start) |
| ideal vbn, clock started at 40 ns | 10 ps | | stops at 41.21 ns | |
| an ideal 4 pF on vbn, about the bias cell's decoupling | 10 ps | | stops at 14.76 ns | |
| vbn decoupled, clock started at 40 ns | 10 ps | | stops at 41.66 ns | |
| vbn decoupled | 8 ps | | stops at 16.14 ns | stops at 17.95 ns |
| self-heating off everywhere, bare bias stand-in | 10 ps, 20 ps | | stops on XQbias at 3.21 ns and 9.55 ns | |
| self-heating off everywhere, vbn decoupled or ideal | 10 ps | | runs | |
| trtol 0.5 and 0.25 | 20 ps | | stops at 2.74 ns and 2.29 ns | |
| an extra PWL source on its own resistor, with a corner every 5 ps for the first 10 ns to force short steps at the start | 10 ps | | stops at 1.11 ns on a CMOS-to-CML converter's tail, without the NaN report | |
| backward Euler (maxord = 1) | 10 ps, 20 ps | | runs, at a 3 ps average step with 6,262 rejected points in 30 ns | |

Decoupling vbn removes the stand-in's path but not the self-heating one, so no step above 5 ps is safe at ff and 27 °C or 125 °C. The runaway also comes late in the run, not only at the start. The kit's HBT model, with its self-heating, must stay as it is. A stand-in decoupled with the bias cell's own capacitor (30 by 30 µm, three times) was also dropped, because it charges from the 250 µA source for about 15 ns, so that at ff, −40 °C and 7.274 GHz the first rise after settling came at 19.9 ns and only 14 of the 18 rises fell in the run. A stand-in with the bias cell's follower would be needed.

## Top clock at 5 ps

Hand-run decks of the bench at ff and 7.274 GHz gave every division the same length at 5 ps as at 2.75 ps within 0.0003 input cycles (−40 °C), and the top clock ran through at 5 ps at 27 °C and 125 °C as well. The lengths run from 0.0047 below to 0.0040 above their moduli at both steps. The 5 ps run took 18,807 accepted points against 28,283.

## Cost

Device evaluation takes about four fifths of the time, and a third of all samples fall in the MOSFET model alone, so KLU and a looser reltol (3e-3) did not lower the cost of a step in a 12 ns hand run at 5 ps. The 5 ps step and the 376 input cycles of the 16 checked divisions set the cost, so each clock needs at least 376 periods in 5 ps steps, which is 31,300 steps at 2.4 GHz and 47,400 at 1.585 GHz.

## Results

Each line is one `signoff sim signoff/nundax.toml divider_sequence --corner CORNER --at temp=T` run of the bench as it is now, on the schematic netlists, one run at a time on a machine with a load average of about 7 on 8 cores. The earlier CPU times are those of one temperature in the sign-off runs of the bench before this change (design note "Divider at the ring's top clock", section Bench), taken on a loaded machine as well, so the comparison is rough.

| run (divider_sequence bench, schematic) | sequence_errors | sequence_divisions | CPU now | CPU before |
|---|---|---|---|---|
| fast, −40 °C | 0 | 48 | 722 s (12.0 min) | 14.6 min |
| slow, 125 °C | 0 | 48 | 711 s (11.9 min) | 16.1 min |
| tt, 27 °C | 0 | 48 | 594 s (9.9 min) | 12.8 min |
| fast, 125 °C | 0 | 48 | 611 s (10.2 min) | 14.6 min |
| fast, 27 °C | 0 | 48 | 525 s (8.7 min) | 14.6 min |

Every clock of every run found 0 wrong divisions of 16. The hand runs of the top clock at fast took 18,807 or 18,808 accepted points at all three temperatures, so the spread of the fast runs (525 to 722 s) most likely comes from the machine's load. tt at −40 °C and 125 °C and slow at −40 °C and 27 °C were not run after the change.

## Clocks and div_out levels

The bench takes its lowest-band and top clocks from the ring bench's curve_fmin_ghz and curve_fmax_ghz on the extracted ring (the ring runs of run C in the README): 1.677 and 4.535 GHz at slow, 1.906 and 5.632 GHz at tt, and 2.236 and 6.881 GHz at fast, where the top is 1.1 times the curves' top. It also prints div_out's shortest high and low levels over the divisions that it reads, for each clock and as the figures div_out_high_min_ns and div_out_low_min_ns. The low level is set by the output converter, which holds div_out low for the last ring cycles of each division, so it is shortest at the top clock.

| run (divider_sequence bench, schematic) | top clock | div_out_high_min_ns | div_out_low_min_ns |
|---|---|---|---|
| slow, −40, 27 and 125 °C, run D of the README | 4.535 GHz | 2.550, 2.559, 2.578 | 0.978, 0.969, 0.950 |
| tt, −40, 27 and 125 °C, run D | 5.632 GHz | 1.977, 2.005, 1.987 | 0.864, 0.836, 0.854 |
| fast, −40, 27 and 125 °C, run D | 6.881 GHz | 1.574, 1.603, 1.587 | 0.751, 0.723, 0.739 |
| fast, −40, 27 and 125 °C, `signoff sim signoff/nundax.toml divider_sequence --corner fast` with the earlier top clock | 7.274 GHz | 1.517, 1.530, 1.546 | 0.682, 0.670, 0.654 |

Every one of those runs found 0 wrong divisions. At 2.4 GHz, the top of the range in lock, div_out stays high for at least 3.88 ns and low for at least 2.79 ns (`signoff sim signoff/nundax.toml divider_sequence --corner tt --at temp=27` on this version), so the detector sees the 1.5 ns that finding R17 of the design review asks for. At the top clocks the low level falls to 0.72 to 0.98 ns (run D). Only the logic sees those clocks, in band search with cp_en low, and the flow times div_clk at 2.4 ns.

## Open

A run still takes 9 to 12 CPU minutes, not the 5 that the continuous-integration time needs. A shorter run needs a longer step at the low clocks, which needs ngspice to recover from the runaway (a rejected step restarted from the last accepted solution) or an HBT model without self-heating, and neither is the bench's to change. The bias stand-in's own path to the runaway can be closed with the bias cell's decoupling and follower once a longer step is possible.
