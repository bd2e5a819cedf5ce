# Lost reference edge in the settling run

The loop bench's co-simulated logic now only answers the divided clock. The reference, the pump enable and the preset's release are voltage sources that drive the kit buffers, placed from a first pass of the same deck. The settling run's divider is an XSPICE state machine. The program bits are the only outputs of the logic that reach the analog side, and every run counts their edges. This note records why the reference lost edges when the logic made it, and how the bench now avoids and detects the fault.

## Failure

The logic used to place the reference and then run it as a free 8 ns clock with Verilog delays. Every edge left `d_cosim` as an output event, passed a `dac_bridge` and the kit buffer, and arrived at ref_in. Now and then one reference edge never reached ref_in. The logic went on counting its cycles, but ref_in showed no rise for one cycle. The detector then saw a divided edge with no reference, gave a down pulse of about 8 ns, and the loop was kicked by about 0.2 ns.

| settling run (loop bench, schematic) | lost edge |
|---|---|
| tt, pump of the results in "Closed loop at every corner" | 491.9 ns |
| slow, same | 2284.3 ns |
| fast, same | none |
| tt, pump with its gate lines held | 3522.6 ns |
| slow, same | 3546.9 ns |
| fast, same | none |

Each settling run lost at most one edge in about 440 cycles, about one edge in 880. An early loss settled out and the run still locked. A loss in the last 64 cycles failed the lock test (−367 and −452 ppm at tt and slow with the pump's gate lines held). The tt run with the lost edge at 3522.6 ns reported 166 rejected time points out of 149,944, about the same share.

## Cause

XSPICE calls `d_cosim` at every converged time point, before the time point's truncation test. `d_cosim` then runs the co-simulator up to that time and posts the outputs that it produced. When the truncation test rejects the time point, XSPICE backs up its event queues and removes every output event posted after the new time. The co-simulator has already run past that time and cannot go back, so it never posts the change again. `d_cosim` passes on changes only, so the next change of the same output equals the level that XSPICE still holds and is dropped as well. One whole pulse is lost. The code model's own source says that it has no support for abandoning the current time step.

A small deck confirmed the mechanism. An LC tank driven by 5 ps edges gave 20,653 rejected time points in 2 µs, and a co-simulated module drove three outputs through `dac_bridge`s while it wrote each change to a file. Each output's edges were counted at the analog side:

| output of the co-simulated module (probe deck, 2 µs) | edges sent | lost |
|---|---|---|
| free clock from Verilog delays | 998 | none |
| copy of a PULSE clock through an `adc_bridge` | 1290 | 4 pulses |
| copy of a `d_osc` clock | 1319 | 1 pulse |

An output that answers an input event can therefore be lost too. What counts is whether the time point at which the co-simulator produced the change is rejected. In the loop's settling runs the free reference was the exposed output, since its edges fell at any point of the analog solution, while the divider's and the program bits' edges, which follow the ring's edges, gave no miscounted division in the settling runs of the design note "Closed loop at every corner".

## Fix

The bench no longer lets `d_cosim` carry any edge whose loss it could not see.

| signal | before | now |
|---|---|---|
| reference, pump enable, preset release | outputs of the co-simulated module, made by Verilog delays | PULSE and PWL sources through the kit buffers, moved to the logic's placement within the run |
| settling run's divider | counter in the co-simulated module | `d_state` state machine (`divider.states`), which XSPICE backs up with a rejected time point and calls again when it is redone |
| program bits | outputs of the co-simulated module | the same, counted in every run |

The deck runs with every source off until the logic, compiled with `DRIVE_REFERENCE = 0`, has printed the divided edge that it predicts and the reference edge 0.6 ns (or the transistor run's phase error) ahead of it. The control block then moves the reference's PULSE source there and raises the enable and releases the preset 3 ns earlier, with the same 80 ps ramps as the bridges had, and resumes the run (the design note "Closed-loop bench"). An earlier form of the bench read the placement from a first pass of the same deck to 200 ns.

The logic writes every change of its outputs with its time to `logic_outputs.txt`. After every run the bench pairs each edge of p0 to p3 with an edge of the same sense on the analog side within 2 ns, and stops with the bit and the time of the first edge that never arrived, for example:

    loop: no figures, the settle run lost edges of the co-simulated logic: p0 sent 9 edges and 7 of them arrived; the one sent at 136.603 ns never reached the analog side

`tests/cases/lost_edge.sp` gates p0 off over one whole pulse, and `tests/test_cosim.py` checks that the count fails with that message and passes on the other bits. `tests/cases/divider_states.sp` checks that the state machine divides by each word that it loads.

## Results

Every pass of these runs counted its program-bit edges, and none was lost (loop bench, two-run form, tt unless named, schematic):

| run | pump | settling run: edges sent and arrived, rejected time points | first passes and transistor runs | settle_locked |
|---|---|---|---|---|
| `build/sim/loop-tt-oldpump` (stopped in its transistor runs) | before the gate-line change | 564 of 564, 173 of 155,196 | 9 of 9 in the settling run's first pass | 1 |
| `build/sim/loop-tt` | gate lines on their references | 564 of 564, 170 of 155,223 | 9 of 9, and 19 of 19 in lock and late | 1 |
| `build/sim/loop-tt-2` | same | 564 of 564, 170 of 155,223 | 9 of 9, and 19 of 19 in lock and late | 1 |
| `build/sim/loop-slow` (slow) | same | 564 of 564, 2 of 155,101 | 9 and 10, and 20 of 20 in lock and late | 1 |

The tt settling runs rejected about as many time points as the one that lost an edge at 3522.6 ns, and the reference, now a source, lost none. The program bits stay exposed to the fault in principle, at a much lower rate than the free reference was, and a loss would now stop the bench instead of passing as a kicked loop.
