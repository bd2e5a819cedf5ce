# Co-simulation time precision

Once the co-simulated logic generated the reference, every closed-loop run of the whole deck stopped with "Timestep too small" and a time step of 6.25e-24 s, exactly 52.002 ns after the first reference edge at tt and fast and 60.002 ns after it at slow and in the power run. Each stop came 2 ps after a falling edge of the reference, the seventh or eighth one. The device that ngspice named changed from run to run (a converter's tail, a ring input pair). Slower bridge edges (100 ps instead of 80 ps) moved the stop by the same 9 ps as the reference moved, so the bridge's ramp was not the cause.

The logic then ran with a time precision of 1 ps. Its reference edges are scheduled by Verilog delays, so they fall on whole picoseconds, while ngspice's time points do not. Two runs of the tt deck to 300 ns went through: one with the logic's precision at 1 fs, and one with `d_cosim`'s output delay at 0.2503 ns instead of 0.25 ns. That points to an output event that lands within a rounding error of an analog time point.

Fix: the loop bench's logic (`benches/loop_cosim.sv`) keeps a precision of 1 fs. The output delay stays at the logic's clock-to-output time of 0.25 ns.
