# Lost reference edge in the settling run

The co-simulated logic of the loop bench places the reference and then runs it as a free 8 ns clock with Verilog delays. Every edge leaves `d_cosim` as an output event, passes a `dac_bridge` and the kit buffer, and arrives at ref_in.

## Failure

Now and then one reference edge never reaches ref_in. The logic goes on counting its cycles, but ref_in shows no rise for one cycle. The detector then sees a divided edge with no reference, gives a down pulse of about 8 ns, and the loop is kicked by about 0.2 ns.

| settling run (loop bench, schematic) | lost edge |
|---|---|
| tt, pump of the results in "Closed loop at every corner" | 491.9 ns |
| slow, same | 2284.3 ns |
| fast, same | none |
| tt, pump with its gate lines held | 3522.6 ns |
| slow, same | 3546.9 ns |
| fast, same | none |

Each settling run lost at most one edge in about 440 cycles. An early loss settles out and the run still locks. A loss in the last 64 cycles fails the lock test (−367 and −452 ppm at tt and slow with the pump's gate lines held). The tt run with the lost edge at 3522.6 ns reported 166 rejected time points out of 149,944.

## Likely cause

The `d_cosim` code model states in its own source that it does not support abandoning the current time step. An output that it posts during an analog step that ngspice then rejects is removed with that step, and the co-simulator, which has already moved on, does not post it again. The next toggle of the same output then equals the value that XSPICE holds, so one whole pulse is lost. This matches the record above, but the loss has not yet been tied to a rejected step in a log.

## Next steps

1. Cut a deck of the co-simulated clock, its bridge and buffer and a detector, and log the rejected time points against the clock's edges.
2. If the cause holds, let the logic watch the reference as it arrives (ref_in through an `adc_bridge`) and post an edge again when it has not arrived within a fraction of a nanosecond, and do the same for the settling run's divided clock.
